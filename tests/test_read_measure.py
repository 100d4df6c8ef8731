# ==============================================================================
# test_read_measure.py    read bench measurement on known waveforms
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import read

VDD = 1.8
ROOT = Path(__file__).resolve().parents[1]
STEP = 10e-12
RAMP = 100e-12
PERIOD = 10e-9
FIRST = 5e-9
WORDS = {0: 0x5AA5, 3: 0x5AA5, 15: 0xA55A}

# (write, fast, address, skewed): write 0, write 15, fast reads 0 and 15,
# write 15, robust reads 0 and 15, fast read 0
PROGRAM = [(True, True, 0, False), (True, True, 15, False), (False, True, 0, False), (False, True, 15, False),
           (True, False, 15, False), (False, False, 0, False), (False, False, 15, False), (False, True, 0, False)]


# ------------------------------------------------------------------------------
# Known waveforms
# ------------------------------------------------------------------------------
class Trace:
    """A piecewise-linear signal built from its level changes."""

    def __init__(self, level=0.0):
        self.points = [(0.0, level)]

    def move(self, at_time, level, ramp=RAMP):
        """A linear edge to level, centred on at_time."""
        self.points += [(at_time - ramp / 2, self.points[-1][1]), (at_time + ramp / 2, level)]

    def on(self, grid):
        times, levels = zip(*self.points)
        return np.interp(grid, times, levels)


def run(sense=(1.0e-9, 1.5e-9), output=(1.7e-9, 2.4e-9), slopes=None, swap_column=None, sense_edge=1,
        program=PROGRAM, late=None, held=(), bounce=None):
    """Waveforms of program, where None is an idle cycle.

    slopes maps (cycle, column) to the falling side's slope in V/s, and late
    maps a cycle to its output delay and the length of its supply pulse.
    The outputs keep their last word in the reads of held, and in bounce a
    read's output bit returns to its last level 0.5 ns after it moves.
    """
    slopes, late, bounce = slopes or {}, late or {}, bounce or {}
    grid = np.arange(0, FIRST + PERIOD * len(program) + 2e-9, STEP)
    traces = {name: Trace() for name in ["v(wl_en)", "v(we)", "v(speed)", "v(xharness.skew_ramp)"]}
    traces["v(xmacro.sae)"] = Trace(VDD if sense_edge < 0 else 0)
    for pin in ("a", "d", "q", "xmacro.wl"):
        traces.update({f"v({pin}{bit})": Trace() for bit in range(16)})
    for pin in ("xmacro.bl", "xmacro.blb"):
        traces.update({f"v({pin}{bit})": Trace(VDD) for bit in range(16)})
    current = np.zeros_like(grid)
    for number, command in enumerate(program):
        if command is None:
            continue
        write, fast, address, skewed = command
        start = FIRST + number * PERIOD
        traces["v(wl_en)"].move(start, VDD)
        traces["v(wl_en)"].move(start + 5e-9, 0)
        traces["v(we)"].move(start, VDD * write)
        traces["v(speed)"].move(start, VDD * fast)
        traces["v(xharness.skew_ramp)"].move(start - 2e-9, VDD * skewed)
        data = WORDS[address] if write else ~WORDS[address] & 0xFFFF
        for bit in range(4):
            traces[f"v(a{bit})"].move(start + 0.2e-9, VDD * (address >> bit & 1))
        for bit in range(16):
            traces[f"v(d{bit})"].move(start + 0.2e-9, VDD * (data >> bit & 1))
        current -= 1e-3 * ((grid >= start) & (grid < start + late.get(number, (0, 1e-9))[1]))
        if write:
            continue
        mode = 0 if fast else 1
        word = WORDS[address]
        traces["v(xmacro.sae)"].move(start + sense[mode], VDD if sense_edge > 0 else 0)
        traces["v(xmacro.sae)"].move(start + 5.5e-9, 0 if sense_edge > 0 else VDD)
        traces[f"v(xmacro.wl{address})"].move(start + 0.6e-9, VDD)
        traces[f"v(xmacro.wl{address})"].move(start + 2e-9, 0)
        for bit in range(16):
            slope = slopes.get((number, bit), 0.2e9)
            low = "blb" if word >> bit & 1 else "bl"
            if swap_column == bit:
                low = "bl" if low == "blb" else "blb"
            trace = traces[f"v(xmacro.{low}{bit})"]
            trace.move(start + 2.75e-9, VDD - slope * 4.5e-9, ramp=4.5e-9)
            trace.move(start + 5.5e-9, VDD, ramp=STEP)
            if number in held:
                continue
            moved = start + late.get(number, (output[mode],))[0]
            last = traces[f"v(q{bit})"].points[-1][1]
            traces[f"v(q{bit})"].move(moved, VDD * (word >> bit & 1))
            if bounce.get(number) == bit:
                traces[f"v(q{bit})"].move(moved + 0.5e-9, last)
    wave = {name: trace.on(grid) for name, trace in traces.items()}
    wave["i(vmacro)"] = current
    wave["time"] = grid
    return wave


def write(path, wave):
    names = ["time"] + [name for name in wave if name != "time"]
    np.savetxt(path, np.column_stack([wave[name] for name in names]), header=" ".join(names), comments=" ")


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_known_answers():
    figures, missing = read.measure(run(), VDD)
    assert figures["access_fast_ns"] == pytest.approx(1.5, abs=2e-3)
    assert figures["access_robust_ns"] == pytest.approx(2.2, abs=2e-3)
    assert figures["split_fast_mv"] == pytest.approx(100, abs=0.5)
    assert figures["split_robust_mv"] == pytest.approx(200, abs=0.5)
    assert figures["split_ratio"] == pytest.approx(2, abs=0.01)
    assert figures["energy_fast_pj"] == pytest.approx(1.8, rel=0.01)
    assert figures["wordline_fast_ns"] == pytest.approx(0.4, abs=2e-3)
    assert figures["sae_after_wordline_fast_ns"] == pytest.approx(0.4, abs=2e-3)
    assert figures["split_fast_after_write_mv"] == pytest.approx(100, abs=0.5)
    assert figures["split_robust_after_write_mv"] == pytest.approx(200, abs=0.5)
    assert figures["split_fast_after_robust_mv"] == pytest.approx(100, abs=0.5)
    assert figures["access_fast_after_robust_ns"] == pytest.approx(1.5, abs=2e-3)
    assert figures["reads_fast"] == 3 and figures["reads_robust"] == 2
    assert missing == {}


# Cycle 2 follows a write and cycle 3 does not.
@pytest.mark.parametrize("slopes, after_write", [({(2, 3): 0.1e9, (3, 7): 0.12e9}, 50),
                                                 ({(2, 3): 0.12e9, (3, 7): 0.1e9}, 60)])
def test_least_split_in_either_order(slopes, after_write):
    figures, missing = read.measure(run(slopes=slopes), VDD)
    assert figures["split_fast_mv"] == pytest.approx(50, abs=0.5)
    assert figures["split_fast_after_write_mv"] == pytest.approx(after_write, abs=0.5)


# Cycle 7 follows a robust read of the complement and cycle 3 does not.
@pytest.mark.parametrize("slopes, after_robust", [({(7, 4): 0.1e9, (3, 7): 0.12e9}, 50),
                                                  ({(7, 4): 0.12e9, (3, 7): 0.1e9}, 60)])
def test_least_split_after_a_robust_read_in_either_order(slopes, after_robust):
    figures, missing = read.measure(run(slopes=slopes), VDD)
    assert figures["split_fast_mv"] == pytest.approx(50, abs=0.5)
    assert figures["split_fast_after_robust_mv"] == pytest.approx(after_robust, abs=0.5)


@pytest.mark.parametrize("late, after_robust", [({7: (2.5e-9, 1e-9), 3: (2.2e-9, 1e-9)}, 2.3),
                                                ({7: (2.2e-9, 1e-9), 3: (2.5e-9, 1e-9)}, 2.0)])
def test_slowest_fast_read_after_a_robust_read_in_either_order(late, after_robust):
    figures, missing = read.measure(run(late=late), VDD)
    assert figures["access_fast_ns"] == pytest.approx(2.3, abs=2e-3)
    assert figures["access_fast_after_robust_ns"] == pytest.approx(after_robust, abs=2e-3)


# The last fast read comes after a robust read of the same word, after an
# idle cycle, or from row 3, which keeps a0 and a1 of the robust read of 15.
@pytest.mark.parametrize("program", [
    PROGRAM[:6] + [(False, True, 0, False)],
    PROGRAM[:7] + [None, (False, True, 0, False)],
    PROGRAM[:7] + [(True, True, 3, False), (False, False, 15, False), (False, True, 3, False)],
])
def test_no_timed_fast_read_after_a_robust_read_of_the_complement_fails(program):
    with pytest.raises(read.MeasureError, match="robust read of the complement"):
        read.measure(run(program=program), VDD)


# A timed read that returns a wrong word leaves its access without a value
# and every other figure in place: the fast read after the robust read
# (cycle 7), and cycle 7 with one output that moves and falls back.
@pytest.mark.parametrize("held, bounce", [((7,), None), ((), {7: 4})])
def test_wrong_timed_read_has_no_access(held, bounce):
    figures, missing = read.measure(run(held=held, bounce=bounce), VDD)
    assert missing == {name: f"the read at {(FIRST + 7 * PERIOD) * 1e9:.2f} ns does not return its word"
                       for name in ("access_fast_ns", "access_fast_after_robust_ns")}
    assert not set(missing) & set(figures)
    assert figures["access_robust_ns"] == pytest.approx(2.2, abs=2e-3)
    assert figures["split_fast_after_robust_mv"] == pytest.approx(100, abs=0.5)


# A wrong fast read of 15 (cycle 3) also leaves the outputs of the robust
# read of 0 (cycle 5) where they were, so that neither mode is timed.
def test_read_after_a_wrong_read_has_no_access():
    figures, missing = read.measure(run(held=(3,)), VDD)
    assert missing["access_fast_ns"] == f"the read at {(FIRST + 3 * PERIOD) * 1e9:.2f} ns does not return its word"
    assert missing["access_robust_ns"] == (f"the read at {(FIRST + 5 * PERIOD) * 1e9:.2f} ns returns its word "
                                           "without moving every output after the address edge")
    assert figures["access_fast_after_robust_ns"] == pytest.approx(1.5, abs=2e-3)


# A read of the row just written does not follow a write of another row.
def test_read_of_the_row_just_written_fails():
    program = PROGRAM[:4] + [(True, False, 0, False)] + PROGRAM[5:]
    with pytest.raises(read.MeasureError, match="robust read comes right after a write of another row"):
        read.measure(run(program=program), VDD)


def test_least_robust_split_after_a_write_is_taken():
    figures, missing = read.measure(run(slopes={(5, 9): 0.15e9}), VDD)
    assert figures["split_robust_mv"] == pytest.approx(150, abs=0.5)
    assert figures["split_robust_after_write_mv"] == pytest.approx(150, abs=0.5)


def test_read_after_an_idle_cycle_does_not_follow_the_write():
    program = PROGRAM[:5] + [None] + PROGRAM[5:]
    with pytest.raises(read.MeasureError, match="robust read comes right after a write"):
        read.measure(run(program=program), VDD)


# A skewed fast read of 0 after a write of 15: in the split, not in access or energy.
def test_skewed_read_counts_in_the_split_only():
    program = PROGRAM + [(True, True, 15, True), (False, True, 0, True)]
    figures, missing = read.measure(run(program=program, slopes={(9, 2): 0.08e9}, late={9: (3.5e-9, 3e-9)}), VDD)
    assert figures["split_fast_mv"] == pytest.approx(40, abs=0.5)
    assert figures["split_fast_after_write_mv"] == pytest.approx(40, abs=0.5)
    assert figures["access_fast_ns"] == pytest.approx(1.5, abs=2e-3)
    assert figures["energy_fast_pj"] == pytest.approx(1.8, rel=0.01)
    assert figures["reads_fast"] == 4


def test_split_against_the_data_is_negative():
    assert read.measure(run(swap_column=5), VDD)[0]["split_fast_mv"] == pytest.approx(-100, abs=0.5)


def test_slowest_read_is_taken():
    figures, missing = read.measure(run(output=(1.7e-9, 3.4e-9)), VDD)
    assert figures["access_robust_ns"] == pytest.approx(3.2, abs=2e-3)
    assert figures["access_fast_ns"] == pytest.approx(1.5, abs=2e-3)


def test_falling_sense_enable_fails():
    with pytest.raises(read.MeasureError, match="sense enable"):
        read.measure(run(sense_edge=-1), VDD)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def command(path):
    return subprocess.run([sys.executable, "-m", "measure.read", str(path), str(VDD)], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    write(tmp_path / "read.data", run())
    done = command(tmp_path / "read.data")
    assert done.returncode == 0
    assert "access_fast_ns = 1.5" in done.stdout


def test_command_names_access_without_value(tmp_path):
    write(tmp_path / "read.data", run(held=(7,)))
    done = command(tmp_path / "read.data")
    assert done.returncode == 0
    assert "access_fast_ns =" not in done.stdout and "access_fast_ns has no value" in done.stdout
    assert "split_fast_mv = 100" in done.stdout


def test_missing_file_fails(tmp_path):
    done = command(tmp_path / "absent.data")
    assert done.returncode != 0 and "=" not in done.stdout


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "read.data"
    path.write_text(" time v(wl_en)\n0 zero\n1e-9 oops\n")
    done = command(path)
    assert done.returncode != 0 and "=" not in done.stdout


def test_missing_vector_fails(tmp_path):
    wave = run()
    del wave["v(xmacro.sae)"]
    write(tmp_path / "read.data", wave)
    done = command(tmp_path / "read.data")
    assert done.returncode != 0 and "=" not in done.stdout
