# ==============================================================================
# supplies.py    extracted column with a supply for each block
# ==============================================================================

import re
from pathlib import Path

from measure.netlist import NetlistError, capacitor, subcircuit

ROOT = Path(__file__).resolve().parents[1]
COLUMN_SCHEMATIC = ROOT / "cells" / "column.spice"

CELL = "column"
SPLIT_CELL = "column_supplies"
SUPPLY = "vdd"
GROUND = "vss"
COLUMN_SUPPLIES = ["vdd_array", "vdd_precharge", "vdd_write", "vdd_sense", "vdd_control", "vdd_decoder"]

# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------
# subcircuit of the column schematic to block
BLOCKS = {
    "bitcell":      "array",
    "precharge":    "precharge",
    "write_driver": "write",
    "sense_amp":    "sense",
}

# Ports of the column and the block that drives each. din has no driver in
# the macro, so its wiring goes with the write driver that it enters.
PORT_DRIVERS = {
    "bl":    "precharge",
    "blb":   "precharge",
    "dout":  "sense",
    "din":   "write",
    "sae":   "control",
    "pre_b": "control",
    "wr_en": "control",
}
WORDLINE = re.compile(r"wl\d+$")
TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_", re.IGNORECASE)

# devices with no inner net, by the port on their gate
GATE_BLOCKS = {"pre_b": "precharge"}

# A device with every terminal on the rails, or a capacitor between them,
# holds a fixed charge from the DC supplies, so its block changes no figure.
RAILS_BLOCK = "array"


def supply(block):
    return f"vdd_{block}"


# ------------------------------------------------------------------------------
# Nets and devices
# ------------------------------------------------------------------------------
def instance_prefixes(schematic_text):
    """Net prefix of each instance of the column schematic, such as xsense_, and its block."""
    _, body = subcircuit(schematic_text, CELL)
    prefixes = {}
    for line in body:
        words = line.split()
        if words[0][0].lower() != "x":
            raise NetlistError(f"column schematic: not an instance: {line}")
        kind = words[-1].lower()
        if kind not in BLOCKS:
            raise NetlistError(f"column schematic: no block for {kind} ({words[0]})")
        prefixes[words[0].lower() + "_"] = BLOCKS[kind]
    return prefixes


def inner_block(net, prefixes):
    """The block of a net inside one instance of the column, or None."""
    for prefix, block in prefixes.items():
        if net.lower().startswith(prefix):
            return block
    return None


def driver(net, prefixes):
    """The block that drives a net, or None."""
    block = inner_block(net, prefixes)
    if block:
        return block
    if net in PORT_DRIVERS:
        return PORT_DRIVERS[net]
    if WORDLINE.match(net):
        return "decoder"
    return None


def device_block(words, prefixes):
    """Block of a device line X d g s b model ..., from its nets."""
    drain, gate, source, body = words[1:5]
    blocks = {block for net in (drain, gate, source) if (block := inner_block(net, prefixes))}
    if len(blocks) > 1:
        raise NetlistError(f"{words[0]} joins {' and '.join(sorted(blocks))}")
    if blocks:
        return blocks.pop()
    if gate in GATE_BLOCKS:
        return GATE_BLOCKS[gate]
    if {drain, gate, source, body} <= {SUPPLY, GROUND} and len({drain, gate, source, body}) == 1:
        return RAILS_BLOCK
    raise NetlistError(f"{words[0]} ({' '.join(words[1:5])}) belongs to no block")


def capacitor_block(line, prefixes):
    """Block whose supply takes a capacitor's vdd side, or None for one that has none."""
    first, second, _ = capacitor(line)
    if SUPPLY not in (first, second):
        return None
    other = second if first == SUPPLY else first
    if other in (SUPPLY, GROUND):
        return RAILS_BLOCK
    block = driver(other, prefixes)
    if block is None:
        raise NetlistError(f"no block drives {other}, which {line.split()[0]} couples to vdd")
    return block


def moved(words, start, stop, block):
    return [supply(block) if index in range(start, stop) and word == SUPPLY else word
            for index, word in enumerate(words)]


# ------------------------------------------------------------------------------
# Split column
# ------------------------------------------------------------------------------
def split(netlist_text, schematic_text):
    """The extracted column as column_supplies, with each block on its own supply."""
    prefixes = instance_prefixes(schematic_text)
    ports, body = subcircuit(netlist_text, CELL)
    if ports.count(SUPPLY) != 1 or GROUND not in ports:
        raise NetlistError(f"the extracted column's ports hold no single {SUPPLY} and {GROUND}")
    lines = [f".subckt {SPLIT_CELL} " + " ".join(
        word for port in ports for word in (COLUMN_SUPPLIES if port == SUPPLY else [port]))]
    counts = {}
    for line in body:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "x":
            if len(words) < 6 or not TRANSISTOR.match(words[5]):
                raise NetlistError(f"element that no block takes: {line}")
            block = device_block(words, prefixes)
            words = moved(words, 1, 5, block)
        elif kind == "c":
            block = capacitor_block(line, prefixes)
            if block:
                words = moved(words, 1, 3, block)
        else:
            raise NetlistError(f"element that no block takes: {line}")
        if block and supply(block) not in COLUMN_SUPPLIES:
            raise NetlistError(f"{supply(block)} is no port of {SPLIT_CELL}")
        counts[block] = counts.get(block, 0) + 1
        lines.append(" ".join(words))
    lines.append(f".ends {SPLIT_CELL}")
    if any(SUPPLY in line.split() for line in lines):
        raise NetlistError(f"{SUPPLY} is left in {SPLIT_CELL}")
    return "\n".join(lines) + "\n", counts


def write(netlist_path, out_path, schematic_path=COLUMN_SCHEMATIC):
    """Write column_supplies from a netlist that holds the extracted column, and count each block's elements."""
    text, counts = split(Path(netlist_path).read_text(), Path(schematic_path).read_text())
    Path(out_path).write_text(text)
    return counts
