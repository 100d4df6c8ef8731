# ==============================================================================
# test_power_up.py    peak of the control lines on known ramps
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import power_up

VDD = 1.62
ROOT = Path(__file__).resolve().parents[1]
TIME = np.linspace(0, 1.2e-6, 12001)
RAMP = 1e-6
EDGE = 1.1e-6


def bump(centre, height):
    return height * np.exp(-((TIME - centre) / 50e-9) ** 2)


def ramp_run(bumps=(), supply_start=0.0, clock_edge=EDGE):
    """Supply ramp, a clock that rises at clock_edge, lines low except bumps."""
    wave = {"time": TIME}
    wave["v(vmacro)"] = supply_start + (VDD - supply_start) * np.clip(TIME / RAMP, 0, 1)
    wave["v(clock)"] = np.where(TIME >= clock_edge, VDD, 0.0)
    wave["v(xharness.clk_buffered)"] = np.where(TIME >= clock_edge + 0.1e-9, VDD, 0.0)
    for name in power_up.WATCHED:
        wave[name] = np.zeros_like(TIME)
    for name, centre, height in bumps:
        wave[name] = wave[name] + bump(centre, height)
    return wave


# Known answers
def test_highest_bump_in_percent_of_vdd():
    wave = ramp_run([("v(xmacro.wl3)", 0.4e-6, 0.162), ("v(xmacro.sae)", 0.6e-6, 0.081)])
    percent, name = power_up.peak(wave, VDD)
    assert percent == pytest.approx(10.0, abs=0.01)
    assert name == "v(xmacro.wl3)"


@pytest.mark.parametrize("first, second, expected", [
    ("v(xmacro.rwl)", "v(xmacro.wr_en)", "v(xmacro.wr_en)"),
    ("v(xmacro.wr_en)", "v(xmacro.rwl)", "v(xmacro.rwl)"),
])
def test_worst_line_is_found_in_either_order(first, second, expected):
    wave = ramp_run([(first, 0.3e-6, 0.05), (second, 0.7e-6, 0.2)])
    assert power_up.peak(wave, VDD) == (pytest.approx(100 * 0.2 / VDD), expected)


# A wordline opened by the first access must not count.
def test_access_after_the_first_edge_is_left_out():
    wave = ramp_run([("v(xmacro.wl15)", 0.5e-6, 0.1)])
    wave["v(xmacro.wl15)"][TIME > EDGE + 2e-9] = VDD
    percent, name = power_up.peak(wave, VDD)
    assert percent == pytest.approx(100 * 0.1 / VDD, abs=0.01)


# Runs that cannot give the figure
def test_run_ending_before_the_clock_fails():
    with pytest.raises(power_up.MeasureError, match="clock never rises"):
        power_up.peak(ramp_run(clock_edge=2e-6), VDD)


def test_supply_already_up_fails():
    with pytest.raises(power_up.MeasureError, match="starts at"):
        power_up.peak(ramp_run(supply_start=VDD), VDD)


def test_driver_clock_floating_up_fails():
    wave = ramp_run()
    wave["v(xharness.clk_buffered)"] += bump(0.5e-6, 0.4 * VDD)
    with pytest.raises(power_up.MeasureError, match="reset may have ended early"):
        power_up.peak(wave, VDD)


def test_clock_before_the_ramp_ends_fails():
    with pytest.raises(power_up.MeasureError, match="not reached"):
        power_up.peak(ramp_run(clock_edge=0.5e-6), VDD)


# Command line
def write(path, wave, names=None):
    names = names or ["time", *[name for name in wave if name != "time"]]
    np.savetxt(path, np.column_stack([wave[name] for name in names]), header=" ".join(names), comments=" ")


def command(path):
    return subprocess.run([sys.executable, "-m", "measure.power_up", str(path), str(VDD)], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_prints_the_peak(tmp_path):
    path = tmp_path / "power_up.data"
    write(path, ramp_run([("v(xmacro.rwl_b)", 0.5e-6, 0.081)]))
    done = command(path)
    assert done.returncode == 0
    assert "peak_pct = 5" in done.stdout.splitlines()


@pytest.mark.parametrize("text", [None, " time v(clock)\n0 0\n", " time v(clock) v(vmacro)\n0 a b\n"])
def test_missing_or_garbled_file_fails(tmp_path, text):
    path = tmp_path / "power_up.data"
    if text is not None:
        path.write_text(text)
    done = command(path)
    assert done.returncode != 0 and "=" not in done.stdout


def test_missing_line_fails(tmp_path):
    path = tmp_path / "power_up.data"
    wave = ramp_run()
    write(path, wave, [name for name in wave if name != "v(xmacro.rwl_b)"])
    done = command(path)
    assert done.returncode != 0 and "no vector v(xmacro.rwl_b)" in done.stderr
