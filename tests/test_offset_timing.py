# ==============================================================================
# test_offset_timing.py    precharge, sense enable and split of the offset bench
# ==============================================================================

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.read import crossings

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "benches" / "offset_fixture.spice"
SOURCES = ("Vpre", "Vsae", "Vvdiff", "Vwin0", "Vwin1", "Bstep")
VDD = 1.8
VDIFF = 0.004


def stimulus(tmp_path, prev):
    """The fixture's parameters and sources alone, read at the sources."""
    lines, keep = [], False
    for line in FIXTURE.read_text().splitlines():
        words = line.split()
        if words and words[0] != "+":
            keep = words[0] == ".param" or words[0] in SOURCES
        if keep and words:
            lines.append(line)
    text = "\n".join(["offset stimulus", f".param vdd = {VDD}", *lines,
                      "Rpre prein 0 1meg", "Rsae saein 0 1meg", "Rstep inject 0 1meg",
                      ".tran 5p {finish} 0 5p",
                      ".control", f"alterparam prev = {prev}", "reset", f"alter vvdiff dc = {VDIFF}", "run",
                      "set wr_vecnames", "set wr_singlescale",
                      "wrdata stimulus.data v(prein) v(saein) v(inject)", ".endc", ".end"]) + "\n"
    (tmp_path / "stimulus.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "stimulus.sp"], cwd=tmp_path, capture_output=True, text=True)
    if done.returncode:
        pytest.fail(f"ngspice failed on the offset stimulus: {done.stdout[-400:]}")
    data = np.loadtxt(tmp_path / "stimulus.data", skiprows=1)
    return data[:, 0], data[:, 1], data[:, 2], data[:, 3]


def parameter(name):
    found = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", FIXTURE.read_text(), re.MULTILINE)
    assert len(found) == 1, name
    value = found[0]
    return float(value[:-1]) * 1e-9 if value.endswith("n") else float(value)


def test_cycle_is_the_macros_at_ss_cold():
    assert parameter("period") == pytest.approx(6e-9)
    assert parameter("pre_on") == pytest.approx(0.44e-9)
    assert parameter("pre_off") == pytest.approx(2.66e-9)
    assert parameter("sae_on") == pytest.approx(4.65e-9)


@pytest.mark.parametrize("prev", [0, 1])
def test_two_decisions_on_floating_bitlines(tmp_path, prev):
    time, pre, sae, step = stimulus(tmp_path, prev)
    period, pre_on, pre_off = parameter("period"), parameter("pre_on"), parameter("pre_off")
    sae_on, settle, first, read = parameter("sae_on"), parameter("settle"), parameter("first"), parameter("read")
    gain, vread = parameter("gain"), parameter("vread")
    falls = first - pre_off + period * np.arange(3)

    # precharge ends pre_off after each fall of sae and starts again pre_on after it
    half = VDD / 2
    assert crossings(time, pre, half, 1) == pytest.approx(falls[:2] + pre_off + 50e-12, abs=2e-12)
    assert crossings(time, pre, half, -1) == pytest.approx(falls[1:] + pre_on + 50e-12, abs=2e-12)

    # sae rises sae_on after each fall and stays high to the end of the cycle
    assert crossings(time, sae, half, 1) == pytest.approx(falls[:2] + sae_on + 50e-12, abs=2e-12)
    assert crossings(time, sae, half, -1) == pytest.approx(falls[1:] + 50e-12, abs=2e-12)

    # decision 0 takes a read's split toward prev, cleared while precharge is on
    released = falls[:2] + pre_off + settle
    first = (time > released[0] + 0.1e-9) & (time < falls[1] + pre_on)
    assert np.allclose(step[first], gain * (2 * prev - 1) * vread, atol=1e-6)
    cleared = (time > falls[1] + pre_on + 0.6e-9) & (time < falls[1] + pre_off)
    assert np.allclose(step[cleared], 0, atol=1e-6)
    assert np.all(step[time < released[0]] == 0)

    # decision 1 takes the test split from its release to the end
    second = time > released[1] + 0.1e-9
    assert np.allclose(step[second], gain * VDIFF, atol=1e-6)
    assert released[1] > falls[1] + pre_off + 0.1e-9
    assert time[-1] == pytest.approx(falls[2] + read, abs=10e-12)
