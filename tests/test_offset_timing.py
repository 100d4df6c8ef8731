# ==============================================================================
# test_offset_timing.py    sense enable and bitline timing of the offset bench
# ==============================================================================

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.read import crossings

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "offset.sp"
VDD = 1.8
VDIFF = 0.004


def stimulus(tmp_path, prev):
    """The deck's parameters and sources alone, with the sae source read straight."""
    lines = []
    for line in DECK.read_text().splitlines():
        words = line.split()
        source = words and words[0] in (".param", "Vvdiff", "Vcmbl", "Vcmblb", "Vwin", "Bbl", "Bblb", "Vsae")
        if source or (line.startswith("+") and lines and lines[-1] is not None):
            lines.append(line)
        else:
            lines.append(None)
    kept = [line for line in lines if line is not None]
    text = "\n".join(["offset stimulus", f".param vdd = {VDD}", *kept,
                      "Rbl blsrc 0 1meg", "Rblb blbsrc 0 1meg", "Rsae saein 0 1meg",
                      f".tran 5p {{finish}} 0 5p",
                      ".control", f"alterparam prev = {prev}", "reset", f"alter vvdiff dc = {VDIFF}", "run",
                      "set wr_vecnames", "set wr_singlescale",
                      "wrdata stimulus.data v(blsrc) v(blbsrc) v(saein)", ".endc", ".end"]) + "\n"
    (tmp_path / "stimulus.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "stimulus.sp"], cwd=tmp_path, capture_output=True, text=True)
    if done.returncode:
        pytest.fail(f"ngspice failed on the offset stimulus: {done.stdout[-400:]}")
    data = np.loadtxt(tmp_path / "stimulus.data", skiprows=1)
    return data[:, 0], data[:, 1], data[:, 2], data[:, 3]


def parameter(name):
    found = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)n\s*$", DECK.read_text(), re.MULTILINE)
    assert len(found) == 1, name
    return float(found[0]) * 1e-9


def test_phases_are_the_first_parameters():
    params = [line.split()[1] for line in DECK.read_text().splitlines() if line.startswith(".param")]
    assert params[:2] == ["high", "low"]
    assert parameter("high") == pytest.approx(1.4e-9)
    assert parameter("low") == pytest.approx(3.5e-9)


@pytest.mark.parametrize("prev", [0, 1])
def test_two_decisions_with_the_macro_timing(tmp_path, prev):
    time, bl, blb, sae = stimulus(tmp_path, prev)
    high, low = parameter("high"), parameter("low")
    rises, falls = crossings(time, sae, VDD / 2, 1), crossings(time, sae, VDD / 2, -1)
    assert len(rises) == 2 and len(falls) == 2
    assert falls - rises == pytest.approx([high, high], abs=1e-12)

    # bitlines at vdd through the low phase, split set ahead of sae
    for rise, fall, split in zip(rises, falls, [(2 * prev - 1) * 0.1, VDIFF]):
        quiet = (time > fall + 0.1e-9) & (time < fall + low - 0.1e-9)
        assert np.all(np.abs(bl[quiet] - VDD) < 1e-6) and np.all(np.abs(blb[quiet] - VDD) < 1e-6)
        during = (time > rise - 0.9e-9) & (time < fall - 0.1e-9)
        assert np.allclose(bl[during] - blb[during], split, atol=1e-6)
        assert np.allclose((bl[during] + blb[during]) / 2, VDD - 0.05, atol=1e-6)

    # dout is read at the end of the second low phase
    assert time[-1] == pytest.approx(falls[1] + low, abs=0.06e-9)
    assert rises[1] - falls[0] == pytest.approx(low + parameter("lead"), abs=1e-12)
