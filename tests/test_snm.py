# ==============================================================================
# test_snm.py    read noise margin measurement on known butterflies
# ==============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest
from scipy.special import expit

from measure import snm

VDD = 1.8
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# ------------------------------------------------------------------------------
# Butterflies
# ------------------------------------------------------------------------------
def step(trip, edge=1e-3):
    """Near-ideal inverter that switches at trip."""
    return lambda node: VDD * expit((trip - node) / edge)


def write_curve(path, forced_node, follower_node, transfer):
    forced = np.linspace(0, VDD, 1801)
    with open(path, "w") as handle:
        handle.write(f" v-sweep {forced_node} {follower_node}\n")
        for value in forced:
            handle.write(f" {value / VDD:.7e} {value:.7e} {transfer(value):.7e}\n")


def write_butterfly(folder, trip_q, trip_qb):
    """The qb inverter switches at q = trip_q, the q inverter at qb = trip_qb."""
    write_curve(folder / snm.CURVE_Q, snm.NODE_Q, snm.NODE_QB, step(trip_q))
    write_curve(folder / snm.CURVE_QB, snm.NODE_QB, snm.NODE_Q, step(trip_qb))


def run_measure(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "measure.snm"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
# Step inverters give lobes of min(trip_q, VDD - trip_qb) with q low and
# min(VDD - trip_q, trip_qb) with q high.
@pytest.mark.parametrize("trip_q, trip_qb, low, high", [
    (0.50, 0.70, 0.50, 0.70),
    (0.70, 0.50, 0.70, 0.50),
    (0.90, 0.90, 0.90, 0.90),
    (1.00, 0.40, 1.00, 0.40),
])
def test_lobes_of_step_inverters(tmp_path, trip_q, trip_qb, low, high):
    write_butterfly(tmp_path, trip_q, trip_qb)
    q_forced, qb_follower = snm.read_curve(tmp_path / snm.CURVE_Q, snm.NODE_Q, snm.NODE_QB)
    qb_forced, q_follower = snm.read_curve(tmp_path / snm.CURVE_QB, snm.NODE_QB, snm.NODE_Q)
    lobes = snm.lobes(q_forced, qb_follower, qb_forced, q_follower)
    assert lobes == pytest.approx((low, high), abs=0.01)


@pytest.mark.parametrize("trip_q, trip_qb", [(0.50, 0.70), (0.70, 0.50)])
def test_smaller_lobe_is_printed(tmp_path, trip_q, trip_qb):
    write_butterfly(tmp_path, trip_q, trip_qb)
    result = run_measure(tmp_path)
    assert result.returncode == 0
    name, value = result.stdout.split("=")
    assert name.strip() == "read_snm_mv"
    assert float(value) == pytest.approx(500, abs=10)


def test_closed_lobe_gives_no_margin(tmp_path):
    write_curve(tmp_path / snm.CURVE_Q, snm.NODE_Q, snm.NODE_QB, step(0.9))
    write_curve(tmp_path / snm.CURVE_QB, snm.NODE_QB, snm.NODE_Q, lambda node: np.full_like(node, 1.7))
    assert snm.read_snm(tmp_path) == pytest.approx(0, abs=0.005)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
def test_missing_curve_fails(tmp_path):
    write_curve(tmp_path / snm.CURVE_Q, snm.NODE_Q, snm.NODE_QB, step(0.9))
    result = run_measure(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_garbled_curve_fails(tmp_path):
    write_butterfly(tmp_path, 0.9, 0.9)
    text = (tmp_path / snm.CURVE_QB).read_text()
    (tmp_path / snm.CURVE_QB).write_text(text[:len(text) // 2] + "\nnan garbled\n")
    result = run_measure(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_swapped_columns_fail(tmp_path):
    write_curve(tmp_path / snm.CURVE_Q, snm.NODE_QB, snm.NODE_Q, step(0.9))
    write_curve(tmp_path / snm.CURVE_QB, snm.NODE_QB, snm.NODE_Q, step(0.9))
    result = run_measure(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
