# ==============================================================================
# test_capacitance.py    wiring capacitance on each net of a netlist
# ==============================================================================

import pytest

from measure import capacitance
from measure.netlist import NetlistError, value

NETLIST = """\
* small extracted cell
.subckt column sae bl vdd vss
X0 xsense_tail sae vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X1 xsense_oa sae vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
Cw0 sae vdd 9.8e-15
Cw1 sae vss 1.8e-15
Cw2 xsense_tail vss 3f
Cw3 xsense_oa
+ xsense_tail 0.5f
.ends column
.subckt other sae vss
C0 sae vss 1e-12
.ends other
"""


# ------------------------------------------------------------------------------
# Known sums
# ------------------------------------------------------------------------------
def test_sums_every_capacitor_on_a_net():
    found = capacitance.per_net(NETLIST, "column")
    assert found["sae"] == pytest.approx(11.6e-15)
    assert found["xsense_tail"] == pytest.approx(3.5e-15)
    assert found["xsense_oa"] == pytest.approx(0.5e-15)
    assert found["vdd"] == pytest.approx(9.8e-15)
    assert found["bl"] == 0.0


def test_reads_only_the_named_cell():
    assert capacitance.per_net(NETLIST, "other")["sae"] == pytest.approx(1e-12)


def test_lookup_prefers_the_sense_instance():
    found = capacitance.per_net(NETLIST, "column")
    assert capacitance.lookup(found, "tail", capacitance.SENSE) == pytest.approx(3.5e-15)
    assert capacitance.lookup(found, "sae", capacitance.SENSE) == pytest.approx(11.6e-15)


def test_values_with_suffixes():
    assert value("3.4f") == pytest.approx(3.4e-15)
    assert value("2meg") == pytest.approx(2e6)
    assert value("1.5e-16") == pytest.approx(1.5e-16)


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------
def test_unknown_net_fails():
    with pytest.raises(NetlistError):
        capacitance.lookup(capacitance.per_net(NETLIST, "column"), "xq", capacitance.SENSE)


def test_missing_cell_fails():
    with pytest.raises(NetlistError):
        capacitance.per_net(NETLIST, "sense_amp")


@pytest.mark.parametrize("line", ["Cw9 sae vss 1.2x3", "Cw9 sae vss", "Cw9 sae vss -1f"])
def test_garbled_capacitor_fails(line):
    with pytest.raises(NetlistError):
        capacitance.per_net(NETLIST.replace("Cw1 sae vss 1.8e-15", line), "column")


def test_command_line(tmp_path, capsys):
    path = tmp_path / "column.spice"
    path.write_text(NETLIST)
    assert capacitance.main(["capacitance", str(path), "sae", "tail"]) == 0
    printed = capsys.readouterr().out.split()
    assert printed == ["sae", "11.60", "fF", "tail", "3.50", "fF"]
    assert capacitance.main(["capacitance", str(path), "xb"]) == 1
    assert capacitance.main(["capacitance", str(tmp_path / "none.spice")]) == 1
