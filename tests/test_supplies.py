# ==============================================================================
# test_supplies.py    extracted column split by block supply
# ==============================================================================

from pathlib import Path

import pytest

from measure import capacitance, supplies
from measure.netlist import NetlistError, logical_lines, subcircuit

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = (ROOT / "cells" / "column.spice").read_text()
FET = "ad=0.1 as=0.1 pd=1 ps=1 w=0.42 l=0.15"

# one device of each kind, in the extracted column's flat names
DEVICES = {
    "X0": ("x3_q x3_qb vdd vdd sky130_fd_pr__pfet_01v8_hvt", "array"),
    "X1": ("x3_qb wl3 blb vss sky130_fd_pr__nfet_01v8", "array"),
    "X2": ("bl pre_b vdd vdd sky130_fd_pr__pfet_01v8", "precharge"),
    "X3": ("blb pre_b bl vdd sky130_fd_pr__pfet_01v8", "precharge"),
    "X4": ("xwrite_din_b din vdd vdd sky130_fd_pr__pfet_01v8", "write"),
    "X5": ("bl wr_en xwrite_nbl vss sky130_fd_pr__nfet_01v8", "write"),
    "X6": ("xsense_xa sae vdd vdd sky130_fd_pr__pfet_01v8", "sense"),
    "X7": ("dout xsense_qb vdd vdd sky130_fd_pr__pfet_01v8", "sense"),
    "X8": ("blb xsense_iso xsense_inn vdd sky130_fd_pr__pfet_01v8", "sense"),
    "X9": ("vdd vdd vdd vdd sky130_fd_pr__pfet_01v8", supplies.RAILS_BLOCK),
    "X10": ("vss vss vss vss sky130_fd_pr__nfet_01v8", supplies.RAILS_BLOCK),
}

# capacitors to vdd, and the block that drives the other net
CAPACITORS = {
    "Cw0": ("bl vdd 1.7f", "precharge"),
    "Cw1": ("vdd xsense_oa 2f", "sense"),
    "Cw2": ("sae vdd 9.8f", "control"),
    "Cw3": ("vdd wl12 0.09f", "decoder"),
    "Cw4": ("din vdd 0.1f", "write"),
    "Cw5": ("x10_q vdd 0.3f", "array"),
    "Cw6": ("dout vdd 0.4f", "sense"),
    "Cw7": ("vdd vss 19.9f", supplies.RAILS_BLOCK),
    "Cw8": ("bl blb 0.1f", None),
    "Cw9": ("xsense_tail vss 3f", None),
}

PORTS = ("wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b wr_en din sae dout "
         "bl blb vdd vss")


def netlist(extra=""):
    lines = [f".subckt column {PORTS}"]
    lines += [f"{name} {nets} {FET}" for name, (nets, _) in DEVICES.items()]
    lines += [f"{name} {body}" for name, (body, _) in CAPACITORS.items()]
    return "\n".join(lines + ([extra] if extra else []) + [".ends column"]) + "\n"


def elements(text):
    _, body = subcircuit(text, supplies.SPLIT_CELL)
    return {line.split()[0]: line.split() for line in body}


# ------------------------------------------------------------------------------
# Assignment
# ------------------------------------------------------------------------------
def test_every_device_takes_its_block_supply():
    found = elements(supplies.split(netlist(), SCHEMATIC)[0])
    for name, (nets, block) in DEVICES.items():
        expected = [supplies.supply(block) if net == "vdd" else net for net in nets.split()[:4]]
        assert found[name][1:5] == expected, name


def test_capacitors_to_vdd_go_to_the_driving_block():
    found = elements(supplies.split(netlist(), SCHEMATIC)[0])
    for name, (body, block) in CAPACITORS.items():
        nets = body.split()[:2]
        expected = [supplies.supply(block) if net == "vdd" else net for net in nets]
        assert found[name][1:3] == expected, name


def test_ports_follow_the_column_with_the_supplies_in_place_of_vdd():
    ports, _ = subcircuit(supplies.split(netlist(), SCHEMATIC)[0], supplies.SPLIT_CELL)
    column = PORTS.split()
    at = column.index("vdd")
    assert ports == column[:at] + supplies.COLUMN_SUPPLIES + column[at + 1:]


def test_no_vdd_is_left_and_capacitance_is_kept():
    text, counts = supplies.split(netlist(), SCHEMATIC)
    assert not any("vdd" in line.split() for line in logical_lines(text))
    before = capacitance.per_net(netlist(), "column")
    after = capacitance.per_net(text.replace(supplies.SPLIT_CELL, "column"), "column")
    assert sum(after[name] for name in supplies.COLUMN_SUPPLIES) == pytest.approx(before["vdd"])
    for net in ("bl", "sae", "xsense_oa", "wl12", "vss"):
        assert after[net] == pytest.approx(before[net])
    assert counts["sense"] == 5 and counts["precharge"] == 3 and counts[None] == 2


def test_blocks_follow_the_column_schematic():
    prefixes = supplies.instance_prefixes(SCHEMATIC)
    assert prefixes["xsense_"] == "sense" and prefixes["xwrite_"] == "write"
    assert prefixes["xpre_"] == "precharge" and prefixes["x15_"] == "array"
    assert supplies.inner_block("x10_q", prefixes) == "array"
    assert supplies.inner_block("x1_q", {"x10_": "array"}) is None


def test_macro_variant_feeds_the_split_column_in_its_port_order():
    lines = logical_lines((ROOT / "cells" / "sram16x16_supplies.spice").read_text())
    columns = [line.split() for line in lines if line.split()[-1] == supplies.SPLIT_CELL]
    assert len(columns) == 16
    for words in columns:
        assert words[-len(supplies.COLUMN_SUPPLIES) - 2:-2] == supplies.COLUMN_SUPPLIES
        assert words[-2] == "vss"


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("extra", [
    f"X20 nq wl0 vdd vdd sky130_fd_pr__pfet_01v8 {FET}",
    f"X20 x3_q xsense_sa vdd vdd sky130_fd_pr__pfet_01v8 {FET}",
    f"X20 bl wl0 vdd vdd sky130_fd_pr__pfet_01v8 {FET}",
    f"X20 vdd vdd vss vdd sky130_fd_pr__pfet_01v8 {FET}",
    "X20 bl blb vdd some_block",
    "Cw20 vdd stray 1f",
    "R0 bl bl_far 12",
])
def test_element_of_no_block_fails(extra):
    with pytest.raises(NetlistError):
        supplies.split(netlist(extra), SCHEMATIC)


def test_schematic_instance_of_no_block_fails():
    schematic = SCHEMATIC.replace("sense_amp", "sense_amp_b")
    with pytest.raises(NetlistError):
        supplies.split(netlist(), schematic)


def test_missing_column_fails():
    with pytest.raises(NetlistError):
        supplies.split(netlist().replace(".subckt column ", ".subckt slice "), SCHEMATIC)
