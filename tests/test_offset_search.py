# ==============================================================================
# test_offset_search.py    offset search around a behavioural comparator
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SEARCH = ROOT / "benches" / "offset_search.spice"
COMPARATOR = ROOT / "tests" / "cases" / "offset_comparator.sp"
FIGURE = re.compile(r"^(offset\w*_mv) = (\S+)$", re.M)


def run_search(tmp_path, off0, off1=None, edit=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found")
    off1 = off0 if off1 is None else off1
    deck = COMPARATOR.read_text()
    deck = deck.replace(".include offset_search.spice", f".include {SEARCH}")
    deck = re.sub(r"^\.param off0 .*$", f".param off0  = {off0}", deck, flags=re.M)
    deck = re.sub(r"^\.param off1 .*$", f".param off1  = {off1}", deck, flags=re.M)
    if edit:
        deck = edit(deck)
    path = tmp_path / "search.sp"
    path.write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    figures = {name: float(value) for name, value in FIGURE.findall(done.stdout)}
    return done.returncode, figures


# ------------------------------------------------------------------------------
# Known offsets
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("offset", [3.0, -3.0])
def test_known_offset(tmp_path, offset):
    code, figures = run_search(tmp_path, f"{offset}m")
    assert code == 0
    for name in ("offset_mv", "offset_prev0_mv", "offset_prev1_mv"):
        assert figures[name] == pytest.approx(offset, abs=0.3)


@pytest.mark.parametrize("off0, off1", [(2.0, 5.0), (5.0, 2.0), (-4.0, -0.5)])
def test_offset_by_previous_state(tmp_path, off0, off1):
    code, figures = run_search(tmp_path, f"{off0}m", f"{off1}m")
    assert code == 0
    assert figures["offset_prev0_mv"] == pytest.approx(off0, abs=0.3)
    assert figures["offset_prev1_mv"] == pytest.approx(off1, abs=0.3)
    assert figures["offset_mv"] == pytest.approx((off0 + off1) / 2, abs=0.3)


@pytest.mark.parametrize("off0, off1", [(20.0, 20.5), (-30.0, -20.0), (48.0, 49.0)])
def test_offset_beyond_first_window(tmp_path, off0, off1):
    code, figures = run_search(tmp_path, f"{off0}m", f"{off1}m")
    assert code == 0
    assert figures["offset_prev0_mv"] == pytest.approx(off0, abs=0.1)
    assert figures["offset_prev1_mv"] == pytest.approx(off1, abs=0.1)


@pytest.mark.parametrize("off0", [12.75, -12.75])
def test_offset_at_a_window_end(tmp_path, off0):
    # no midpoint decides the end's way, so the end itself is simulated
    code, figures = run_search(tmp_path, f"{off0}m")
    assert code == 0
    assert figures["offset_prev0_mv"] == pytest.approx(off0, abs=0.06)


def test_resolution(tmp_path):
    code, figures = run_search(tmp_path, "1.234m", "-0.987m")
    assert code == 0
    assert figures["offset_prev0_mv"] == pytest.approx(1.234, abs=0.06)
    assert figures["offset_prev1_mv"] == pytest.approx(-0.987, abs=0.06)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("offset", ["60m", "-60m"])
def test_offset_beyond_range_fails(tmp_path, offset):
    code, figures = run_search(tmp_path, offset)
    assert code != 0
    assert not figures


def test_inverted_comparator_fails(tmp_path):
    def invert(deck):
        return deck.replace("u(v(bl) - v(blb)", "u(v(blb) - v(bl)")
    code, figures = run_search(tmp_path, "3m", edit=invert)
    assert code != 0
    assert not figures


def test_missing_output_fails(tmp_path):
    def rename(deck):
        return deck.replace("Bcmp dout 0", "Bcmp out 0")
    code, figures = run_search(tmp_path, "3m", edit=rename)
    assert code != 0
    assert not figures


def test_output_between_rails_fails(tmp_path):
    def halve(deck):
        return deck.replace("v = {vdd} * u(", "v = {vdd / 2} + 0 * u(")
    code, figures = run_search(tmp_path, "3m", edit=halve)
    assert code != 0
    assert not figures
