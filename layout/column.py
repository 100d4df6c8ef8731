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
# Copied by hand from the sense amplifier schematic. A change of its sizes is
# made here alone, and the rows, gates and links follow it. The input pair,
# cross-coupled nfets and cross-coupled pfets are 2 x 2 quads, two fingers a
# side, named NAME0 and NAME1 in the schematic. The logic's nfet and pfet
# rows share gate columns, so each pair of them needs one length.
#              W     L     fingers
SENSE_AMP = {
    "is":    (1.0,  0.50, 1),    # XMisa XMisb, isolation pfets
    "ia":    (2.0,  1.00, 2),    # XMia* XMib*, input pair
    "tl":    (1.0,  0.15, 2),    # XMtl*, tail
    "na":    (2.0,  0.25, 2),    # XMna* XMnb*, cross-coupled nfets, low Vt
    "pa":    (0.5,  0.30, 2),    # XMpa* XMpb*, cross-coupled pfets
    "ro":    (0.5,  0.15, 1),    # XMroa XMrob, reset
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

assert all(SENSE_AMP[key][2] == 2 for key in ("ia", "na", "pa")), "each quad holds two fingers a side"
assert SENSE_AMP["tl"][2] == 2, "the tail is two fingers about the input pair's tail"
assert all(SENSE_AMP[key][2] == 1 for key in SENSE_AMP if key not in ("ia", "na", "pa", "tl"))

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "hvtp": (78, 44), "lvtn": (125, 44),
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


def cut_centres(start, stop, pitch=0.34, margin=0.06, inset=None):
    """Centres of as many licons as fit in [start, stop] with the given margin,
    or with their li strap (0.08 past the end licons) at least inset inside."""
    span = stop - start - 2 * margin
    count = max(1, int((span - CUT) / pitch + 1e-6) + 1)
    if inset is not None:
        count = max(1, int((stop - start - 2 * inset - CUT - 0.16) / pitch + 1e-6) + 1)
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

    def __init__(self, start, across0, width, items, vertical=True, margin=0.06, inset=None):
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
                cuts = cut_centres(*self.across, margin=margin, inset=inset)
                for c in cuts:
                    self.point(licon, middle, c)
                self.rect("li", middle - 0.085, middle + 0.085, cuts[0] - 0.165, cuts[-1] + 0.165)
                self.strap = (cuts[0] - 0.165, cuts[-1] + 0.165)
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
# Sense amplifier floorplan
# ------------------------------------------------------------------------------
# Every pair sits in a 2 x 2 common-centroid quad of rows, A B over B A, with
# the devices' width running down the slice. Each row is drawn as its left
# island and that island's mirror image about the vdd rail with A and B
# exchanged, so the two sides of a pair extract alike. A net of a pair
# changes sides only at a few short met1 jumps, and where a pair jumps twice
# the two jumps give each side the same shape once.
SWAP = {"xa": "xb", "oa": "ob", "inp": "inn", "sa": "sb", "q": "qb", "sq": "sqb"}
SWAP.update({value: key for key, value in list(SWAP.items())})
X_ISLAND = 0.61                       # outer diffusion edge of the pair rows
X_OUTER = X_ISLAND + END / 2          # outer straps of the pair rows
X_PIN = 0.4                           # poly contacts beside the outer straps
MARGIN = 0.2                          # licon row margin on wide strips
INSET = 0.145                         # li straps of the pair rows end this far inside
X_ISO = (X_VDD - 0.48, X_VDD + 0.48)  # iso landings beside the vdd rail
REACH = {}                            # (net, track x): [y of every via on it]


def mirror(x):
    return WIDTH - x


def swapped(items):
    """The mirror image of a row's items, A and B exchanged."""
    return [(item[0], SWAP.get(item[1], item[1])) + tuple(item[2:]) for item in reversed(items)]


def extent(items):
    """Length of a row's items as Chain lays them out."""
    total = 0.0
    for number, item in enumerate(items):
        if item[0] == "g":
            total += item[2]
        elif item[0] == "u":
            total += BETWEEN
        elif len(item) > 2:
            total += item[2]
        else:
            total += END if number in (0, len(items) - 1) else SHARED
    return total


def row(x0, y_top, width, items, inset=None):
    """Diffusion row under y_top, gates crossing it down the slice."""
    return Chain(x0, y_top - width, width, items, vertical=False, inset=inset)


def pair_row(y_top, width, items):
    """Left island from X_ISLAND and its mirror image, nets exchanged."""
    assert X_ISLAND + extent(items) <= X_VDD - 0.135 + 1e-9, "pair row islands meet at the centre"
    left = row(X_ISLAND, y_top, width, items, INSET)
    right = row(WIDTH - X_ISLAND - extent(items), y_top, width, swapped(items), INSET)
    return left, right


def pbox(layer, x0, y0, x1, y1):
    """A box and its mirror image."""
    box(layer, x0, y0, x1, y1)
    box(layer, mirror(x0), y0, mirror(x1), y1)


def note(net, x, y):
    REACH.setdefault((net, round(x, 3)), []).append(y)


def drop(x, y, net=None):
    """li to met2 at one point, noting the net's reach on its track."""
    mcon(x, y, pad=False)
    via(x, y)
    if net:
        note(net, x, y)


def gate(chain, net):
    """x span of a row's first gate on net."""
    for item, a, b in chain.spans:
        if item[0] == "g" and item[1] == net:
            return a, b
    raise ValueError("no gate on " + net)


# ------------------------------------------------------------------------------
# Links between the rows of a quad
# ------------------------------------------------------------------------------
def crossover(x_left, x_right, upper, lower, y_first, y_second):
    """The upper row's right strap to the lower row's left strap (first), and
    the upper left strap to the lower right strap (second).

    Each runs as an li stub from the upper strap, a met1 line at its own
    height and a met1 drop onto the lower strap. The second's stub turns
    inward before its mcon, clear of the first's drop.
    """
    y_upper = upper.strap[0] + 0.1
    y_into = lower.strap[1] - 0.1
    x_turn = x_left + 0.4

    box("li", x_right - 0.085, y_first - 0.085, x_right + 0.085, y_upper)
    mcon(x_right, y_first)
    box("met1", x_left - 0.07, y_first - 0.115, x_right, y_first + 0.115)
    box("met1", x_left - 0.07, y_into, x_left + 0.07, y_first)
    mcon(x_left, y_into, horizontal=False)

    box("li", x_left - 0.085, y_second - 0.085, x_left + 0.085, y_upper)
    box("li", x_left - 0.085, y_second - 0.085, x_turn + 0.085, y_second + 0.085)
    mcon(x_turn, y_second)
    box("met1", x_turn, y_second - 0.115, x_right + 0.07, y_second + 0.115)
    box("met1", x_right - 0.07, y_into, x_right + 0.07, y_second)
    mcon(x_right, y_into, horizontal=False)


def gate_to_drain(upper, lower, y_meet):
    """On each side, the upper row's gate to the lower row's outer drain, and
    the upper outer drain to the lower gate.

    The upper gate runs on poly beside the outer straps to a contact just
    above the lower row. The upper drain runs on li to a contact on the lower
    gate's neck at y_meet. Mirrored, each net of the pair takes each path once.
    """
    y_upper, y_lower = upper.across[0], lower.across[1]
    y_jog = y_upper - 0.2
    y_pin = y_lower + 0.3
    up0, up1 = gate(upper, upper.spans[1][0][1])
    low0, low1 = gate(lower, lower.spans[1][0][1])
    x_meet = (low0 + low1) / 2

    # upper gate, poly out past the outer strap and down
    pbox("poly", up0, y_jog - 0.075, up1, y_upper)
    pbox("poly", X_PIN - 0.075, y_jog - 0.075, up1, y_jog + 0.075)
    pbox("poly", X_PIN - 0.075, y_pin, X_PIN + 0.075, y_jog)
    for x in (X_PIN, mirror(X_PIN)):
        poly_contact(x, y_pin, horizontal=False)
    pbox("li", X_PIN - 0.085, y_pin - 0.085, X_OUTER + 0.085, y_pin + 0.085)
    pbox("li", X_OUTER - 0.085, lower.strap[1] - 0.1, X_OUTER + 0.085, y_pin + 0.085)

    # upper drain, li down to the lower gate's neck
    pbox("li", X_OUTER - 0.085, y_meet - 0.085, X_OUTER + 0.085, upper.strap[0] + 0.1)
    pbox("li", X_OUTER - 0.085, y_meet - 0.165, x_meet, y_meet + 0.165)
    pbox("poly", low0, y_lower, low1, y_meet)
    for x in (x_meet, mirror(x_meet)):
        poly_contact(x, y_meet, horizontal=False)
    pbox("npc", X_PIN - 0.185, y_pin - 0.185, x_meet + 0.185, y_meet + 0.185)


def pfet_links(upper, lower, y_high, y_low):
    """On each side, the upper pfet row's outer drain down to the lower row's
    gate, and the upper gate down to the lower row's inner drain. The two
    links run side by side and do not cross."""
    y_upper, y_lower = upper.across[0], lower.across[1]
    up0, up1 = gate(upper, upper.spans[1][0][1])
    low0, low1 = gate(lower, lower.spans[1][0][1])
    x_meet = (low0 + low1) / 2
    x_drain = lower.centres(lower.spans[2][0][1])[0]
    x_jog = max(x_drain + 0.07, x_meet + 0.34)

    # upper drain on li to a contact on the lower gate's neck
    pbox("li", X_OUTER - 0.085, y_low - 0.165, X_OUTER + 0.085, upper.strap[0] + 0.1)
    pbox("li", X_OUTER - 0.085, y_low - 0.165, x_meet, y_low + 0.165)
    pbox("poly", low0, y_lower, low1, y_low)
    for x in (x_meet, mirror(x_meet)):
        poly_contact(x, y_low, horizontal=False)

    # upper gate on poly to a contact above the lower drain
    pbox("poly", up0, y_high - 0.165, up1, y_upper)
    pbox("poly", up0, y_high - 0.165, x_jog + 0.135, y_high + 0.165)
    for x in (x_jog, mirror(x_jog)):
        poly_contact(x, y_high, horizontal=False)
    pbox("li", x_jog - 0.085, lower.strap[1] - 0.3, x_jog + 0.085, y_high)
    pbox("npc", x_meet - 0.185, y_low - 0.185, x_jog + 0.185, y_high + 0.185)


# ------------------------------------------------------------------------------
# Isolation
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


def isolation(y_top, x_din, y_din):
    """din inverter, then the two isolation pfets side by side."""
    w_is, l_is = SENSE_AMP["is"][:2]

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
    y_low = y_diff - w_is
    cuts = cut_centres(y_low, y_diff, margin=MARGIN)
    x_edge = X_BL - 0.14
    x_input = x_edge + END + l_is + END / 2
    pbox("diff", x_edge, y_diff, x_input + END / 2, y_low)
    pbox("poly", x_edge + END, y_iso + 0.075, x_edge + END + l_is, y_low - 0.13)
    for x in (X_BL, x_input, mirror(x_input), X_BLB):
        for c in cuts:
            licon(x, c)
    pbox("li", X_BL - 0.085, cuts[0] - 0.165, X_BL + 0.085, cuts[-1] + 0.165)
    drop(X_BL, (y_diff + y_low) / 2, "bl")
    drop(X_BLB, (y_diff + y_low) / 2, "blb")
    box("poly", X_BL + 0.14, y_iso - 0.075, X_BLB - 0.14, y_iso + 0.075)

    # iso rides on met3 and met4 over the vdd rail, away from the latch
    for x in X_ISO:
        poly_contact(x, y_iso)
        mcon(x, y_iso)
        via(x, y_iso)
        via2(x, y_iso)
    box("met1", X_ISO[0] - 0.1, y_iso - 0.145, X_ISO[1] + 0.1, y_iso + 0.145)
    box("met3", X_ISO[0] - 0.165, y_iso - 0.165, X_ISO[1] + 0.165, y_iso + 0.165)

    box("nwell", 0.0, y_low - 0.2, WIDTH, y_well_top)
    box("psdm", 0.0, y_low - 0.3, WIDTH, y_p - 0.545)
    return y_low, cuts[-1] + 0.165, y_iso, x_input


# ------------------------------------------------------------------------------
# Input pair
# ------------------------------------------------------------------------------
def input_quad(y_low, y_strap, x_input):
    """Dummy row, then the input quad. Returns the lower row."""
    width, length = SENSE_AMP["ia"][:2]
    tail = WIDTH - 2 * (X_ISLAND + END + length)
    assert tail >= SHARED - 1e-9, "input fingers too long for the slice"
    x_gate = X_ISLAND + END + length           # right edge of the left gates
    x_land = max(x_gate - 0.28, x_input + 0.345)
    x_tie = max(x_gate - 0.19, x_input + 0.34)
    assert x_land + 0.135 <= x_gate and x_tie + 0.135 <= x_gate, "input gates too short for their contacts"

    def quad_row(y_top, left, right):
        a, b = left
        return row(X_ISLAND, y_top, width, [("d", a), ("g", right[0], length), ("d", "tail", tail),
                                             ("g", right[1], length), ("d", b)], INSET)

    # dummy row, every terminal on vss
    y = y_low - 0.54
    dummy = row(X_ISLAND, y, 0.42, [("d", "vss"), ("g", "vss", length), ("d", "vss", tail),
                                     ("g", "vss", length), ("d", "vss")])
    y_mid = y - 0.21
    y = y - 0.42
    y_tie = y - 0.275
    pbox("poly", x_tie - 0.135, y_tie, x_tie + 0.135, y)
    for x in (x_tie, mirror(x_tie)):
        poly_contact(x, y_tie, horizontal=False)
    box("li", x_tie - 0.085, y_tie - 0.085, mirror(x_tie) + 0.085, y_tie + 0.085)
    box("li", X_VDD - 0.085, y_tie, X_VDD + 0.085, y_mid)
    box("met1", 0.0, y_mid - 0.115, WIDTH, y_mid + 0.115)
    for x in (X_OUTER, X_VDD, mirror(X_OUTER)):
        mcon(x, y_mid, pad=False)
    for x in (0.0, WIDTH):
        via(x, y_mid)

    # first row, gates taken from above
    y = y - 1.07
    for x in (x_input, mirror(x_input)):
        poly_contact(x, y + 0.275)
        box("poly", x - 0.165, y, x + 0.165, y + 0.275)
    pbox("npc", x_input - 0.185, y + 0.09, x_tie + 0.185, y_tie + 0.185)
    first = quad_row(y, ("xa", "xb"), ("inp", "inn"))
    y_first = y - width

    # Both inputs change sides once between the rows, each with an li stub
    # from above and a met1 line to a contact on the lower row's gate. The
    # outer drains change sides by a crossover whose lines enclose the input
    # lines, so each input line runs beside its own side's drain line.
    y_a = y_first - 0.2
    y_inn = y_a - 0.4
    y_inp = y_inn - 0.4
    y_b = y_inp - 0.4
    y = y_b - 0.22
    second = quad_row(y, ("xb", "xa"), ("inn", "inp"))
    for x_from, x_to, y_line in ((x_input, mirror(x_land), y_inp), (mirror(x_input), x_land, y_inn)):
        box("li", x_from - 0.085, y_line - 0.085, x_from + 0.085, y_strap)
        mcon(x_from, y_line)
        mcon(x_to, y_line)
        box("met1", min(x_from, x_to) - 0.145, y_line - 0.115, max(x_from, x_to) + 0.145, y_line + 0.115)
        poly_contact(x_to, y_line, horizontal=False)
        box("poly", x_to - 0.135, y, x_to + 0.135, y_line)
    crossover(X_OUTER, mirror(X_OUTER), first, second, y_a, y_b)
    box("li", X_VDD - 0.085, second.strap[1] - 0.1, X_VDD + 0.085, first.strap[0] + 0.1)

    # substrate taps beside the crossover
    y_tap = (y_first + y) / 2
    pbox("tap", 0.14, y_tap - 0.205, 0.52, y_tap + 0.205)
    for x in (0.33, mirror(0.33)):
        licon(x, y_tap)
    pbox("li", -0.085, y_tap - 0.085, 0.495, y_tap + 0.085)
    for x in (0.0, WIDTH):
        drop(x, y_tap)
    pbox("psdm", 0.0, y_tap - 0.33, 0.645, y_tap + 0.33)
    return dummy, first, second, y_tap


# ------------------------------------------------------------------------------
# Latch
# ------------------------------------------------------------------------------
def latch(second):
    """Tail, cross-coupled nfet quad, cross-coupled pfet quad with the resets.

    The nfet and pfet quads face each other across the well edge, so the
    gates of their inner rows run through as one poly column each. Returns
    the pfet rows, the bottom of the nfet quad, the x span of the left reset
    gates and the height of the tail's gate bar.
    """
    w_na, l_na = SENSE_AMP["na"][:2]
    w_pa, l_pa = SENSE_AMP["pa"][:2]
    w_ro, l_ro = SENSE_AMP["ro"][:2]
    w_tl, l_tl = SENSE_AMP["tl"][:2]
    assert w_ro == w_pa, "resets share the pfet rows"
    x_inner = X_ISLAND + END + l_na + END / 2

    # tail, two fingers under the input pair's tail, and its gate bar
    y = second.across[0]
    y_tail = y - 0.47
    items = [("d", "vss"), ("g", "sae", l_tl), ("d", "tail"), ("g", "sae", l_tl), ("d", "vss")]
    tail = row(X_VDD - extent(items) / 2, y_tail, w_tl, items, INSET)
    box("li", X_VDD - 0.085, tail.strap[1] - 0.1, X_VDD + 0.085, second.strap[0] + 0.1)
    y_rail = y_tail - w_tl / 2
    box("met1", 0.0, y_rail - 0.115, WIDTH, y_rail + 0.115)
    for x in tail.centres("vss"):
        mcon(x, y_rail, pad=False)
    for x in (0.0, WIDTH):
        via(x, y_rail)
    y_tail_bottom = y_tail - w_tl
    y_tail_bar = y_tail_bottom - 0.25
    t0, t1 = gate(tail, "sae")
    box("poly", t0, y_tail_bar - 0.075, mirror(t0), y_tail_bar + 0.075)
    for item, a, b in tail.spans:
        if item[0] == "g":
            box("poly", a, y_tail_bar, b, y_tail_bottom)

    # inner drains of the input quad to the sources of the first nfet row
    y_jog = y_tail_bar
    y_top = y_jog - 0.22
    upper, _ = pair_row(y_top, w_na, [("d", "ob"), ("g", "oa", l_na), ("d", "xb")])
    pbox("li", X_OUTER - 0.085, y_jog - 0.085, X_OUTER + 0.085, second.strap[0] + 0.1)
    pbox("li", X_OUTER - 0.085, y_jog - 0.085, x_inner + 0.085, y_jog + 0.085)
    pbox("li", x_inner - 0.085, upper.strap[1] - 0.1, x_inner + 0.085, y_jog)

    # sources change sides by a crossover, and drains meet gates on each side
    y = y_top - w_na
    y_a = y - 0.2
    y_b = y_a - 0.55
    y_meet = y_b - 0.42
    y_top = y_meet - 0.72
    lower, _ = pair_row(y_top, w_na, [("d", "oa"), ("g", "ob", l_na), ("d", "xa")])
    crossover(x_inner, mirror(x_inner), upper, lower, y_a, y_b)
    gate_to_drain(upper, lower, y_meet)

    # low-Vt implant across the quad, 0.18 um past its diffusion
    box("lvtn", 0.0, lower.across[0] - 0.18, WIDTH, upper.across[1] + 0.18)

    # first pfet row, its outer drains and cross gates under the lower nfet row
    y = y_top - w_na
    y_lower_n = y
    y_top = y - 0.52
    first, _ = pair_row(y_top, w_pa, [("d", "oa"), ("g", "ob", l_pa), ("d", "vdd")])
    n0, n1 = gate(lower, "ob")
    pbox("poly", n0, y_top, n1, y)
    pbox("li", X_OUTER - 0.085, first.strap[1] - 0.1, X_OUTER + 0.085, lower.strap[0] + 0.1)

    # pfet sources to the vdd rail
    x_vdd, = first.centres("vdd")
    y_mid = y_top - w_pa / 2
    box("met1", x_vdd - 0.145, y_mid - 0.115, mirror(x_vdd) + 0.145, y_mid + 0.115)
    for x in (x_vdd, mirror(x_vdd)):
        mcon(x, y_mid, pad=False)
    via(X_VDD, y_mid)

    # second pfet row, each latch node reset sharing the drain of a cross pfet
    y = y_top - w_pa
    y_high = y - 0.505
    y_low = y_high - 0.54
    y_top = y_low - 0.32
    second, _ = pair_row(y_top, w_pa, [("d", "vdd"), ("g", "oa", l_pa), ("d", "ob"),
                                        ("g", "sae", l_ro), ("d", "vdd")])
    pfet_links(first, second, y_high, y_low)
    r0, r1 = gate(second, "sae")

    # pfet sources to the vdd rail
    y_mid = y_top - w_pa / 2
    box("met1", X_OUTER - 0.145, y_mid - 0.115, mirror(X_OUTER) + 0.145, y_mid + 0.115)
    for x in second.centres("vdd"):
        for x_side in (x, mirror(x)):
            mcon(x_side, y_mid, pad=False)
    via(X_VDD, y_mid)
    return first, second, y_lower_n, r0, r1, y_tail_bar


# ------------------------------------------------------------------------------
# Buffers and output latch
# ------------------------------------------------------------------------------
def buffers(pfets, r0, r1):
    """The latch nodes' jumps across the slice, the buffers on the pfet
    quad's gate columns and the sae line between them. Returns the nfet
    buffer row and the well edge above it."""
    w_bp, l_bp = SENSE_AMP["bp"][:2]
    w_bn, l_bn = SENSE_AMP["bn"][:2]
    y = pfets.across[0]
    c0, c1 = gate(pfets, "oa")

    # reset gates of the second pfet row on the centre sae column
    y_sae = y - 0.25
    pbox("poly", r0, y_sae, r1, y)
    box("poly", r0, y_sae - 0.075, mirror(r0), y_sae + 0.075)

    # Each latch node changes sides once here, from its drain in the second
    # pfet row to a contact beside the other side's gate column. Both jumps
    # have one shape, and both keep clear of the rows and of sae.
    y_oa = y_sae - 0.6
    y_ob = y_oa - 0.4
    x_branch = c0 - 0.19
    x_drain, = pfets.centres("ob")
    for y_line, x_from, x_to in ((y_oa, mirror(x_drain), x_branch), (y_ob, x_drain, mirror(x_branch))):
        box("li", x_from - 0.085, y_line - 0.085, x_from + 0.085, pfets.strap[0] + 0.1)
        mcon(x_from, y_line)
        mcon(x_to, y_line)
        box("met1", min(x_from, x_to) - 0.145, y_line - 0.115, max(x_from, x_to) + 0.145, y_line + 0.115)
        poly_contact(x_to, y_line, horizontal=False)
    box("poly", x_branch - 0.135, y_oa - 0.165, c0, y_oa + 0.165)
    box("poly", mirror(c0), y_ob - 0.165, mirror(x_branch - 0.135), y_ob + 0.165)

    # pfet buffers
    y_top = y_ob - 0.7
    pbox("poly", c0, y_top + 0.13, c1, y)
    top, _ = pair_row(y_top, w_bp, [("d", "vdd"), ("g", "oa", l_bp), ("d", "sa")])
    y_mid = y_top - w_bp / 2
    box("met1", X_OUTER - 0.145, y_mid - 0.115, mirror(X_OUTER) + 0.145, y_mid + 0.115)
    for x in (X_OUTER, mirror(X_OUTER)):
        mcon(x, y_mid, pad=False)
    via(X_VDD, y_mid)
    x_sa, = top.centres("sa")
    x_tap = x_sa + 0.14 + 0.27
    pbox("tap", x_tap, y_mid - 0.205, x_tap + 0.31, y_mid + 0.205)
    for x in (x_tap + 0.155, mirror(x_tap + 0.155)):
        licon(x, y_mid)
    box("li", x_tap - 0.01, y_mid - 0.085, mirror(x_tap - 0.01), y_mid + 0.085)
    mcon(X_VDD, y_mid, pad=False)
    pbox("psdm", 0.0, y_top - w_bp - 0.21, x_tap - 0.125, y + 0.3)
    box("psdm", x_tap - 0.125, y_mid + 0.33, mirror(x_tap - 0.125), y + 0.3)
    box("nsdm", x_tap - 0.125, y_mid - 0.33, mirror(x_tap - 0.125), y_mid + 0.33)
    y_well = y_top - w_bp - 0.21
    y_tap_p = y_mid - 0.33

    # The sae line crosses between the buffer rows, away from the latch.
    y_line = y_top - w_bp - 0.26
    poly_contact(X_VDD, y_line)
    mcon(X_VDD, y_line, pad=False)
    control_line("sae", y_line)

    # nfet buffers
    y_top = y_top - w_bp - 0.52
    pbox("poly", c0, y_top, c0 + l_bp, y_top + 0.52)
    bottom, _ = pair_row(y_top, w_bn, [("d", "vss"), ("g", "oa", l_bn), ("d", "sa")])
    pbox("li", x_sa - 0.085, bottom.strap[1] - 0.1, x_sa + 0.085, top.strap[0] + 0.1)
    y_mid = y_top - w_bn / 2
    pbox("tap", x_tap, y_mid - 0.205, x_tap + 0.31, y_mid + 0.205)
    for x in (x_tap + 0.155, mirror(x_tap + 0.155)):
        licon(x, y_mid)
    box("li", x_tap - 0.01, y_mid - 0.085, mirror(x_tap - 0.01), y_mid + 0.085)
    box("met1", 0.0, y_mid - 0.115, WIDTH, y_mid + 0.115)
    for x in (X_OUTER, X_VDD, mirror(X_OUTER)):
        mcon(x, y_mid, pad=False)
    for x in (0.0, WIDTH):
        via(x, y_mid)
    pbox("nsdm", 0.0, y_well, x_tap - 0.125, y_top - w_bn - 0.3)
    box("psdm", x_tap - 0.125, y_mid - 0.33, mirror(x_tap - 0.125), y_tap_p)
    box("nsdm", x_tap - 0.125, y_top - w_bn - 0.3, mirror(x_tap - 0.125), y_mid - 0.33)
    return bottom, y_well


def logic(buffer_row, y_well):
    """Isolation control, SR latch and output stage in standard-cell rows.

    The nfet and pfet rows of each group share their gate columns across
    the well edge. Returns the slice bottom and the ends of the centre sae
    column and of the iso line.
    """
    w = {key: SENSE_AMP[key][0] for key in ("in", "ip", "ie", "sn", "sp", "on", "op")}
    l_n, l_p, l_e = SENSE_AMP["in"][1], SENSE_AMP["ip"][1], SENSE_AMP["ie"][1]
    l_s, l_o = SENSE_AMP["sn"][1], SENSE_AMP["on"][1]
    assert l_n == l_p == l_e and l_s == SENSE_AMP["sp"][1] and l_o == SENSE_AMP["op"][1], \
        "nfet and pfet rows share their gate columns"
    y = buffer_row.across[0]
    x_sa, = buffer_row.centres("sa")
    x0 = X_VDD - l_n / 2 - 0.36 - l_n - END - l_n - END
    x_right = x0 + 5 * END + 4 * l_s + 0.27

    # isolation control nfets: OAI21 chain, then the inverter to iso
    y_top = y - 0.82
    control_n = row(x0, y_top, w["in"], [("d", "iso_s"), ("g", "sa", l_n), ("d", "iso_n"),
                                         ("g", "sb", l_n), ("d", "iso_s", 0.36), ("g", "sae", l_n),
                                         ("d", "vss", 0.36)])
    inverter_n = row(x_right, y_top, w["in"], [("d", "vss"), ("g", "iso_n", l_n), ("d", "iso")])
    sa0, sa1 = gate(control_n, "sa")
    sb0, sb1 = gate(control_n, "sb")
    x_sa_gate, x_sb_gate = (sa0 + sa1) / 2, (sb0 + sb1) / 2
    assert abs(sum(gate(control_n, "sae")) / 2 - X_VDD) < 1e-6, "sae gate off the centre column"
    y_mid = y_top - w["in"] / 2

    # sa and sb from the buffers to contacts above the row, sb's jogged
    # right of its column to clear sa's, one npc over both
    y_contact = y_top + 0.3
    x_sa_contact = sa0 - 0.165
    box("poly", sa0, y_top, sa1, y_contact)
    box("poly", x_sa_contact - 0.135, y_contact - 0.165, sa1, y_contact + 0.165)
    box("poly", sb0, y_top, sb1, y_contact)
    for x in (x_sa_contact, x_sb_gate):
        poly_contact(x, y_contact, horizontal=False)
    box("li", x_sa - 0.085, y_contact - 0.085, x_sa + 0.085, y + 0.2)
    box("li", x_sa_contact - 0.085, y_contact - 0.165, x_sa + 0.085, y_contact + 0.165)
    box("li", mirror(x_sa) - 0.085, y_contact - 0.085, mirror(x_sa) + 0.085, y + 0.2)
    box("li", x_sb_gate - 0.085, y_contact - 0.085, mirror(x_sa) + 0.085, y_contact + 0.085)

    # iso_s on met1, vss across to the inverter and out to the rail
    x_s = control_n.centres("iso_s")
    box("met1", x_s[0] - 0.145, y_mid - 0.115, x_s[-1] + 0.145, y_mid + 0.115)
    for x in x_s:
        mcon(x, y_mid, pad=False)
    x_vss, = control_n.centres("vss")
    x_vss_inverter, = inverter_n.centres("vss")
    box("li", x_vss - 0.085, y_mid - 0.085, x_vss_inverter + 0.085, y_mid + 0.085)
    mcon(x_vss_inverter, y_mid)
    box("met1", x_vss_inverter, y_mid - 0.115, WIDTH, y_mid + 0.115)
    via(WIDTH, y_mid)

    # isolation control pfets
    y_bottom_n = y_top - w["in"]
    y_link = y_bottom_n - 0.3
    y_top = y_bottom_n - 0.65
    control_p = row(x0, y_top, w["ip"], [("d", "vdd"), ("g", "sa", l_p), ("d", "iso_m"),
                                         ("g", "sb", l_p), ("d", "iso_n")])
    inverter_p = row(x_right, y_top, w["ip"], [("d", "vdd"), ("g", "iso_n", l_p), ("d", "iso")])
    i0, i1 = gate(inverter_n, "iso_n")
    for x0_gate, x1_gate in ((sa0, sa1), (sb0, sb1), (i0, i1)):
        box("poly", x0_gate, y_top, x1_gate, y_bottom_n)

    # iso_n: nfet and pfet drains meet in the gap, at a contact jogged off
    # the inverter's gate column
    x_n, = control_n.centres("iso_n")
    x_p, = control_p.centres("iso_n")
    x_pin = i0 - 0.365
    box("li", x_n - 0.085, y_link - 0.085, x_n + 0.085, y_bottom_n + 0.2)
    box("li", x_p - 0.085, y_top - 0.2, x_p + 0.085, y_link + 0.085)
    box("li", x_n - 0.085, y_link - 0.085, x_pin + 0.085, y_link + 0.085)
    box("poly", x_pin - 0.135, y_link - 0.075, i1, y_link + 0.075)
    poly_contact(x_pin, y_link, horizontal=False)
    x_iso, = inverter_n.centres("iso")
    box("li", x_iso - 0.085, y_top - 0.2, x_iso + 0.085, y_bottom_n + 0.2)

    # pfet sources to the vdd rail, iso up to met3
    y_mid = y_top - w["ip"] / 2
    x_vdd, = control_p.centres("vdd")
    x_vdd_inverter, = inverter_p.centres("vdd")
    box("met1", x_vdd - 0.145, y_mid + 0.085, x_vdd_inverter + 0.145, y_mid + 0.315)
    for x in (x_vdd, x_vdd_inverter):
        mcon(x, y_mid + 0.2, pad=False)
    via(X_VDD, y_mid + 0.2)
    y_iso = y_mid - 0.2
    mcon(x_iso, y_iso, pad=False)
    via(x_iso, y_iso)
    via2(x_iso, y_iso)
    box("met3", X_VDD - 0.15, y_iso - 0.165, x_iso + 0.165, y_iso + 0.165)

    # sae pfet under the row, on the centre column, with a well tap beside it
    y_bottom_p = y_top - w["ip"]
    y_top = y_bottom_p - 0.27
    sae_p = row(X_VDD - l_e / 2 - END, y_top, w["ie"], [("d", "iso_n"), ("g", "sae", l_e), ("d", "vdd")])
    y_sae_end = y_top - w["ie"] - 0.13
    x_sae_n, = sae_p.centres("iso_n")
    box("li", x_p - 0.085, y_top - 0.1, x_sae_n + 0.085, y_bottom_p + 0.2)
    x_sae_vdd, = sae_p.centres("vdd")
    y_sae_mid = y_top - w["ie"] / 2
    mcon(x_sae_vdd, y_sae_mid, horizontal=False)
    box("met1", x_sae_vdd - 0.07, y_sae_mid, x_sae_vdd + 0.07, y_mid + 0.2)
    x_tap = sa0 - 0.075
    box("tap", 0.25, y_top - 0.41, x_tap, y_top)
    licon((0.25 + x_tap) / 2, y_top - 0.205)
    box("li", (0.25 + x_tap) / 2 - 0.165, y_top - 0.29, x_vdd + 0.085, y_top - 0.12)
    box("li", x_vdd - 0.085, y_top - 0.29, x_vdd + 0.085, y_bottom_p + 0.2)
    y_tap_band = (y_top - 0.535, y_top + 0.125)
    y = y_top - w["ie"]

    # SR latch and output stage pfets
    y_top = y - 0.85
    latch_p = row(x0, y_top, w["sp"], [("d", "qb"), ("g", "sa", l_s), ("d", "sqb"), ("g", "q", l_s),
                                       ("d", "vdd"), ("g", "qb", l_s), ("d", "sq"), ("g", "sb", l_s),
                                       ("d", "q")])
    output_p = row(x_right, y_top - w["sp"] + w["op"], w["op"], [("d", "vdd"), ("g", "qb", l_o), ("d", "dout")])
    box("poly", sa0, y_top, sa1, y_bottom_n)

    # sb reaches the latch by contacts under the control's sb column, the
    # latch's one jogged clear of the sae column's end
    y_sb = y_top + 0.51
    box("poly", sb0, y_sb, sb1, y_bottom_p)
    l0, l1 = gate(latch_p, "sb")
    x_sb_latch = l1 + 0.045
    box("poly", l0, y_top, l1, y_sb + 0.075)
    box("poly", l0, y_sb - 0.075, x_sb_latch + 0.135, y_sb + 0.075)
    for x in (x_sb_gate, x_sb_latch):
        poly_contact(x, y_sb, horizontal=False)
    box("li", x_sb_gate, y_sb - 0.085, x_sb_latch, y_sb + 0.085)

    # SR latch and output stage nfets
    y_bottom_sp = y_top - w["sp"]
    y_top = y_bottom_sp - 1.1
    latch_n = row(x0, y_top, w["sn"], [("d", "vss"), ("g", "sa", l_s), ("d", "qb"), ("g", "q", l_s),
                                       ("d", "vss"), ("g", "qb", l_s), ("d", "q"), ("g", "sb", l_s),
                                       ("d", "vss")])
    output_n = row(x_right, y_top, w["on"], [("d", "vss"), ("g", "qb", l_o), ("d", "dout")])
    for item, a, b in latch_p.spans + output_p.spans:
        if item[0] == "g":
            box("poly", a, y_top, b, y_bottom_sp)

    # q on li, qb on met1, across the gap
    y_qb = y_bottom_sp - 0.32
    y_q = y_top + 0.3
    qb_p, = latch_p.centres("qb")
    qb_n, = latch_n.centres("qb")
    q_p, = latch_p.centres("q")
    q_n, = latch_n.centres("q")
    g_q = sum(gate(latch_n, "q")) / 2
    g_qb = sum(gate(latch_n, "qb")) / 2
    box("li", q_p - 0.085, y_q - 0.085, q_p + 0.085, y_bottom_sp + 0.2)
    box("li", q_n - 0.085, y_top - 0.2, q_n + 0.085, y_q + 0.085)
    box("li", g_q - 0.085, y_q - 0.085, q_p + 0.085, y_q + 0.085)
    poly_contact(g_q, y_q, horizontal=False)
    box("npc", g_q - 0.185, y_q - 0.185, g_qb + 0.185, y_qb + 0.185)
    o0, o1 = gate(output_n, "qb")
    x_out_gate = o0 - 0.135
    box("poly", x_out_gate - 0.135, y_qb - 0.075, o1, y_qb + 0.075)
    y_sp_strap = y_bottom_sp + 0.2
    y_sn_mid = y_top - w["sn"] / 2
    mcon(qb_p, y_sp_strap, horizontal=False)
    mcon(qb_n, y_sn_mid, horizontal=False)
    box("met1", qb_p - 0.07, y_qb, qb_p + 0.07, y_sp_strap)
    box("met1", qb_n - 0.07, y_sn_mid, qb_n + 0.07, y_qb)
    box("met1", qb_p - 0.07, y_qb - 0.115, x_out_gate + 0.145, y_qb + 0.115)
    for x in (g_qb, x_out_gate):
        poly_contact(x, y_qb, horizontal=False)
        mcon(x, y_qb)

    # dout drains joined and labelled
    x_dout, = output_n.centres("dout")
    box("li", x_dout - 0.085, y_top - 0.2, x_dout + 0.085, y_bottom_sp + 0.2)
    label("li", "dout", x_dout, (y_top + y_bottom_sp) / 2)

    # supplies: pfet sources to the vdd rail, nfet sources down to the tap row
    y_mid = y_bottom_sp + w["sp"] / 2
    x_vdd, = latch_p.centres("vdd")
    x_vdd_out, = output_p.centres("vdd")
    box("met1", x_vdd - 0.145, y_mid - 0.115, x_vdd_out + 0.145, y_mid + 0.115)
    for x in (x_vdd, x_vdd_out):
        mcon(x, y_mid, pad=False)
    via(X_VDD, y_mid)
    y_bottom = y_top - max(w["sn"], w["on"])
    y_tap = y_bottom - 0.27
    for x in latch_n.centres("vss") + output_n.centres("vss"):
        box("li", x - 0.085, y_tap - 0.2, x + 0.085, y_top - 0.2)
    y_end = tap_row(y_tap)

    # wells and implants
    box("nwell", 0.0, y_bottom_sp - 0.18, WIDTH, y_bottom_n - 0.34)
    box("nsdm", 0.0, y_bottom_n - 0.3, WIDTH, buffer_row.across[0] - 0.3)
    box("psdm", 0.0, y_tap_band[1], WIDTH, y_bottom_n - 0.3)
    box("psdm", x_tap + 0.125, y_tap_band[0], WIDTH, y_tap_band[1])
    box("nsdm", 0.0, y_tap_band[0], x_tap + 0.125, y_tap_band[1])
    box("psdm", 0.0, y_bottom_sp - 0.2, WIDTH, y_tap_band[0])
    box("nsdm", 0.0, y_tap + 0.125, WIDTH, y_bottom_sp - 0.2)
    return y_end, y_sae_end, y_iso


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


# ------------------------------------------------------------------------------
# Sense amplifier
# ------------------------------------------------------------------------------
def sense_amp(y_top, x_din, y_din):
    """Isolation, input quad, latch, buffers and logic, going down."""
    y_low, y_strap, y_iso, x_input = isolation(y_top, x_din, y_din)
    _, _, second, y_tap = input_quad(y_low, y_strap, x_input)
    _, pfet_second, y_nfets, r0, r1, y_bar = latch(second)
    buffer_row, y_well = buffers(pfet_second, r0, r1)
    y_end, y_sae_end, y_iso_end = logic(buffer_row, y_well)

    # sae down the centre on poly from the tail to the isolation control,
    # iso up on met4 over the vdd rail
    box("poly", X_VDD - 0.075, y_sae_end, X_VDD + 0.075, y_bar)
    for y in (y_iso_end, y_iso):
        square("via3", X_VDD, y, 0.2)
        box("met3", X_VDD - 0.19, y - 0.165, X_VDD + 0.19, y + 0.165)
        box("met4", X_VDD - 0.165, y - 0.165, X_VDD + 0.165, y + 0.165)
    box("met4", X_VDD - 0.15, y_iso_end, X_VDD + 0.15, y_iso)

    # implants of the input and nfet quads, cut for the substrate taps
    y_implant = y_low - 0.3
    box("nsdm", 0.0, y_tap + 0.33, WIDTH, y_implant)
    box("nsdm", 0.645, y_tap - 0.33, mirror(0.645), y_tap + 0.33)
    box("nsdm", 0.0, y_nfets - 0.2, WIDTH, y_tap - 0.33)

    # well of the pfet quad and the pfet buffers
    y_buffer_p = y_well + 0.21
    box("nwell", 0.0, y_buffer_p - 0.18, WIDTH, y_nfets - 0.34)
    box("psdm", 0.0, pfet_second.across[0] - 0.3, WIDTH, y_nfets - 0.2)
    return y_end


# ------------------------------------------------------------------------------
# Slice
# ------------------------------------------------------------------------------
def column():
    array_top = array(0.0)
    y_top = precharge(array_top)
    y_driver, x_din, y_din, y_din_b = write_driver(0.0)
    box("nsdm", 0.0, y_driver - 0.8 - 0.42 - 0.125, WIDTH, 0.0)
    y_bottom = sense_amp(y_driver - 0.8, x_din, y_din)

    # supply rails and the met2 tracks of bl, blb and din_b
    rails(y_bottom, y_top)
    for (net, x), ys in REACH.items():
        box("met2", x - 0.07, min(ys), x + 0.07, max(ys))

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
