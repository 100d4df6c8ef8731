# ==============================================================================
# column.py    column slice layout, sky130 logic rules
# ==============================================================================
# Run with $PYTHON_EXE layout/column.py OUT.gds, or klayout -zz -r with -rd out=OUT.gds.

import os
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Sense amplifier sizes
# ------------------------------------------------------------------------------
# Copied by hand from the sense amplifier schematic. A change of its sizes or
# finger counts is made here alone. Fingers of the 2 um devices are drawn as
# repeated instances, named NAME0, NAME1, ... in the schematic. The wide
# fingers must stay 2 um, the width that the slice channels leave, and the
# isolation and cross-coupled pfets are drawn as one finger a side.
#              W     L     fingers
SENSE_AMP = {
    "is":    (2.0,  0.50, 1),    # XMisa XMisb, isolation pfets
    "tl":    (2.0,  0.15, 1),    # XMtl*, tail
    "ia":    (2.0,  1.00, 3),    # XMia* XMib*, input pair
    "na":    (2.0,  0.25, 2),    # XMna* XMnb*, cross-coupled nfets
    "pa":    (2.0,  0.30, 1),    # XMpa XMpb, cross-coupled pfets
    "ro":    (1.0,  0.15, 1),    # XMroa XMrob XMrxa XMrxb, reset
    "bn":    (0.5,  0.15, 1),    # XMban XMbbn, buffer nfets
    "bp":    (1.0,  0.15, 1),    # XMbap XMbbp, buffer pfets
    "sp":    (0.84, 0.15, 1),    # XMsp* XMrp*, SR latch pfets
    "sn":    (0.42, 0.15, 1),    # XMsn* XMrn*, SR latch nfets
    "ip":    (0.84, 0.15, 1),    # XMip0 XMip1 XMiop, isolation control pfets
    "ie":    (0.42, 0.15, 1),    # XMip2, isolation control sae pfet
    "in":    (0.42, 0.15, 1),    # XMin0 XMin1 XMin2 XMion, isolation control nfets
    "op":    (1.5,  0.15, 1),    # XMop, output pfet
    "on":    (0.75, 0.15, 1),    # XMon, output nfet
}

WIDE = ("is", "tl", "ia", "na", "pa")
assert all(SENSE_AMP[key][0] == 2.0 for key in WIDE), "wide fingers must be 2 um"
assert SENSE_AMP["is"][2] == 1 and SENSE_AMP["pa"][2] == 1, "one isolation and pfet finger a side"

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "hvtp": (78, 44),
    "li_label": (67, 5), "met1_label": (68, 5), "met2_label": (69, 5),
    "li_pin": (67, 16), "met1_pin": (68, 16), "met2_pin": (69, 16),
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("column")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def nm(value):
    return int(round(value * 1000))


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    top.shapes(index[layer]).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y):
    top.shapes(index[layer + "_label"]).insert(db.Text(text, db.Trans(nm(x), nm(y))))


# ------------------------------------------------------------------------------
# Contacts and vias
# ------------------------------------------------------------------------------
CUT = 0.17


def licon(x, y):
    square("licon", x, y, CUT)


def mcon(x, y, pad=True, horizontal=True):
    square("mcon", x, y, CUT)
    if pad:
        # met1 0.03 on two sides, 0.06 on the other two
        ex, ey = (0.06, 0.03) if horizontal else (0.03, 0.06)
        box("met1", x - 0.085 - ex, y - 0.085 - ey, x + 0.085 + ex, y + 0.085 + ey)


def via(x, y, horizontal=True):
    square("via", x, y, 0.15)
    ex, ey = (0.085, 0.055) if horizontal else (0.055, 0.085)
    box("met1", x - 0.075 - ex, y - 0.075 - ey, x + 0.075 + ex, y + 0.075 + ey)
    box("met2", x - 0.075 - ey, y - 0.075 - ex, x + 0.075 + ey, y + 0.075 + ex)


def via2(x, y):
    square("via2", x, y, 0.2)
    box("met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    box("met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def poly_contact(x, y, horizontal=True):
    """Poly pad, licon, npc and li pad centred on (x, y)."""
    licon(x, y)
    ex, ey = (0.08, 0.05) if horizontal else (0.05, 0.08)
    box("poly", x - 0.085 - ex, y - 0.085 - ey, x + 0.085 + ex, y + 0.085 + ey)
    square("npc", x, y, CUT + 0.2)
    lx, ly = (0.08, 0.0) if horizontal else (0.0, 0.08)
    box("li", x - 0.085 - lx, y - 0.085 - ly, x + 0.085 + lx, y + 0.085 + ly)


def cut_centres(start, stop, pitch=0.34, margin=0.06):
    """Centres of as many licons as fit in [start, stop] with the given margin."""
    span = stop - start - 2 * margin
    count = max(1, int((span - CUT) / pitch + 1e-6) + 1)
    middle = (start + stop) / 2
    return [middle + (i - (count - 1) / 2) * pitch for i in range(count)]


# ------------------------------------------------------------------------------
# Finger chains
# ------------------------------------------------------------------------------
END, SHARED, BETWEEN = 0.28, 0.28, 0.21


class Chain:
    """A diffusion strip crossed by gates; items run down (vertical) or right.

    Items are ("d", net) for a contacted diffusion (("d", net, length) for a
    longer one), ("u",) for an uncontacted one between two gates, and
    ("g", net, length) for a gate. The strip is
    width wide across, starting at across0.
    """

    def __init__(self, start, across0, width, items, vertical=True, margin=0.06):
        self.vertical = vertical
        self.across = (across0, across0 + width)
        self.spans = []
        position = start
        for number, item in enumerate(items):
            if item[0] == "g":
                size = item[2]
            elif item[0] == "u":
                size = BETWEEN
            elif len(item) > 2:
                size = item[2]
            else:
                size = END if number in (0, len(items) - 1) else SHARED
            self.spans.append((item, position, position + (-size if vertical else size)))
            position = self.spans[-1][2]
        self.rect("diff", start, position, *self.across)
        for item, a, b in self.spans:
            if item[0] == "g":
                self.rect("poly", a, b, self.across[0] - 0.13, self.across[1] + 0.13)
            elif item[0] == "d":
                middle = (a + b) / 2
                cuts = cut_centres(*self.across, margin=margin)
                for c in cuts:
                    self.point(licon, middle, c)
                self.rect("li", middle - 0.085, middle + 0.085, cuts[0] - 0.165, cuts[-1] + 0.165)
        self.end = position

    def rect(self, layer, along0, along1, across0, across1):
        if self.vertical:
            box(layer, across0, along0, across1, along1)
        else:
            box(layer, along0, across0, along1, across1)

    def point(self, function, along, across, *args, **kwargs):
        if self.vertical:
            function(across, along, *args, **kwargs)
        else:
            function(along, across, *args, **kwargs)

    def centre(self, number):
        item, a, b = self.spans[number]
        return (a + b) / 2

    def centres(self, net, kind="d"):
        return [(a + b) / 2 for item, a, b in self.spans if item[0] == kind and item[1] == net]

    def extent(self):
        return self.spans[0][1], self.end


# ------------------------------------------------------------------------------
# Slice grid
# ------------------------------------------------------------------------------
# Four met2 tracks run the whole height: vss on both slice edges (shared with
# the neighbour), bl, vdd and blb. The slice pitch is the bitcell width.
EDGE = 0.275                      # nfet strip to slice edge, room for the wl contact
GAP = 0.595                       # nfet strip to pfet strip, poly contact between
WIDTH = 2 * (EDGE + 1.0 + GAP) + 0.42
CELL = 2.075                      # bitcell height, rows mirrored in pairs
STRIP = 1.42                      # tap strip between groups of eight rows
X_BL, X_VDD, X_BLB = EDGE + 0.21, WIDTH / 2, WIDTH - EDGE - 0.21
X_WELL = (X_VDD - 0.42, X_VDD + 0.42)
X_PFET = (X_VDD - 0.21, X_VDD + 0.21)


def rails(y0, y1):
    for x in (0.0, WIDTH):
        box("met2", x - 0.13, y0, x + 0.13, y1)
    box("met2", X_VDD - 0.13, y0, X_VDD + 0.13, y1)


def bitlines(y0, y1):
    box("met2", X_BL - 0.13, y0, X_BL + 0.13, y1)
    box("met2", X_BLB - 0.13, y0, X_BLB + 0.13, y1)


# ------------------------------------------------------------------------------
# Bitcell
# ------------------------------------------------------------------------------
# Vertical nfet strips at both edges (access over pull-down), the two hvt
# pull-ups stacked in one pfet strip in the middle. The cross-coupling uses
# li1 alone. The row's bl contacts sit on one edge and its vss contacts on
# the other, each shared with the mirrored neighbour.
def bitcell(y_edge, flip, row):
    """Row whose bl edge is y_edge; flip puts the cell above that edge."""

    def y(d):
        return y_edge - d if not flip else y_edge + d

    def rect(layer, x0, x1, d0, d1):
        box(layer, x0, y(d0), x1, y(d1))

    left, right = EDGE, WIDTH - EDGE
    inner_left, inner_right = left + 1.0, right - 1.0
    q_pad = inner_left + 0.275
    qb_pad = X_PFET[1] + 0.32

    # diffusion
    rect("diff", left, left + 0.42, -0.145, 0.60)
    rect("diff", left, inner_left, 0.60, CELL + 0.145)
    rect("diff", right - 0.42, right, -0.145, 1.18)
    rect("diff", inner_right, right, 1.18, CELL + 0.145)
    rect("diff", X_PFET[0], X_PFET[1], 0.49, 1.94)

    # access gates and wordline
    rect("poly", -0.165, left + 0.55, 0.14, 0.49)
    rect("poly", right - 0.55, WIDTH + 0.165, 0.14, 0.49)
    for x in (0.0, WIDTH):
        poly_contact(x, y(0.385))
        mcon(x, y(0.385), pad=False)
    rect("met1", -0.165, WIDTH + 0.165, 0.27, 0.50)
    label("met1", "wl%d" % row, WIDTH / 2, y(0.385))

    # inverter gates, qb on the left pull-down, q on the right
    rect("poly", left - 0.13, qb_pad + 0.135, 0.85, 1.00)
    rect("poly", X_PFET[0] - 0.13, qb_pad + 0.135, 0.775, 1.075)
    poly_contact(qb_pad, y(0.925), horizontal=False)
    rect("poly", q_pad - 0.135, right + 0.13, 1.43, 1.58)
    rect("poly", q_pad - 0.135, X_PFET[1] + 0.13, 1.355, 1.655)
    poly_contact(q_pad, y(1.505), horizontal=False)

    # bitline contacts
    for x in (X_BL, X_BLB):
        licon(x, y(0))
        rect("li", x - 0.085, x + 0.085, -0.165, 0.165)
        mcon(x, y(0), pad=False)
        via(x, y(0))

    # storage nodes
    licon(X_BL, y(0.63))
    licon(X_BLB, y(0.63))
    licon(X_VDD, y(0.635))
    licon(X_VDD, y(1.795))
    rect("li", X_BL - 0.165, X_VDD + 0.165, 0.545, 0.72)
    rect("li", q_pad - 0.085, q_pad + 0.085, 0.545, 1.67)
    rect("li", qb_pad - 0.085, X_BLB + 0.165, 0.545, 0.715)
    rect("li", qb_pad - 0.085, qb_pad + 0.085, 0.545, 1.96)
    rect("li", X_VDD - 0.165, qb_pad + 0.085, 1.71, 1.88)

    # supplies
    licon(X_VDD, y(1.215))
    rect("li", X_VDD - 0.085, X_VDD + 0.085, 1.05, 1.38)
    mcon(X_VDD, y(1.215), pad=False)
    via(X_VDD, y(1.215))
    for x in cut_centres(left, inner_left) + cut_centres(inner_right, right):
        licon(x, y(CELL))
    rect("li", -0.085, cut_centres(left, inner_left)[-1] + 0.165, CELL - 0.085, CELL + 0.085)
    rect("li", cut_centres(inner_right, right)[0] - 0.165, WIDTH + 0.085, CELL - 0.085, CELL + 0.085)
    for x in (0.0, WIDTH):
        mcon(x, y(CELL), pad=False)
        via(x, y(CELL))

    # wells and implants
    rect("nwell", X_WELL[0], X_WELL[1], 0, CELL)
    rect("hvtp", X_WELL[0], X_WELL[1], 0, CELL)
    rect("psdm", X_PFET[0] - 0.125, X_PFET[1] + 0.125, 0, CELL)
    rect("nsdm", 0.0, X_PFET[0] - 0.125, 0, CELL)
    rect("nsdm", X_PFET[1] + 0.125, WIDTH, 0, CELL)


def tap_strip(y0, below=True, above=True):
    """Substrate and well taps, y0 the strip bottom; rows may sit on either side."""
    middle = y0 + STRIP / 2
    left, right = EDGE, WIDTH - EDGE
    for x0, x1 in ((left, left + 1.0), (right - 1.0, right)):
        box("tap", x0, middle - 0.205, x1, middle + 0.205)
        for x in cut_centres(x0, x1):
            licon(x, middle)
    box("li", -0.085, middle - 0.085, cut_centres(left, left + 1.0)[-1] + 0.165, middle + 0.085)
    box("li", cut_centres(right - 1.0, right)[0] - 0.165, middle - 0.085, WIDTH + 0.085, middle + 0.085)
    for x in (0.0, WIDTH):
        mcon(x, middle, pad=False)
        via(x, middle)
        box("met1", x - 0.16, middle, x + 0.16, middle + 0.44)
    box("met1", 0.0, middle + 0.27, WIDTH, middle + 0.44)
    box("tap", X_PFET[0], middle - 0.205, X_PFET[1], middle + 0.205)
    licon(X_VDD, middle)
    box("li", X_VDD - 0.165, middle - 0.085, X_VDD + 0.165, middle + 0.085)
    mcon(X_VDD, middle, pad=False)
    via(X_VDD, middle)

    # Row diffusion reaches 0.145 into the strip. Its implant goes on for
    # 0.38, a full implant width, to avoid a diagonal neck at the pfet implant.
    box("nwell", X_WELL[0], y0, X_WELL[1], y0 + STRIP)
    box("nsdm", X_PFET[0] - 0.125, y0, X_PFET[1] + 0.125, y0 + STRIP)
    for x0, x1 in ((0.0, X_PFET[0] - 0.125), (X_PFET[1] + 0.125, WIDTH)):
        if below:
            box("nsdm", x0, y0, x1, y0 + 0.38)
        if above:
            box("nsdm", x0, y0 + STRIP - 0.38, x1, y0 + STRIP)
        box("psdm", x0, y0 + 0.38, x1, y0 + STRIP - 0.38)


def array(y0):
    """Two groups of eight mirrored rows between three tap strips."""
    tap_strip(y0, below=False)
    y = y0 + STRIP
    row = 0
    for group in range(2):
        for pair in range(4):
            bitcell(y + CELL, False, row)
            bitcell(y + CELL, True, row + 1)
            row += 2
            y += 2 * CELL
        tap_strip(y, above=(group == 0))
        y += STRIP
    rails(y0, y)
    bitlines(y0, y)
    return y


def wire(layer, x0, y0, x1, y1, width):
    """Straight or L-shaped wire of the given width, horizontal leg first."""
    half = width / 2
    box(layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
    box(layer, x1 - half, min(y0, y1) - half, x1 + half, max(y0, y1) + half)


def control_line(name, y):
    """Slice-wide met1 control line, abutting the neighbours."""
    box("met1", 0.0, y - 0.115, WIDTH, y + 0.115)
    label("met1", name, WIDTH / 2, y)


# ------------------------------------------------------------------------------
# Write driver
# ------------------------------------------------------------------------------
# One 2 um strip, the two stacks sharing vss in the middle. Both enable gates
# take wr_en from the line above by the right channel. The data gates have
# their contacts staggered in the left channel, and din and din_b go down to
# the inverter on met1 and met2.
X_STRIP = (X_VDD - 1.0, X_VDD + 1.0)
X_RIGHT_POLY = X_STRIP[1] + 0.475     # clear of the neighbouring gate ends
X_LEFT_POLY = X_STRIP[0] - 0.505
X_DIN_B = 1.5                         # met2 track of din_b over the strip


def write_driver(y_top):
    control_line("wr_en", y_top - 0.29)
    chain = Chain(y_top - 0.55, X_STRIP[0], 2.0, [
        ("d", "bl"), ("g", "wr_en", 0.15), ("u",), ("g", "din_b", 0.15), ("d", "vss"),
        ("g", "din", 0.15), ("u",), ("g", "wr_en", 0.15), ("d", "blb", 0.55)])

    # bitlines
    y_bl, = chain.centres("bl")
    y_blb, = chain.centres("blb")
    box("li", X_BL - 0.085, y_bl - 0.085, X_STRIP[0] + 0.3, y_bl + 0.085)
    mcon(X_BL, y_bl, pad=False)
    via(X_BL, y_bl)
    label("met1", "bl", X_BL, y_bl)
    box("li", X_STRIP[1] - 0.3, y_blb - 0.085, X_BLB + 0.085, y_blb + 0.085)
    box("li", X_BLB - 0.085, y_blb - 0.435, X_BLB + 0.085, y_blb + 0.085)
    mcon(X_BLB, y_blb - 0.35, pad=False)
    via(X_BLB, y_blb - 0.35)
    label("met1", "blb", X_BLB, y_blb - 0.35)

    # ground to the right edge
    y_vss, = chain.centres("vss")
    box("li", X_STRIP[1] - 0.3, y_vss - 0.085, WIDTH + 0.085, y_vss + 0.085)
    mcon(WIDTH, y_vss, pad=False)
    via(WIDTH, y_vss)

    # enable gates
    gates = chain.centres("wr_en", "g")
    for y in gates:
        box("poly", X_STRIP[1], y - 0.075, X_RIGHT_POLY, y + 0.075)
        poly_contact(X_RIGHT_POLY, y)
        mcon(X_RIGHT_POLY, y, horizontal=False)
    wire("met1", X_RIGHT_POLY, y_top - 0.29, X_RIGHT_POLY, gates[-1], 0.14)

    # data gates
    y_din_b, = chain.centres("din_b", "g")
    y_din, = chain.centres("din", "g")
    x_din = X_LEFT_POLY - 0.475
    box("poly", X_LEFT_POLY, y_din_b - 0.075, X_STRIP[0], y_din_b + 0.075)
    poly_contact(X_LEFT_POLY, y_din_b)
    mcon(X_LEFT_POLY, y_din_b, pad=False)
    wire("met1", X_LEFT_POLY - 0.115, y_din_b, X_DIN_B, y_din_b, 0.23)
    via(X_DIN_B, y_din_b)
    note("din_b", X_DIN_B, y_din_b)
    box("poly", x_din, y_din - 0.075, X_STRIP[0], y_din + 0.075)
    poly_contact(x_din, y_din)
    mcon(x_din, y_din, horizontal=False)
    box("npc", x_din - 0.185, y_din - 0.185, X_LEFT_POLY + 0.185, y_din_b + 0.185)
    return chain.end, x_din, y_din, y_din_b


# ------------------------------------------------------------------------------
# Precharge
# ------------------------------------------------------------------------------
# The two precharge pfets share one long vdd diffusion whose ends sit under
# the bitline tracks. The equalizer sits above in the middle, and the three
# gates meet on a poly bar between the strips.
def precharge(y0):
    y_main = y0 + 0.6                  # bottom of the 0.6 um strip
    main = Chain(X_BL - 0.14, y_main, 0.6, [
        ("d", "bl"), ("g", "pre_b", 0.15), ("d", "vdd", X_BLB - X_BL - 0.58),
        ("g", "pre_b", 0.15), ("d", "blb")], vertical=False)
    y_bar = y_main + 0.6 + 0.36
    y_eq = y_bar + 0.36
    x_eq = X_VDD - 0.355
    equalizer = Chain(x_eq, y_eq, 0.42, [
        ("d", "bl"), ("g", "pre_b", 0.15), ("d", "blb")], vertical=False)

    # gates onto the bar
    for x in main.centres("pre_b", "g"):
        box("poly", x - 0.075, y_main + 0.6, x + 0.075, y_bar + 0.075)
    for x in equalizer.centres("pre_b", "g"):
        box("poly", x - 0.075, y_bar - 0.075, x + 0.075, y_eq)
    box("poly", main.centres("pre_b", "g")[0] - 0.075, y_bar - 0.075,
        main.centres("pre_b", "g")[1] + 0.075, y_bar + 0.075)
    x_contact = (main.centres("pre_b", "g")[0] + equalizer.centres("pre_b", "g")[0]) / 2
    poly_contact(x_contact, y_bar)
    mcon(x_contact, y_bar, pad=False)
    control_line("pre_b", y_bar)

    # bitlines and supply
    y_strip = y_main + 0.3
    for x in (X_BL, X_BLB):
        mcon(x, y_strip, pad=False)
        via(x, y_strip)
    x_bl, x_blb = equalizer.centres("bl")[0], equalizer.centres("blb")[0]
    y_top = y_eq + 0.21
    for x_from, x_to, side in ((X_BL, x_bl, 1), (X_BLB, x_blb, -1)):
        mcon(x_to, y_top, pad=False)
        box("met1", x_from - side * 0.16, y_top - 0.145, x_to + side * 0.115, y_top + 0.145)
        via(x_from, y_top)
        note("bl" if side > 0 else "blb", x_from, y_top)
    mcon(X_VDD, y_strip, pad=False)
    via(X_VDD, y_strip)

    # well tap above
    y_tap = y_eq + 0.42 + 0.5
    box("tap", X_VDD - 1.0, y_tap, X_VDD + 1.0, y_tap + 0.41)
    for x in cut_centres(X_VDD - 1.0, X_VDD + 1.0, margin=0.2):
        licon(x, y_tap + 0.205)
    box("li", X_VDD - 0.85, y_tap + 0.12, X_VDD + 0.85, y_tap + 0.29)
    mcon(X_VDD, y_tap + 0.205, pad=False)
    via(X_VDD, y_tap + 0.205)
    y1 = y_tap + 0.41 + 0.18
    box("nwell", 0.0, y0, WIDTH, y1)
    box("psdm", 0.0, y0 + 0.38, WIDTH, y_tap - 0.13)
    box("nsdm", 0.0, y_tap - 0.13, WIDTH, y1)
    return y1


# ------------------------------------------------------------------------------
# Sense amplifier tracks
# ------------------------------------------------------------------------------
# Nets that cross sections run on met2; devices reach them by li straps and
# stacked contacts, and poly contacts sit in the side channels. Every track
# of the latch has its mirror image about the vdd rail, and a mirrored pair
# is drawn over the same length. Capacitance on xa, xb, oa or ob moves the
# threshold by 20 to 70 mV per fF, so the two sides must extract alike.
TRACK = {
    "inp": X_BL, "ob": X_BL + 0.4, "xb": X_BL + 0.8,
    "inn": X_BLB, "oa": X_BLB - 0.4, "xa": X_BLB - 0.8,
}
X_SAE = (X_BL + 1.195, X_BLB - 1.195)  # sae on both inner tracks
X_POLY = (WIDTH - X_RIGHT_POLY, X_RIGHT_POLY)
X_ISO = (X_VDD - 0.48, X_VDD + 0.48)  # iso landings beside the vdd rail
MARGIN = 0.2                          # licon row margin on wide strips
SHIELD = 0.52                         # gap between pair islands, holds a vss li shield
ROW = 0.52                            # cross nfet diffusions, room for the gate drops

REACH = {}                            # (net, track x): [y of every via on it]


def note(net, x, y):
    REACH.setdefault((net, round(x, 3)), []).append(y)


def drop(x, y, net=None):
    """li to met2 at one point, noting the net's reach on its track."""
    mcon(x, y, pad=False)
    via(x, y)
    if net:
        note(net, x, y)


def strap(y, x_to):
    """Extend a chain's li strap at y sideways to x_to."""
    if x_to < X_VDD:
        box("li", x_to - 0.085, y - 0.085, X_STRIP[0] + 0.3, y + 0.085)
    else:
        box("li", X_STRIP[1] - 0.3, y - 0.085, x_to + 0.085, y + 0.085)


def gate_out(y, x_contact):
    """Poly from a strip gate at y out to a contact at x_contact."""
    edge = X_STRIP[0] if x_contact < X_VDD else X_STRIP[1]
    box("poly", min(edge, x_contact), y - 0.075, max(edge, x_contact), y + 0.075)
    poly_contact(x_contact, y, horizontal=False)


def wide_chain(y_top, items):
    """Vertical 2 um chain with the narrower licon rows of the wide strips."""
    return Chain(y_top, X_STRIP[0], 2.0, items, margin=MARGIN)


def centroid_slots(count, balanced=False):
    """Island order of a pair, A first, with equal centroids.

    An odd count needs one empty slot, which holds a dummy. A balanced order
    also gives both sides the same number of island faces next to a dummy.
    """
    for empty in (0, 1, 2):
        size = 2 * count + empty
        for code in range(3 ** size):
            labels = []
            for slot in range(size):
                code, digit = divmod(code, 3)
                labels.append("AB"[digit] if digit < 2 else None)
            if (labels[0] != "A" or labels[-1] is None or labels.count(None) != empty
                    or labels.count("A") != count):
                continue
            a = sum(i for i, label in enumerate(labels) if label == "A")
            b = sum(i for i, label in enumerate(labels) if label == "B")
            if a == b and (not balanced or dummy_faces(labels, "A") == dummy_faces(labels, "B")):
                return labels
    raise ValueError("no common-centroid order for %d fingers" % count)


def dummy_faces(labels, side):
    """Faces of one side's islands that meet a dummy, the section ends included."""
    padded = [None] + labels + [None]
    return sum((padded[i - 1] is None) + (padded[i + 1] is None)
               for i in range(1, len(padded) - 1) if padded[i] == side)


def shield(y):
    """Slice-wide vss li between two pair islands."""
    box("li", -0.085, y - 0.085, WIDTH + 0.085, y + 0.085)
    drop(0.0, y)
    drop(WIDTH, y)


def dummy_island(y_top, length, rail):
    """A finger with gate, source and drain on its rail, tied on both sides."""
    chain = wide_chain(y_top, [("d", rail), ("g", rail, length), ("d", rail)])
    for y in chain.centres(rail):
        strap(y, 0.0)
        strap(y, WIDTH)
        drop(0.0, y)
        drop(WIDTH, y)
    y_gate, = chain.centres(rail, "g")
    y_upper, y_lower = chain.centres(rail)
    for x in X_POLY:
        gate_out(y_gate, x)
        box("li", x - 0.085, y_lower, x + 0.085, y_upper)
    return chain.end


# ------------------------------------------------------------------------------
# Sense amplifier core
# ------------------------------------------------------------------------------
def din_inverter(y_top):
    """din to din_b beside the write driver, nfet row then pfet row."""
    n_w, p_w = 0.42, 0.84
    x0 = X_DIN_B - 0.14
    nfet = Chain(x0, y_top - n_w, n_w, [("d", "din_b"), ("g", "din", 0.15), ("d", "vss")],
                 vertical=False)
    y_n = y_top - n_w / 2
    y_p_top = y_top - n_w - 0.52
    pfet = Chain(x0, y_p_top - p_w, p_w, [("d", "din_b"), ("g", "din", 0.15), ("d", "vdd")],
                 vertical=False)
    y_p = y_p_top - p_w / 2
    x_gate, = nfet.centres("din", "g")
    x_rail, = nfet.centres("vss")

    # gate, contact above the nfet
    y_contact = y_top + 0.4
    box("poly", x_gate - 0.075, y_p_top - p_w - 0.13, x_gate + 0.075, y_contact)
    poly_contact(x_gate, y_contact, horizontal=False)
    mcon(x_gate, y_contact, horizontal=True)
    return nfet, pfet, x_gate, x_rail, y_n, y_p, y_contact, y_p_top - p_w


def sense_core(y_top, x_din, y_din):
    """Inverter, isolation, latch pairs, reset, input pair and tail, going down."""
    l_is, l_pa = SENSE_AMP["is"][1], SENSE_AMP["pa"][1]
    w_ro, l_ro = SENSE_AMP["ro"][:2]

    # din inverter
    nfet, pfet, x_gate, x_rail, y_n, y_p, y_contact, y = din_inverter(y_top)
    wire("met1", x_din, y_din, x_din, y_contact, 0.14)
    label("met1", "din", x_din, (y_din + y_contact) / 2)
    box("met1", x_din - 0.07, y_contact - 0.115, x_gate, y_contact + 0.115)
    box("li", X_DIN_B - 0.085, y_p, X_DIN_B + 0.085, y_n)
    drop(X_DIN_B, (y_n + y_p) / 2, "din_b")
    box("li", x_rail - 0.085, y_n - 0.085, WIDTH + 0.085, y_n + 0.085)
    drop(WIDTH, y_n)
    box("tap", 2.45, y_p - 0.205, 3.25, y_p + 0.205)
    for x in cut_centres(2.45, 3.25, margin=0.12):
        licon(x, y_p)
    box("li", x_rail - 0.085, y_p - 0.085, 3.2, y_p + 0.085)
    drop(X_VDD, y_p)
    y_well_top = y_top - 0.42 - 0.34
    box("nsdm", 2.26, y_p - 0.33, WIDTH, y_p + 0.33)
    box("psdm", 0.0, y_p - 0.545, 2.26, y_well_top)

    # isolation pfets
    # Drawn side by side as mirror images, with the channel across the slice,
    # so that bl to inp and blb to inn take identical routes. Stacked, they
    # started the inp track one device above inn, which gave inp 0.2 fF more
    # to vss.
    y_iso = y - 0.475
    y_diff = y_iso - 0.335
    y_low = y_diff - 2.0
    y_out = y_low - 0.35
    for side, x_edge, net, out in ((1, X_BL - 0.14, "bl", "inp"), (-1, X_BLB + 0.14, "blb", "inn")):
        x_gate = x_edge + side * 0.28
        x_out = x_gate + side * l_is
        x_far = x_out + side * 0.28
        box("diff", x_edge, y_diff, x_far, y_low)
        box("poly", x_gate, y_iso + 0.075, x_out, y_low - 0.13)
        x_track = X_BL if side > 0 else X_BLB
        for x, name in ((x_track, net), ((x_out + x_far) / 2, out)):
            cuts = cut_centres(y_low, y_diff, margin=MARGIN)
            for c in cuts:
                licon(x, c)
            box("li", x - 0.085, cuts[0] - 0.165, x + 0.085, cuts[-1] + 0.165)
        drop(x_track, (y_diff + y_low) / 2, net)
        x_mid = (x_out + x_far) / 2
        box("li", min(x_mid, x_track) - 0.085, y_out - 0.085, max(x_mid, x_track) + 0.085, y_out + 0.085)
        box("li", x_mid - 0.085, y_out - 0.085, x_mid + 0.085, y_low + 0.2)
        drop(x_track, y_out, out)
    box("poly", X_BL + 0.14, y_iso - 0.075, X_BLB - 0.14, y_iso + 0.075)

    # iso rides on met3 over the vdd rail, away from the latch tracks
    for x in X_ISO:
        poly_contact(x, y_iso)
        mcon(x, y_iso)
        via(x, y_iso)
        via2(x, y_iso)
    box("met1", X_ISO[0] - 0.1, y_iso - 0.145, X_ISO[1] + 0.1, y_iso + 0.145)
    box("met3", X_ISO[0] - 0.165, y_iso - 0.165, X_ISO[1] + 0.165, y_iso + 0.165)

    # cross-coupled pfets, a dummy at each end
    y = y_out - 0.75
    top_half = wide_chain(y, [("d", "vdd"), ("g", "vdd", l_pa), ("d", "vdd"),
                              ("g", "ob", l_pa), ("d", "oa")])
    bottom_half = wide_chain(top_half.end - 0.27, [("d", "ob"), ("g", "oa", l_pa), ("d", "vdd"),
                                                   ("g", "vdd", l_pa), ("d", "vdd")])
    for chain in (top_half, bottom_half):
        for y_net in chain.centres("vdd"):
            drop(X_VDD, y_net)
    y_oa, = top_half.centres("oa")
    strap(y_oa, TRACK["oa"])
    drop(TRACK["oa"], y_oa, "oa")
    y_ob, = bottom_half.centres("ob")
    strap(y_ob, TRACK["ob"])
    drop(TRACK["ob"], y_ob, "ob")
    y_g, = top_half.centres("ob", "g")
    gate_out(y_g, X_POLY[0])
    box("li", X_POLY[0], y_g - 0.085, TRACK["ob"] + 0.085, y_g + 0.085)
    drop(TRACK["ob"], y_g, "ob")
    y_g, = bottom_half.centres("oa", "g")
    gate_out(y_g, X_POLY[1])
    box("li", TRACK["oa"] - 0.085, y_g - 0.085, X_POLY[1], y_g + 0.085)
    drop(TRACK["oa"], y_g, "oa")
    # Each dummy gate is tied on both sides, so that the oa and ob tracks
    # pass the same vdd straps.
    for chain, y_rail, net in ((top_half, top_half.centres("vdd")[0], "ob"),
                               (bottom_half, bottom_half.centres("vdd")[-1], "oa")):
        y_g, = chain.centres("vdd", "g")
        y_signal, = chain.centres(net, "g")
        for x in X_POLY:
            gate_out(y_g, x)
            strap(y_rail, x)
            box("li", x - 0.085, min(y_g, y_rail), x + 0.085, max(y_g, y_rail))
        x = X_POLY[0] if net == "ob" else X_POLY[1]
        box("npc", x - 0.185, min(y_g, y_signal) - 0.185, x + 0.185, max(y_g, y_signal) + 0.185)

    # reset pfets, two narrow strips under the xa and xb tracks
    y = bottom_half.end - 0.27
    resets = []
    for x_centre, near, far in ((TRACK["xb"], "xb", "ob"), (TRACK["xa"], "xa", "oa")):
        chain = Chain(y, x_centre - w_ro / 2, w_ro, [
            ("d", near), ("g", "sae", l_ro), ("d", "vdd"), ("g", "sae", l_ro), ("d", far)])
        resets.append(chain)
        y_near, = chain.centres(near)
        drop(x_centre, y_near, near)
        y_vdd, = chain.centres("vdd")
        box("li", min(x_centre, X_VDD) - 0.085, y_vdd - 0.085, max(x_centre, X_VDD) + 0.085, y_vdd + 0.085)
        y_far, = chain.centres(far)
        box("li", min(x_centre, TRACK[far]) - 0.085, y_far - 0.085,
            max(x_centre, TRACK[far]) + 0.085, y_far + 0.085)
        drop(TRACK[far], y_far, far)
        side = -1 if x_centre < X_VDD else 1
        x_bar = x_centre + side * (w_ro / 2 + 0.2)
        gates = chain.centres("sae", "g")
        for y_gate in gates:
            box("poly", x_centre, y_gate - 0.075, x_bar + 0.075 * side, y_gate + 0.075)
        y_sae = chain.end - 0.3
        box("poly", x_bar - 0.075, y_sae, x_bar + 0.075, gates[0] + 0.075)
        poly_contact(x_bar, y_sae, horizontal=False)
        mcon(x_bar, y_sae, pad=False)
    drop(X_VDD, resets[0].centres("vdd")[0])
    y_sae = resets[0].end - 0.3
    control_line("sae", y_sae)
    for x in X_SAE:
        via(x, y_sae)
        note("sae", x, y_sae)
    y_well_bottom = y_sae - 0.3
    box("nwell", 0.0, y_well_bottom, WIDTH, y_well_top)
    box("psdm", 0.0, y_well_bottom - 0.2, WIDTH, y_p - 0.545)

    return y_well_bottom, y_iso, y_sae


def tap_row(y_top):
    """Full-width substrate tap row 0.41 tall under y_top, tied to vss at both edges."""
    box("tap", EDGE, y_top - 0.41, WIDTH - EDGE, y_top)
    y = y_top - 0.205
    for x in cut_centres(EDGE, WIDTH - EDGE, margin=0.2):
        licon(x, y)
    box("li", -0.085, y - 0.085, WIDTH + 0.085, y + 0.085)
    for x in (0.0, WIDTH):
        drop(x, y)
    box("psdm", 0.0, y_top - 0.535, WIDTH, y_top + 0.125)
    return y_top - 0.41


def sense_pairs(y_top):
    """Cross-coupled nfets, input pair and tail, with dummies, going down."""
    l_ia, n_ia = SENSE_AMP["ia"][1:]
    l_na, n_na = SENSE_AMP["na"][1:]
    l_tl, n_tl = SENSE_AMP["tl"][1:]
    y = tap_row(y_top) - 0.27
    y_implant = y + 0.145
    y_tails = []
    y_tops = []

    # One finger an island, every island drawn alike and fenced by vss
    # shields, so that each A finger extracts as the mirror image of a B
    # finger. Shared diffusions gave oa twice the drain junction of ob.
    def section(y, length, slots, island):
        for label in slots:
            shield(y - SHIELD / 2)
            y -= SHIELD
            if label is None:
                y = dummy_island(y, length, "vss")
            else:
                y = island(y, label)
        shield(y - SHIELD / 2)
        return dummy_island(y - SHIELD, length, "vss")

    def cross_island(y, label):
        source, gate, drain = {"A": ("xa", "ob", "oa"), "B": ("xb", "oa", "ob")}[label]
        chain = wide_chain(y, [("d", source, ROW), ("g", gate, l_na), ("d", drain, ROW)])
        for net in (source, drain):
            y_net, = chain.centres(net)
            strap(y_net, TRACK[net])
            drop(TRACK[net], y_net, net)
        y_gate, = chain.centres(gate, "g")
        x = X_POLY[0] if gate == "ob" else X_POLY[1]
        gate_out(y_gate, x)
        box("li", min(x, TRACK[gate]) - 0.085, y_gate - 0.085, max(x, TRACK[gate]) + 0.085, y_gate + 0.085)
        drop(TRACK[gate], y_gate, gate)
        return chain.end

    def input_island(y, label):
        drain, gate = {"A": ("xa", "inp"), "B": ("xb", "inn")}[label]
        chain = wide_chain(y, [("d", drain), ("g", gate, l_ia), ("d", "tail")])
        y_tops.append(y)
        y_net, = chain.centres(drain)
        strap(y_net, TRACK[drain])
        drop(TRACK[drain], y_net, drain)
        y_net, = chain.centres("tail")
        mcon(X_VDD, y_net, horizontal=False)
        y_tails.append(y_net)
        y_gate, = chain.centres(gate, "g")
        gate_out(y_gate, TRACK[gate])
        drop(TRACK[gate], y_gate, gate)
        return chain.end

    # cross-coupled nfets, then the input pair
    y = dummy_island(y, l_na, "vss")
    y = section(y, l_na, centroid_slots(n_na), cross_island)
    y = section(y, l_ia, centroid_slots(n_ia, balanced=True), input_island) - 0.6

    # tail
    items = [("d", "vss")]
    for finger in range(n_tl):
        items += [("g", "sae", l_tl), ("d", "tail" if finger % 2 == 0 else "vss")]
    chain = wide_chain(y, items)
    for y_net in chain.centres("vss"):
        for x in (0.0, WIDTH):
            strap(y_net, x)
            drop(x, y_net)
    y_tails += chain.centres("tail")
    for y_net in chain.centres("tail"):
        mcon(X_VDD, y_net, horizontal=False)
    # The tail line reaches over the first input gate too, so that every
    # input gate has it above, not only the lower five.
    box("met1", X_VDD - 0.07, min(y_tails), X_VDD + 0.07, max(y_tops))
    y_gates = chain.centres("sae", "g")
    y_contact = y + 0.3
    for side, x in ((-1, 0.85), (1, WIDTH - 0.85)):
        edge = X_STRIP[0] if side < 0 else X_STRIP[1]
        for y_gate in y_gates:
            box("poly", x + 0.05 * side, y_gate - 0.075, edge, y_gate + 0.075)
        box("poly", x - 0.075, y_gates[-1] - 0.075, x + 0.075, y_contact)
        poly_contact(x, y_contact, horizontal=False)
        mcon(x, y_contact, pad=False)
    for x_contact, x_track in zip((0.85, WIDTH - 0.85), X_SAE):
        box("met1", min(x_contact, x_track) - 0.16, y_contact - 0.145,
            max(x_contact, x_track) + 0.16, y_contact + 0.145)
        via(x_track, y_contact)
        note("sae", x_track, y_contact)
    note("sae_logic", X_SAE[0], y_contact)
    y = tap_row(chain.end - 0.27)
    box("nsdm", 0.0, chain.end - 0.145, WIDTH, y_implant)
    return y


# ------------------------------------------------------------------------------
# Sense amplifier logic
# ------------------------------------------------------------------------------
# Buffers, SR latch, isolation control and output stage, one narrow strip per
# group. Contacted diffusions are 0.7 long, so every strap and every gate
# contact can run sideways to its track without meeting its neighbours.
LOGIC = 0.70
X_JOG = 3.25                          # li line of iso_n, drains to gates
X_ISO_S = 2.45                        # met1 jog between the iso_s diffusions
X_SAE_GATE = 1.5                      # sae gate contacts, clear of the strip
LOGIC_TRACK = {
    "q": X_BL, "ob": X_BL + 0.4, "sa": X_BL + 0.8, "sae": X_BL + 1.195,
    "qb": X_BLB, "oa": X_BLB - 0.4, "sb": X_BLB - 0.8, "iso": X_BLB - 1.195,
    "vdd": X_VDD, "vss": 0.0,
}


def logic_chain(y_top, width, items):
    """Vertical strip centred on the slice, routed to the logic tracks."""
    full = []
    for item in items:
        full.append(("d", item[1], LOGIC) if item[0] == "d" else ("g", item[1], 0.15))
    chain = Chain(y_top, X_VDD - width / 2, width, full)
    for (kind, net, _), (item, a, b) in zip(full, chain.spans):
        y = (a + b) / 2
        x = LOGIC_TRACK.get(net)
        if kind == "d" and x is not None:
            box("li", min(x, X_VDD) - 0.085, y - 0.085, max(x, X_VDD) + 0.085, y + 0.085)
            drop(x, y, net if net not in ("vdd", "vss") else None)
        elif kind == "g":
            x = {"iso_n": X_JOG, "sae": X_SAE_GATE}.get(net, x)
            edge = X_VDD + (width / 2 if x > X_VDD else -width / 2)
            box("poly", min(edge, x), y - 0.075, max(edge, x), y + 0.075)
            poly_contact(x, y, horizontal=False)
            if net == "sae":
                box("li", x, y - 0.085, LOGIC_TRACK[net] + 0.085, y + 0.085)
                drop(LOGIC_TRACK[net], y, "sae_logic")
            elif net != "iso_n":
                drop(x, y, net)
    return chain


def iso_jogs(chains):
    """iso_n on one li line at the right, iso_s pairs on met1."""
    rows = []
    for chain in chains:
        for y in chain.centres("iso_n"):
            box("li", X_VDD, y - 0.085, X_JOG + 0.085, y + 0.085)
            rows.append(y)
        rows += chain.centres("iso_n", "g")
        sources = chain.centres("iso_s")
        for y in sources:
            box("li", X_VDD, y - 0.085, X_ISO_S + 0.085, y + 0.085)
            mcon(X_ISO_S, y, horizontal=False)
        if sources:
            box("met1", X_ISO_S - 0.085, min(sources) - 0.145, X_ISO_S + 0.085, max(sources) + 0.145)
    box("li", X_JOG - 0.085, min(rows), X_JOG + 0.085, max(rows))


def sense_logic(y_top):
    """Buffer nfets, the pfets in a well, then the other nfets over a tap row."""
    w = {key: SENSE_AMP[key][0] for key in ("bn", "bp", "sn", "sp", "in", "ip", "ie", "on", "op")}
    y = y_top - 0.27
    y_implant = y + 0.145

    # The two buffers sit next to the latch, on either side of the well
    # edge, so that oa and ob stop there and the rest of the logic sees only
    # sa and sb. Run on past the logic, oa and ob carried 3 fF more each and
    # a longer memory of the last decision at ss_cold.
    buffer_n = logic_chain(y, w["bn"], [("d", "sa"), ("g", "oa"), ("d", "vss"), ("g", "ob"), ("d", "sb")])
    y_well = buffer_n.end - 0.34
    box("nsdm", 0.0, y_well + 0.2, WIDTH, y_implant)

    # well tap row
    y_tap = y_well - 0.18
    box("tap", EDGE, y_tap - 0.41, WIDTH - EDGE, y_tap)
    for x in cut_centres(EDGE, WIDTH - EDGE, margin=0.2):
        licon(x, y_tap - 0.205)
    box("li", EDGE + 0.05, y_tap - 0.29, WIDTH - EDGE - 0.05, y_tap - 0.12)
    drop(X_VDD, y_tap - 0.205)
    box("nsdm", 0.0, y_well + 0.2, WIDTH, y_tap - 0.54)

    pfets = [
        (w["bp"], [("d", "sa"), ("g", "oa"), ("d", "vdd"), ("g", "ob"), ("d", "sb")]),
        (w["sp"], [("d", "q"), ("g", "sb"), ("d", "sq"), ("g", "qb"), ("d", "vdd"),
                   ("g", "q"), ("d", "sqb"), ("g", "sa"), ("d", "qb")]),
        (w["ie"], [("d", "iso_n"), ("g", "sae"), ("d", "vdd")]),
        (w["ip"], [("d", "iso_n"), ("g", "sb"), ("d", "iso_m"), ("g", "sa"), ("d", "vdd"),
                   ("g", "iso_n"), ("d", "iso")]),
        (w["op"], [("d", "vdd"), ("g", "qb"), ("d", "dout")]),
    ]
    nfets = [
        (w["on"], [("d", "dout"), ("g", "qb"), ("d", "vss")]),
        (w["in"], [("d", "iso_s"), ("g", "sa"), ("d", "iso_n"), ("g", "sb"), ("d", "iso_s"),
                   ("g", "sae"), ("d", "vss"), ("g", "iso_n"), ("d", "iso")]),
        (w["sn"], [("d", "vss"), ("g", "sb"), ("d", "q"), ("g", "qb"), ("d", "vss"),
                   ("g", "q"), ("d", "qb"), ("g", "sa"), ("d", "vss")]),
    ]
    chains = [buffer_n]
    y = y_tap - 0.41 - 0.27
    for width, items in pfets:
        chains.append(logic_chain(y, width, items))
        y = chains[-1].end - 0.27

    # sae goes on down the right inner track past both buffers, so that the
    # oa and ob gate polys each cross one sae track. sae rises as the latch
    # starts, and 0.1 fF more on ob than on oa moved the threshold by 4 mV.
    note("sae", X_SAE[1], chains[1].end - 0.3)
    y_well_bottom = chains[-1].end - 0.28
    box("nwell", 0.0, y_well_bottom, WIDTH, y_well)
    box("psdm", 0.0, y_tap - 0.54, WIDTH, y_well_bottom + 0.1)
    output_p = chains[-1]
    y = y_well_bottom - 0.34
    for width, items in nfets:
        chains.append(logic_chain(y, width, items))
        y = chains[-1].end - 0.27
    output_n = chains[len(pfets) + 1]
    iso_jogs(chains)
    y_bottom = tap_row(chains[-1].end - 0.27)
    box("nsdm", 0.0, chains[-1].end - 0.145, WIDTH, y_well_bottom - 0.2)

    # output, drains joined on li at the left
    y_n, = output_n.centres("dout")
    y_p, = output_p.centres("dout")
    box("li", 0.3, y_n - 0.085, X_VDD, y_n + 0.085)
    box("li", 0.3, y_p - 0.085, X_VDD, y_p + 0.085)
    box("li", 0.3, y_n - 0.085, 0.47, y_p + 0.085)
    label("li", "dout", 0.385, (y_n + y_p) / 2)
    return y_bottom - 0.125, chains



def mirrored():
    """Track pairs drawn over the same length, as REACH keys."""
    pairs = [(left, right, TRACK) for left, right in (("inp", "inn"), ("ob", "oa"), ("xa", "xb"))]
    pairs += [(left, right, LOGIC_TRACK) for left, right in (("sa", "sb"), ("q", "qb"))]
    keys = [((left, round(x[left], 3)), (right, round(x[right], 3))) for left, right, x in pairs]
    return keys + [(("sae", round(X_SAE[0], 3)), ("sae", round(X_SAE[1], 3)))]


# ------------------------------------------------------------------------------
# Slice
# ------------------------------------------------------------------------------
def column():
    array_top = array(0.0)
    y_top = precharge(array_top)
    y_driver, x_din, y_din, y_din_b = write_driver(0.0)
    box("nsdm", 0.0, y_driver - 0.8 - 0.42 - 0.125, WIDTH, 0.0)
    y_core, y_iso, y_sae = sense_core(y_driver - 0.8, x_din, y_din)
    y_pairs = sense_pairs(y_core - 0.195)
    y_bottom, chains = sense_logic(y_pairs)

    # tracks, mirrored pairs over the same length
    rails(y_bottom, y_top)
    for left, right in mirrored():
        ys = REACH[left] + REACH[right]
        for key in (left, right):
            REACH[key] = [min(ys), max(ys)]
    for (net, x), ys in REACH.items():
        box("met2", x - 0.07, min(ys), x + 0.07, max(ys))

    # iso down the middle on met3 to its logic track
    x_logic = LOGIC_TRACK["iso"] + 0.02
    y_logic = max(REACH[("iso", round(LOGIC_TRACK["iso"], 3))])
    box("met3", X_VDD - 0.15, y_logic - 0.165, X_VDD + 0.15, y_iso)
    box("met3", X_VDD - 0.15, y_logic - 0.165, x_logic + 0.165, y_logic + 0.165)
    via2(x_logic, y_logic)

    # supply labels on the middle tap strip
    middle = STRIP + 8 * CELL + STRIP / 2
    label("met1", "vss", 0.0, middle)
    label("met1", "vdd", X_VDD, middle)

    # bottom left corner at the origin
    top.transform(db.Trans(0, -nm(y_bottom)))
    return WIDTH, y_top - y_bottom, -y_bottom


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else globals().get("out", "build/layout/column.gds")
    width, height, shift = column()
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout.write(out)
    print("column %.3f x %.3f um, array from y = %.3f um" % (width, height, shift))


if __name__ == "__main__" or "out" in globals():
    main()
