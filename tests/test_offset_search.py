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


def run_search(tmp_path, off0, off1=None, edit=None, params=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found")
    off1 = off0 if off1 is None else off1
    deck = COMPARATOR.read_text()
    deck = deck.replace(".include offset_search.spice", f".include {SEARCH}")
    deck = re.sub(r"^\.param off0 .*$", f".param off0  = {off0}", deck, flags=re.M)
    deck = re.sub(r"^\.param off1 .*$", f".param off1  = {off1}", deck, flags=re.M)
    for name, value in (params or {}).items():
        deck, count = re.subn(rf"^\.param {name} .*$", f".param {name} = {value}", deck, flags=re.M)
        assert count == 1, name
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
# The comparator's split is twice the search's level plus 1 mV, so a search
# that reported its level would be off by a factor of about 2.
@pytest.mark.parametrize("offset", [3.0, -3.0])
def test_known_offset(tmp_path, offset):
    code, figures = run_search(tmp_path, f"{offset}m")
    assert code == 0
    for name in ("offset_mv", "offset_prev0_mv", "offset_prev1_mv"):
        assert figures[name] == pytest.approx(offset, abs=0.21)


@pytest.mark.parametrize("off0, off1", [(2.0, 5.0), (5.0, 2.0), (-4.0, -0.5)])
def test_offset_by_previous_state(tmp_path, off0, off1):
    code, figures = run_search(tmp_path, f"{off0}m", f"{off1}m")
    assert code == 0
    assert figures["offset_prev0_mv"] == pytest.approx(off0, abs=0.21)
    assert figures["offset_prev1_mv"] == pytest.approx(off1, abs=0.21)
    assert figures["offset_mv"] == pytest.approx((off0 + off1) / 2, abs=0.21)


@pytest.mark.parametrize("off0, off1", [(40.0, 41.0), (-60.0, -40.0), (96.0, 98.0)])
def test_offset_beyond_first_window(tmp_path, off0, off1):
    code, figures = run_search(tmp_path, f"{off0}m", f"{off1}m")
    assert code == 0
    assert figures["offset_prev0_mv"] == pytest.approx(off0, abs=0.21)
    assert figures["offset_prev1_mv"] == pytest.approx(off1, abs=0.21)


@pytest.mark.parametrize("off0", [26.5, -24.5])
def test_offset_at_a_window_end(tmp_path, off0):
    # the level sits at the window's end, so no midpoint decides the end's way
    code, figures = run_search(tmp_path, f"{off0}m")
    assert code == 0
    assert figures["offset_prev0_mv"] == pytest.approx(off0, abs=0.21)


def test_resolution(tmp_path):
    code, figures = run_search(tmp_path, "1.234m", "-0.987m")
    assert code == 0
    assert figures["offset_prev0_mv"] == pytest.approx(1.234, abs=0.21)
    assert figures["offset_prev1_mv"] == pytest.approx(-0.987, abs=0.21)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("offset", ["121m", "-121m"])
def test_offset_beyond_range_fails(tmp_path, offset):
    code, figures = run_search(tmp_path, offset)
    assert code != 0
    assert not figures


def test_split_that_jumps_at_the_threshold_fails(tmp_path):
    # the split jumps by 10 mV where the comparator flips
    code, figures = run_search(tmp_path, "3m", params={"jump": "10m", "at": "-1m"})
    assert code != 0
    assert not figures


# Each edit breaks the deck: the step after the last rise of sae leaves no
# split there, a flat sae has no rise, and the comparator is inverted, its
# output renamed or held between the rails.
BROKEN = {
    "step_after_sae": ("Vstep  step   0 pwl(0 0 0.3n 0 0.4n 1)", "Vstep  step   0 pwl(0 0 1.2n 0 1.3n 1)"),
    "no_sae": ("Vsae sae 0 pwl(0 0 0.1n 0 0.15n {vdd} 0.25n {vdd} 0.3n 0 1.0n 0 1.05n {vdd})", "Vsae sae 0 0"),
    "inverted": ("u(v(bl) - v(blb)", "u(v(blb) - v(bl)"),
    "no_output": ("Bcmp dout 0", "Bcmp out 0"),
    "between_rails": ("v = {vdd} * u(", "v = {vdd / 2} + 0 * u("),
}


@pytest.mark.parametrize("name", BROKEN)
def test_broken_deck_fails(tmp_path, name):
    old, new = BROKEN[name]

    def edit(deck):
        assert old in deck
        return deck.replace(old, new)
    code, figures = run_search(tmp_path, "3m", edit=edit)
    assert code != 0
    assert not figures
