# ==============================================================================
# test_energy.py    read energy by block: deck and measurement
# ==============================================================================

import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import energy, read
from measure.wrdata import MeasureError
from test_read_measure import FIRST, PERIOD, PROGRAM, VDD, run

ROOT = Path(__file__).resolve().parents[1]
READ_DECK = (ROOT / "benches" / "read.sp").read_text()


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def make_deck(text=READ_DECK):
    return energy.deck(text, "/run/header.spice", "/run/cells.spice", "/run/column_supplies.spice", ROOT)


def lines_of(text):
    return [line for line in text.splitlines() if line.strip() and not line.startswith("*")]


def test_deck_keeps_the_read_program_and_clock():
    built = lines_of(make_deck())
    for line in lines_of(READ_DECK):
        words = line.split()
        if words[0].lower() in (".param", ".tran") or words[0] in ("Vclock", "Rclock", "Vbench"):
            assert line in built


def test_deck_feeds_every_block_from_its_own_supply():
    built = make_deck()
    assert "vmacro" not in built.lower()
    for block in energy.BLOCKS:
        assert f"V{block} vdd_{block} 0 {{vdd}}" in built
        assert f"i(v{block})" in built
    macro = next(line for line in built.splitlines() if line.startswith("Xmacro"))
    assert macro.split()[-9:] == [f"vdd_{block}" for block in energy.BLOCKS] + ["0", "sram16x16_supplies"]
    assert ".subckt sram16x16_supplies" in built and ".subckt column_supplies" not in built
    assert built.count(".control") == 1 and f"wrdata {energy.DATA}" in built


def test_deck_includes_the_run_netlists_first():
    built = make_deck().splitlines()
    assert built[1:4] == [".include /run/header.spice", ".include /run/cells.spice",
                          ".include /run/column_supplies.spice"]
    assert not [line for line in built if "$ROOT" in line]


@pytest.mark.parametrize("old, new", [
    ("Vmacro vmacro 0 {vdd}", "Vmain vmain 0 {vdd}"),
    ("+ vmacro 0 sram16x16", "+ vmacro 0 sram16x16_b"),
    (".include $ROOT/cells/sram16x16.spice", ".include $ROOT/cells/wires.spice"),
    (".endc", "*"),
    (".control", "*"),
])
def test_deck_that_no_longer_fits_fails(old, new):
    assert old in READ_DECK
    with pytest.raises(energy.EnergyError):
        make_deck(READ_DECK.replace(old, new))


# ------------------------------------------------------------------------------
# Energy of known currents
# ------------------------------------------------------------------------------
def pulses(wave, cycles, amps, delay=0.5e-9, length=1e-9):
    grid, current = wave["time"], np.zeros_like(wave["time"])
    for number in cycles:
        start = FIRST + number * PERIOD + delay
        current -= amps * ((grid >= start) & (grid < start + length))
    return current


def block_wave(program):
    """control draws what the macro draws, sense only in counted reads, array only elsewhere."""
    wave = run(program=program)
    counted = [number for number, command in enumerate(program)
               if command and command[1] and not command[0] and not command[3]]
    others = [number for number, command in enumerate(program) if command and number not in counted]
    for block in energy.BLOCKS:
        wave[f"i(v{block})"] = np.zeros_like(wave["time"])
    wave["i(vcontrol)"] = wave["i(vmacro)"]
    wave["i(vsense)"] = pulses(wave, counted, 2e-3)
    wave["i(varray)"] = pulses(wave, others, 5e-3)
    return wave


SKEWED = PROGRAM + [(True, True, 15, True), (False, True, 0, True)]


def test_known_energy_of_each_block():
    by_block, reads = energy.measure(block_wave(SKEWED), VDD)
    assert reads == 3
    assert by_block["control"] == pytest.approx(1.8e-12, rel=0.01)
    assert by_block["sense"] == pytest.approx(3.6e-12, rel=0.01)
    assert by_block["array"] == pytest.approx(0, abs=1e-15)
    printed = energy.figures(by_block, reads)
    assert printed["energy_total_pj"] == pytest.approx(5.4, rel=0.01)


def test_same_reads_as_the_read_bench():
    wave = block_wave(SKEWED)
    by_block, _ = energy.measure(wave, VDD)
    assert 1e12 * by_block["control"] == pytest.approx(read.measure(wave, VDD)[0]["energy_fast_pj"], rel=1e-9)


def test_run_ending_inside_a_read_fails():
    wave = block_wave(PROGRAM[:4])
    keep = wave["time"] < FIRST + 3 * PERIOD + 6e-9
    with pytest.raises(MeasureError, match="ends inside"):
        energy.measure({name: values[keep] for name, values in wave.items()}, VDD)


def test_no_fast_read_fails():
    program = [command for command in PROGRAM if not command[1] or command[0]]
    with pytest.raises(MeasureError, match="no fast read"):
        energy.measure(block_wave(program), VDD)


def test_missing_supply_current_fails(tmp_path):
    wave = block_wave(PROGRAM)
    del wave["i(vwrite)"]
    names = ["time"] + [name for name in wave if name != "time"]
    path = tmp_path / energy.DATA
    np.savetxt(path, np.column_stack([wave[name] for name in names]), header=" ".join(names), comments=" ")
    with pytest.raises(MeasureError, match="i\\(vwrite\\)"):
        energy.load(path)


# ------------------------------------------------------------------------------
# Wiring figures and the simulator
# ------------------------------------------------------------------------------
def test_wiring_of_the_clocked_nets():
    nets = " ".join(f"xsense_{name}" for name in energy.capacitance.CLOCKED[1:])
    lines = [f".subckt column sae {nets} vdd vss", "C0 sae vdd 20f", "C1 sae vss 1.6f"]
    lines += [f"C{number + 2} xsense_{name} vss {number + 1}f"
              for number, name in enumerate(energy.capacitance.CLOCKED[1:])]
    printed = energy.wiring("\n".join(lines + [".ends column"]))
    assert printed["wiring_sae_ff"] == pytest.approx(21.6)
    assert printed["wiring_tail_ff"] == pytest.approx(1)
    assert printed["wiring_sb_ff"] == pytest.approx(11)


def test_failed_simulation_fails(tmp_path):
    if subprocess.run(["ngspice", "-v"], capture_output=True).returncode:
        pytest.fail("ngspice does not run")
    with pytest.raises(energy.EnergyError):
        energy.simulate(tmp_path, "broken deck\nX1 a b no_such_cell\n.tran 1n 10n\n.end\n")
