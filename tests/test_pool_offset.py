# ==============================================================================
# test_pool_offset.py    pooled offset of two seeds from run folders
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import pool_offset  # noqa: E402

SEEDS = [7, 2027]
CORNERS = ["tt", "ff_hot"]


def make_run(root, corner, seed, values, sigma=None, name="offset_mv"):
    folder = pool_offset.folder(root, corner, seed)
    for number, value in enumerate(values, start=1):
        run = folder / "spec" / "offset" / f"{corner}_sample_{seed * 10000 + number}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"decision 3\noffset_prev0_mv = 0\n{name} = {value}\nngspice-45 done\n")
    if sigma is None:
        sigma = float(np.std(values, ddof=1))
    (folder / "spec" / "values.csv").write_text(
        f'row,where,value,unit,netlist\nsa_offset_sigma,"{corner}, sigma of {len(values)} samples",{sigma},mV,layout\n')
    return folder


def make_all(root, draws):
    for corner in CORNERS:
        for seed in SEEDS:
            make_run(root, corner, seed, draws[corner, seed])


# Each seed has sigma 1 about its own mean, so the pooled spread holds the
# difference of the means too.
DRAWS = {("tt", 7): [-1.0, 0.0, 1.0], ("tt", 2027): [1.0, 2.0, 3.0],
         ("ff_hot", 7): [0.0, 2.0, 4.0], ("ff_hot", 2027): [-4.0, -2.0, 0.0]}


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_pooled_and_seed_figures(tmp_path):
    make_all(tmp_path, DRAWS)
    rows = {row["corner"]: row for row in pool_offset.pool(tmp_path, CORNERS, SEEDS, count=3)}
    assert rows["tt"]["samples"] == 6
    assert rows["tt"]["mean"] == pytest.approx(1.0)
    assert rows["tt"]["sigma"] == pytest.approx(np.sqrt(2.0))
    assert rows["tt"]["seeds"] == {7: pytest.approx(1.0), 2027: pytest.approx(1.0)}
    assert rows["ff_hot"]["mean"] == pytest.approx(0.0)
    assert rows["ff_hot"]["seeds"] == {7: pytest.approx(2.0), 2027: pytest.approx(2.0)}


def test_table_lists_every_corner(tmp_path, capsys):
    make_all(tmp_path, DRAWS)
    arguments = ["pool_offset", str(tmp_path), "--corners", *CORNERS, "--seeds", *map(str, SEEDS),
                 "--out", str(tmp_path / "pooled.md")]
    assert pool_offset.main(arguments) == 0
    printed = capsys.readouterr().out
    assert "| tt | 6 | 1.000 | 1.414 | 1.000 | 1.000 |" in printed
    assert (tmp_path / "pooled.md").read_text() == printed


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------
def test_missing_corner_fails(tmp_path):
    make_all(tmp_path, DRAWS)
    with pytest.raises(pool_offset.PoolError, match="sf_hot"):
        pool_offset.pool(tmp_path, CORNERS + ["sf_hot"], SEEDS)


def test_missing_seed_fails(tmp_path):
    make_run(tmp_path, "tt", 7, DRAWS["tt", 7])
    with pytest.raises(pool_offset.PoolError, match="seed 2027"):
        pool_offset.pool(tmp_path, ["tt"], SEEDS)


def test_wrong_sample_count_fails(tmp_path):
    make_all(tmp_path, DRAWS)
    with pytest.raises(pool_offset.PoolError, match="not 300"):
        pool_offset.pool(tmp_path, CORNERS, SEEDS, count=300)


@pytest.mark.parametrize("value", ["nan", "1.2.3", "--"])
def test_garbled_value_fails(tmp_path, value):
    make_run(tmp_path, "tt", 7, DRAWS["tt", 7])
    make_run(tmp_path, "tt", 2027, DRAWS["tt", 2027][:2] + [value], sigma=1.0)
    with pytest.raises(pool_offset.PoolError):
        pool_offset.pool(tmp_path, ["tt"], SEEDS)


def test_sample_without_figure_fails(tmp_path):
    make_run(tmp_path, "tt", 7, DRAWS["tt", 7])
    make_run(tmp_path, "tt", 2027, DRAWS["tt", 2027], name="offset_result")
    with pytest.raises(pool_offset.PoolError, match="0 offset_mv"):
        pool_offset.pool(tmp_path, ["tt"], SEEDS)


def test_sigma_unlike_values_csv_fails(tmp_path):
    make_run(tmp_path, "tt", 7, DRAWS["tt", 7], sigma=1.5)
    make_run(tmp_path, "tt", 2027, DRAWS["tt", 2027])
    with pytest.raises(pool_offset.PoolError, match="values.csv"):
        pool_offset.pool(tmp_path, ["tt"], SEEDS)


def test_same_draw_twice_fails(tmp_path):
    first = make_run(tmp_path, "tt", 7, DRAWS["tt", 7])
    second = pool_offset.folder(tmp_path, "tt", 2027)
    second.mkdir()
    (second / "spec").symlink_to(first / "spec")
    with pytest.raises(pool_offset.PoolError, match="same samples"):
        pool_offset.pool(tmp_path, ["tt"], SEEDS)


def test_sample_of_another_corner_fails(tmp_path):
    make_run(tmp_path, "tt", 7, DRAWS["tt", 7])
    folder = make_run(tmp_path, "tt", 2027, DRAWS["tt", 2027])
    other = folder / "spec" / "offset" / "ff_hot_sample_20270009"
    other.mkdir()
    (other / "run.log").write_text("offset_mv = 1\n")
    with pytest.raises(pool_offset.PoolError, match="another corner"):
        pool_offset.pool(tmp_path, ["tt"], SEEDS)
