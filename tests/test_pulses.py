# ==============================================================================
# test_pulses.py    sense enable pulse count on known waveforms
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import pulses

VDD = 1.8
ROOT = Path(__file__).resolve().parents[1]


def square(time, edges):
    """High between each pair of (rise, fall) times."""
    level = np.zeros_like(time)
    for rise, fall in edges:
        level[(time >= rise) & (time < fall)] = VDD
    return level


TIME = np.linspace(0, 100e-9, 10001)
WINDOWS = [(10e-9, 40e-9), (60e-9, 90e-9)]


def test_one_pulse_per_window_is_clean():
    sense = square(TIME, [(12e-9, 45e-9), (62e-9, 95e-9)])
    assert pulses.refires(TIME, square(TIME, WINDOWS), sense, VDD) == (0, 2)


@pytest.mark.parametrize("extra_edges", [[(12e-9, 20e-9), (25e-9, 45e-9), (62e-9, 95e-9)],
                                         [(12e-9, 45e-9), (62e-9, 70e-9), (75e-9, 95e-9)]])
def test_a_refire_in_either_window_counts(extra_edges):
    assert pulses.refires(TIME, square(TIME, WINDOWS), square(TIME, extra_edges), VDD) == (1, 2)


@pytest.mark.parametrize("depth, extra", [(0.6, 1), (0.9, 0)])
def test_a_partial_dip_counts_only_below_the_fire_level(depth, extra):
    sense = square(TIME, [(12e-9, 45e-9), (62e-9, 95e-9)])
    sense[(TIME >= 20e-9) & (TIME < 22e-9)] = depth * VDD
    assert pulses.refires(TIME, square(TIME, WINDOWS), sense, VDD) == (extra, 2)


def test_window_without_sense_enable_fails():
    with pytest.raises(pulses.MeasureError, match="no sense enable"):
        pulses.refires(TIME, square(TIME, WINDOWS), square(TIME, [(12e-9, 45e-9)]), VDD)


def test_inverted_sense_enable_fails():
    # An active-low sae rises only at the end of each window, outside it.
    sense = VDD - square(TIME, [(12e-9, 45e-9), (62e-9, 95e-9)])
    with pytest.raises(pulses.MeasureError):
        pulses.refires(TIME, square(TIME, WINDOWS), sense, VDD)


def command(path):
    return subprocess.run([sys.executable, "-m", "measure.pulses", str(path), str(VDD)], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_prints_the_count(tmp_path):
    path = tmp_path / "hold.data"
    sense = square(TIME, [(12e-9, 20e-9), (25e-9, 45e-9), (62e-9, 95e-9)])
    np.savetxt(path, np.column_stack([TIME, square(TIME, WINDOWS), sense]), header="time v(wl_en) v(sae)", comments=" ")
    done = command(path)
    assert done.returncode == 0
    assert "sae_refires = 1" in done.stdout


@pytest.mark.parametrize("text", [None, " time v(wl_en)\n0 0\n", " time v(wl_en) v(sae)\n0 a b\n"])
def test_missing_or_garbled_file_fails(tmp_path, text):
    path = tmp_path / "hold.data"
    if text is not None:
        path.write_text(text)
    done = command(path)
    assert done.returncode != 0 and "=" not in done.stdout
