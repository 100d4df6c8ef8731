# ==============================================================================
# test_agreement.py    read figures against tight settings, known tables
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from measure import agreement

ROOT = Path(__file__).resolve().parents[1]
HEADER = "row,where,value,unit,netlist\n"
TIGHT = {"split_fast": 200.0, "split_robust": 800.0, "access_fast": 3.5, "access_robust": 4.0}


def table(path, values, extra=""):
    lines = [f'{row},"ss_cold",{value},mV,layout\n' for row, value in values.items()]
    path.write_text(HEADER + 'read_errors,"ss_cold",0,,layout\n' + "".join(lines) + extra)
    return path


def command(plain, tight):
    return subprocess.run([sys.executable, "-m", "measure.agreement", str(plain), str(tight)], cwd=ROOT,
                          capture_output=True, text=True)


def figures(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_differences_are_signed_against_the_tight_run():
    plain = {"split_fast": 190.0, "split_robust": 820.0, "access_fast": 3.36, "access_robust": 4.0}
    found = agreement.differences(plain, TIGHT)
    assert found["split_fast"] == pytest.approx(-5.0)
    assert found["split_robust"] == pytest.approx(2.5)
    assert found["access_fast"] == pytest.approx(-4.0)
    assert found["access_robust"] == pytest.approx(0.0)


# The worst row is split_fast in one order and access_robust in the other.
@pytest.mark.parametrize("plain, worst", [({**TIGHT, "split_fast": 192.0, "access_robust": 4.12}, 4.0),
                                          ({**TIGHT, "split_fast": 194.0, "access_robust": 4.16}, 4.0)])
def test_worst_row_in_either_order(tmp_path, plain, worst):
    done = command(table(tmp_path / "plain.csv", plain), table(tmp_path / "tight.csv", TIGHT))
    assert done.returncode == 0
    assert figures(done.stdout)["worst_difference_pct"] == pytest.approx(worst, abs=0.01)


@pytest.mark.parametrize("row, value", [("split_fast", 189.0), ("access_robust", 4.24)])
def test_difference_beyond_five_percent_fails(tmp_path, row, value):
    done = command(table(tmp_path / "plain.csv", {**TIGHT, row: value}), table(tmp_path / "tight.csv", TIGHT))
    assert done.returncode == 1 and "worst_difference_pct" not in done.stdout
    assert figures(done.stdout)[f"{row}_difference_pct"] == pytest.approx(100 * (value - TIGHT[row]) / TIGHT[row],
                                                                          abs=0.01)


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    done = command(tmp_path / "absent.csv", table(tmp_path / "tight.csv", TIGHT))
    assert done.returncode != 0 and "=" not in done.stdout


# The rows that both runs hold are still compared.
@pytest.mark.parametrize("plain_lacks", [True, False])
def test_missing_row_fails(tmp_path, plain_lacks):
    partial = {row: value for row, value in TIGHT.items() if row != "access_fast"}
    plain, tight = (partial, TIGHT) if plain_lacks else (TIGHT, partial)
    done = command(table(tmp_path / "plain.csv", plain), table(tmp_path / "tight.csv", tight))
    assert done.returncode == 1 and "no value of access_fast" in done.stderr
    assert set(figures(done.stdout)) == {"split_fast_difference_pct", "split_robust_difference_pct",
                                         "access_robust_difference_pct"}


@pytest.mark.parametrize("value", ["fast", "", "nan", "0"])
def test_garbled_value_fails(tmp_path, value):
    done = command(table(tmp_path / "plain.csv", {**TIGHT, "split_fast": value}), table(tmp_path / "tight.csv", TIGHT))
    assert done.returncode != 0 and "=" not in done.stdout


def test_row_of_two_corners_fails(tmp_path):
    plain = table(tmp_path / "plain.csv", TIGHT, extra='split_fast,"tt",210,mV,layout\n')
    done = command(plain, table(tmp_path / "tight.csv", TIGHT))
    assert done.returncode != 0 and "=" not in done.stdout


def test_one_table_alone_fails(tmp_path):
    done = subprocess.run([sys.executable, "-m", "measure.agreement", str(table(tmp_path / "tight.csv", TIGHT))],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and "=" not in done.stdout
