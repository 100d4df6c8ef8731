# =============================================================================
# test_sequencer.py    sequencer bench and reset test counting
# =============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
RUNNER = ROOT / "tb" / "run_sequencer.py"
RTL    = ROOT / "rtl" / "sram_sequencer.sv"
FAULTS = ROOT / "tests" / "faults"

sys.path.insert(0, str(ROOT / "tb"))
import run_sequencer  # noqa: E402


def run_bench(rtl, build):
    return subprocess.run([sys.executable, str(RUNNER), "--rtl", str(rtl),
                           "--build", str(build)],
                          capture_output=True, text=True, timeout=300)


def parse(stdout):
    return {name: int(value) for name, value in
            (line.split(" = ") for line in stdout.splitlines())}


def patched_copy(tmp_path, fault):
    copy = tmp_path / "rtl" / "sram_sequencer.sv"
    copy.parent.mkdir()
    shutil.copy(RTL, copy)
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path),
                    "-i", str(FAULTS / fault)], check=True)
    assert copy.read_text() != RTL.read_text()
    return copy


# -----------------------------------------------------------------------------
# Product RTL
# -----------------------------------------------------------------------------
def test_product_passes(tmp_path):
    result = run_bench(RTL, tmp_path / "build")
    assert result.returncode == 0, result.stderr
    figures = parse(result.stdout)
    assert figures["failures"] == 0
    assert figures["checks"] >= 200
    assert figures["reset_unknowns"] == 0


# -----------------------------------------------------------------------------
# Planted faults
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("fault", ["sequencer_pre_n_held.patch",
                                   "sequencer_window_ignores_en.patch"])
def test_window_fault_counted(tmp_path, fault):
    result = run_bench(patched_copy(tmp_path, fault), tmp_path / "build")
    assert result.returncode == 0, result.stderr
    figures = parse(result.stdout)
    assert figures["failures"] > 0
    assert figures["checks"] >= 200


def test_reset_fault_counted(tmp_path):
    rtl = patched_copy(tmp_path, "sequencer_speed_not_reset.patch")
    result = run_bench(rtl, tmp_path / "build")
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["reset_unknowns"] == 1


# -----------------------------------------------------------------------------
# Missing or garbled input
# -----------------------------------------------------------------------------
def test_missing_rtl_fails(tmp_path):
    result = run_bench(tmp_path / "absent.sv", tmp_path / "build")
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_broken_rtl_fails(tmp_path):
    broken = tmp_path / "sram_sequencer.sv"
    broken.write_text(RTL.read_text().replace("endmodule", ""))
    result = run_bench(broken, tmp_path / "build")
    assert result.returncode != 0
    assert " = " not in result.stdout


@pytest.mark.parametrize("text", ["", "failures = 0\n",
                                  "failures = 0\nfailures = 1\nchecks = 9\n",
                                  "failures = x\nchecks = 9\n"])
def test_garbled_output_rejected(text):
    with pytest.raises(run_sequencer.BenchError):
        run_sequencer.figures(text, run_sequencer.BENCH_FIGURES)
