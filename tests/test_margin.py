# ==============================================================================
# test_margin.py    write trip point measurement on known waveforms
# ==============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

from measure import margin

VDD = 1.62
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------
def ramp(time, start, stop, rest=20e-9):
    """Bitline held at VDD, falling to 0 from start to stop, back after rest."""
    falling = np.interp(time, [start, stop], [VDD, 0])
    rising = np.interp(time, [stop + rest, stop + 2 * rest], [0, VDD])
    return np.where(time < stop + rest, falling, rising)


def write_waves(folder, trip_bl, trip_blb, flips=2):
    """Ideal cell that writes q low when bl reaches trip_bl, high at trip_blb."""
    time = np.linspace(0, 480e-9, 4801)
    bl = ramp(time, 10e-9, 210e-9)
    blb = ramp(time, 250e-9, 450e-9)
    first = time[np.argmax(bl <= trip_bl)]
    second = time[np.argmax((blb <= trip_blb) & (time > 240e-9))]
    q = np.full_like(time, VDD)
    if flips >= 1:
        q[time > first] = 0
    if flips >= 2:
        q[time > second] = VDD
    qb = VDD - q
    with open(folder / margin.WAVES, "w") as handle:
        handle.write(" " + " ".join(margin.COLUMNS) + "\n")
        for row in zip(time, bl, blb, q, qb):
            handle.write(" " + " ".join(f"{value:.7e}" for value in row) + "\n")


def run_measure(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "measure.margin"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("trip_bl, trip_blb", [(0.45, 0.60), (0.60, 0.45)])
def test_trip_points(tmp_path, trip_bl, trip_blb):
    write_waves(tmp_path, trip_bl, trip_blb)
    _, bl, blb, q, qb = margin.read_waves(tmp_path / margin.WAVES)
    assert margin.trip_points(bl, blb, q, qb) == pytest.approx((trip_bl, trip_blb), abs=0.005)


@pytest.mark.parametrize("trip_bl, trip_blb", [(0.45, 0.60), (0.60, 0.45)])
def test_lower_trip_is_printed(tmp_path, trip_bl, trip_blb):
    write_waves(tmp_path, trip_bl, trip_blb)
    result = run_measure(tmp_path)
    assert result.returncode == 0
    name, value = result.stdout.split("=")
    assert name.strip() == "write_margin_mv"
    assert float(value) == pytest.approx(450, abs=5)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("flips", [0, 1])
def test_missing_write_fails(tmp_path, flips):
    write_waves(tmp_path, 0.45, 0.60, flips=flips)
    result = run_measure(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_file_fails(tmp_path):
    result = run_measure(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_garbled_file_fails(tmp_path):
    write_waves(tmp_path, 0.45, 0.60)
    text = (tmp_path / margin.WAVES).read_text()
    (tmp_path / margin.WAVES).write_text(text[:len(text) // 3] + "\n1.0e-9 garbled\n")
    result = run_measure(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
