# ==============================================================================
# test_plot_datasheet.py    datasheet plots on known inputs
# ==============================================================================
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import expit

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import plot_datasheet as plot  # noqa: E402

SCRIPT = ROOT / "scripts" / "plot_datasheet.py"
VDD = 1.8


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True, cwd=ROOT)


# butterfly: step inverters, qb inverter trips at q = 0.7, q inverter at qb = 0.6
def write_curve(path, forced_node, follower_node, trip):
    forced = np.linspace(0, VDD, 1801)
    with open(path, "w") as handle:
        handle.write(f" v-sweep {forced_node} {follower_node}\n")
        for value in forced:
            handle.write(f" {value / VDD:.7e} {value:.7e} {VDD * expit((trip - value) / 1e-3):.7e}\n")


def butterfly(folder, trip_q, trip_qb):
    write_curve(folder / "butterfly_q.data", "v(xdut.q)", "v(xdut.qb)", trip_q)
    write_curve(folder / "butterfly_qb.data", "v(xdut.qb)", "v(xdut.q)", trip_qb)


@pytest.mark.parametrize("trip_q, trip_qb", [(0.7, 0.6), (0.6, 0.7)])
def test_squares_known(tmp_path, trip_q, trip_qb):
    butterfly(tmp_path, trip_q, trip_qb)
    from measure import snm
    a = snm.read_curve(tmp_path / snm.CURVE_Q, snm.NODE_Q, snm.NODE_QB)
    b = snm.read_curve(tmp_path / snm.CURVE_QB, snm.NODE_QB, snm.NODE_Q)
    squares = plot.largest_squares(a[0], a[1], b[0], b[1])
    # lobe with q high: q from trip_q to VDD, qb from 0 to trip_qb -> side min(VDD - trip_q, trip_qb)
    # lobe with q low: side min(trip_q, VDD - trip_qb)
    sides = sorted(side for side, _ in squares)
    expected = sorted([min(VDD - trip_q, trip_qb), min(trip_q, VDD - trip_qb)])
    assert sides == pytest.approx(expected, abs=5e-3)
    for side, (x, y) in squares:
        assert 0 - 5e-3 <= x and x + side <= VDD + 5e-3 and 0 - 5e-3 <= y and y + side <= VDD + 5e-3
    # the q-high lobe square lies right of the q inverter's trip
    high = [corner for side, corner in squares if corner[0] > 0.5][0]
    assert high[0] >= trip_q - 5e-3
    assert run("butterfly", tmp_path, "--out", tmp_path / "b.png").returncode == 0


def test_butterfly_missing(tmp_path):
    result = run("butterfly", tmp_path, "--out", tmp_path / "b.png")
    assert result.returncode == 1 and "butterfly_q.data" in result.stderr
    assert not (tmp_path / "b.png").exists()


def test_butterfly_garbled(tmp_path):
    butterfly(tmp_path, 0.7, 0.6)
    (tmp_path / "butterfly_qb.data").write_text(" v-sweep v(xdut.qb) v(xdut.q)\n 0 abc 1\n")
    assert run("butterfly", tmp_path, "--out", tmp_path / "b.png").returncode == 1


# offset
def offset_run(folder, corner, values, sigma=None):
    for number, value in enumerate(values):
        sample = folder / "spec" / "offset" / f"{corner}_sample_{7000 + number}"
        sample.mkdir(parents=True)
        (sample / "run.log").write_text(f"offset_mv = 0\nstuff\noffset_mv = {value}\nngspice-45 done\n")
    if sigma is not None:
        (folder / "spec" / "values.csv").write_text(
            f'row,where,value,unit,netlist\nsa_offset_sigma,"{corner}, sigma",{sigma},mV,layout\n')


def test_offset_known(tmp_path):
    values = [-2.0, 0.0, 2.0, 4.0]
    offset_run(tmp_path / "a", "ss_cold", values, sigma=float(np.std(values, ddof=1)))
    corner, found = plot.offset_samples(tmp_path / "a")
    assert corner == "ss_cold" and sorted(found) == values
    assert np.std(found, ddof=1) == pytest.approx(2.5820, abs=1e-4)
    assert run("offset", tmp_path / "a", "--out", tmp_path / "o.png").returncode == 0


def test_offset_disagrees_with_values(tmp_path):
    offset_run(tmp_path / "a", "tt", [-2.0, 0.0, 2.0, 4.0], sigma=2 * 2.582)
    result = run("offset", tmp_path / "a", "--out", tmp_path / "o.png")
    assert result.returncode == 1 and "values.csv" in result.stderr


def test_offset_garbled_log(tmp_path):
    offset_run(tmp_path / "a", "tt", [1.0, 2.0, 3.0])
    log = next((tmp_path / "a").glob("spec/offset/*/run.log"))
    log.write_text("ngspice crashed\n")
    result = run("offset", tmp_path / "a", "--out", tmp_path / "o.png")
    assert result.returncode == 1 and "no offset_mv" in result.stderr


def test_offset_missing(tmp_path):
    result = run("offset", tmp_path / "none", "--out", tmp_path / "o.png")
    assert result.returncode == 1 and "no spec/offset" in result.stderr


# model
def model_run(folder, records):
    for record in records:
        path = folder / "spec" / "model" / record.get("corner", "x") / "model.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(record) if isinstance(record, dict) else record)


def record(corner, fast=0.2, robust=0.6):
    return {"corner": corner, "split_fast_model_v": fast * 1.05, "split_fast_transistor_v": fast,
            "split_robust_model_v": robust * 0.5, "split_robust_transistor_v": robust}


def test_model_known(tmp_path):
    model_run(tmp_path, [record("ff_hot", 0.247), record("tt", 0.221)])
    records = plot.model_records(tmp_path)
    assert records["tt"]["split_fast_transistor_v"] == 0.221
    assert records["ff_hot"]["split_robust_model_v"] == pytest.approx(0.3)
    assert run("model", tmp_path, "--out", tmp_path / "m.png").returncode == 0


@pytest.mark.parametrize("change", [
    lambda r: r.pop("split_robust_transistor_v"),
    lambda r: r.update(split_fast_model_v="0.2"),
    lambda r: r.update(split_fast_model_v=-0.2),
    lambda r: r.update(split_fast_model_v=float("nan")),
    lambda r: r.update(access_fast_model_s=None),
    lambda r: r.pop("corner"),
])
def test_model_bad_record(tmp_path, change):
    bad = record("tt")
    change(bad)
    model_run(tmp_path, [bad])
    result = run("model", tmp_path, "--out", tmp_path / "m.png")
    assert result.returncode == 1 and "model.json" in result.stderr


def test_model_garbled_json(tmp_path):
    path = tmp_path / "spec" / "model" / "tt" / "model.json"
    path.parent.mkdir(parents=True)
    path.write_text('{"corner": "tt", "split_fast')
    assert run("model", tmp_path, "--out", tmp_path / "m.png").returncode == 1


def test_model_duplicate_corner(tmp_path):
    for folder in ("tt", "tt_again"):
        path = tmp_path / "spec" / "model" / folder / "model.json"
        path.parent.mkdir(parents=True)
        path.write_text(json.dumps(record("tt")))
    result = run("model", tmp_path, "--out", tmp_path / "m.png")
    assert result.returncode == 1 and "twice" in result.stderr


def test_model_missing(tmp_path):
    result = run("model", tmp_path, "--out", tmp_path / "m.png")
    assert result.returncode == 1 and "no spec/model" in result.stderr


def test_read_missing(tmp_path):
    result = run("read", tmp_path / "read.data", "--vdd", "1.62", "--out", tmp_path / "r.png")
    assert result.returncode == 1 and "read.data" in result.stderr


def test_read_garbled(tmp_path):
    (tmp_path / "read.data").write_text(" time v(a0)\n 0 1\n 1 x\n")
    assert run("read", tmp_path / "read.data", "--vdd", "1.62", "--out", tmp_path / "r.png").returncode == 1


# read: the read-measure tests' own synthetic program
sys.path.insert(0, str(ROOT / "tests"))
import test_read_measure as synthetic  # noqa: E402


def test_read_picks_first_plain_reads():
    wave = synthetic.run()
    reads = plot.pick_reads(wave, synthetic.VDD)
    fast, fast_word = reads["fast"]
    robust, robust_word = reads["robust"]
    # cycle 2 (address 0) leaves the zero bits of its word still, so cycle 3
    # (address 15, every bit moves) is taken; cycle 5 (address 0) moves every bit
    assert fast["address"] == 15 and fast_word == synthetic.WORDS[15]
    assert fast["start"] == pytest.approx(synthetic.FIRST + 3 * synthetic.PERIOD, abs=1e-10)
    assert robust["start"] == pytest.approx(synthetic.FIRST + 5 * synthetic.PERIOD, abs=1e-10)
    assert plot.word_read(wave, synthetic.VDD, fast) == synthetic.WORDS[15]


def test_read_falls_back_to_a_plain_read():
    # only cycle 2 reads, and it leaves bits still
    wave = synthetic.run(program=synthetic.PROGRAM[:3])
    fast, word = plot.pick_reads(wave, synthetic.VDD)["fast"]
    assert fast["start"] == pytest.approx(synthetic.FIRST + 2 * synthetic.PERIOD, abs=1e-10)


def test_read_skewed_and_wrong_robust(tmp_path):
    # a skewed fast read first is passed over; a robust read of the wrong word is left out
    program = [(True, True, 0, False), (True, True, 15, False), (False, True, 15, True),
               (False, True, 0, False), (False, False, 0, False)]
    wave = synthetic.run(program=program, swap_column=None)
    reads = plot.pick_reads(wave, synthetic.VDD)
    assert reads["fast"][0]["start"] == pytest.approx(synthetic.FIRST + 3 * synthetic.PERIOD, abs=1e-10)
    path = tmp_path / "read.data"
    synthetic.write(path, wave)
    result = run("read", path, "--vdd", synthetic.VDD, "--column", 3, "--out", tmp_path / "r.png")
    assert result.returncode == 0, result.stderr
    result = run("read", path, "--vdd", synthetic.VDD, "--column", 16, "--out", tmp_path / "r.png")
    assert result.returncode == 1 and "column" in result.stderr


def test_read_wrong_robust_word_left_out(tmp_path):
    wave = synthetic.run()
    robust = plot.pick_reads(wave, synthetic.VDD)["robust"][0]
    late = (wave["time"] > robust["start"] + 3e-9) & (wave["time"] < robust["next"])
    wave["v(q0)"][late] = synthetic.VDD - wave["v(q0)"][late]
    assert plot.word_read(wave, synthetic.VDD, robust) == synthetic.WORDS[0] ^ 1
    path = tmp_path / "read.data"
    synthetic.write(path, wave)
    result = run("read", path, "--vdd", synthetic.VDD, "--out", tmp_path / "r.png")
    assert result.returncode == 0 and "wrong word" in result.stdout
