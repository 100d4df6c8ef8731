#!/usr/bin/env python3
# ==============================================================================
# pool_offset.py    pooled sense offset of two seeds at each corner
# ==============================================================================

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^offset_mv\s*=\s*(\S+)\s*$", re.MULTILINE)
SIGMA_ROW = re.compile(r"^sa_offset_sigma,.*?,([^,]+),mV,", re.MULTILINE)
SIGMA_TOLERANCE = 1e-3


class PoolError(Exception):
    pass


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------
def folder(root, corner, seed):
    return Path(root) / f"offset_{corner}_seed{seed}"


def samples(path, corner):
    """offset_mv of every sample of one run, by the sample's folder name."""
    runs = sorted((Path(path) / "spec" / "offset").glob("*_sample_*"))
    if not runs:
        raise PoolError(f"{path}: no samples under spec/offset")
    values = {}
    for run in runs:
        if run.name.split("_sample_")[0] != corner:
            raise PoolError(f"{run}: a sample of another corner")
        try:
            found = FIGURE.findall((run / "run.log").read_text(errors="replace"))
        except OSError as error:
            raise PoolError(f"{run}: {error}") from None
        if len(found) != 1:
            raise PoolError(f"{run}/run.log: {len(found)} offset_mv figures, not one")
        try:
            value = float(found[0])
        except ValueError:
            raise PoolError(f"{run}/run.log: offset_mv = {found[0]} is not a number") from None
        if not math.isfinite(value):
            raise PoolError(f"{run}/run.log: offset_mv is not finite")
        values[run.name] = value
    return values


def recorded_sigma(path):
    """The sigma that signoff wrote in the run's spec/values.csv."""
    csv = Path(path) / "spec" / "values.csv"
    try:
        found = SIGMA_ROW.findall(csv.read_text())
    except OSError as error:
        raise PoolError(f"{csv}: {error}") from None
    if len(found) != 1:
        raise PoolError(f"{csv}: {len(found)} sa_offset_sigma rows, not one")
    try:
        return float(found[0])
    except ValueError:
        raise PoolError(f"{csv}: sigma {found[0]} is not a number") from None


# ------------------------------------------------------------------------------
# Pooling
# ------------------------------------------------------------------------------
def pool(root, corners, seeds, count=None):
    """One row a corner: pooled mean and sigma, and each seed's sigma, in mV."""
    rows = []
    for corner in corners:
        draws, names = {}, set()
        for seed in seeds:
            path = folder(root, corner, seed)
            if not path.is_dir():
                raise PoolError(f"{path}: no run for {corner} with seed {seed}")
            values = samples(path, corner)
            if count is not None and len(values) != count:
                raise PoolError(f"{path}: {len(values)} samples, not {count}")
            if len(values) < 2:
                raise PoolError(f"{path}: one sample gives no sigma")
            if names & set(values):
                raise PoolError(f"{path}: the same samples as another seed")
            names |= set(values)
            sigma = float(np.std(list(values.values()), ddof=1))
            recorded = recorded_sigma(path)
            if abs(sigma - recorded) > SIGMA_TOLERANCE * max(abs(recorded), 1e-9):
                raise PoolError(f"{path}: sigma {sigma:.4f} mV of the run logs against {recorded:.4f} mV in values.csv")
            draws[seed] = (values, sigma)
        pooled = np.array([value for values, _ in draws.values() for value in values.values()])
        rows.append({
            "corner": corner,
            "samples": len(pooled),
            "mean": float(np.mean(pooled)),
            "sigma": float(np.std(pooled, ddof=1)),
            "seeds": {seed: sigma for seed, (_, sigma) in draws.items()},
        })
    return rows


def table(rows, seeds):
    header = ["Corner", "Samples", "Pooled mean (mV)", "Pooled sigma (mV)"]
    header += [f"Sigma, seed {seed} (mV)" for seed in seeds]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for row in rows:
        cells = [row["corner"], str(row["samples"]), f"{row['mean']:.3f}", f"{row['sigma']:.3f}"]
        cells += [f"{row['seeds'][seed]:.3f}" for seed in seeds]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="Pooled sense offset of two seeds at each corner")
    parser.add_argument("root", help="folder that holds offset_CORNER_seedSEED")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--seeds", nargs="+", type=int, required=True)
    parser.add_argument("--samples", type=int, help="samples that each seed must have")
    parser.add_argument("--out", help="file for the table")
    arguments = parser.parse_args(argv[1:])
    try:
        if len(set(arguments.seeds)) != len(arguments.seeds) or len(set(arguments.corners)) != len(arguments.corners):
            raise PoolError("a corner or seed is named twice")
        text = table(pool(arguments.root, arguments.corners, arguments.seeds, arguments.samples), arguments.seeds)
        if arguments.out:
            Path(arguments.out).write_text(text)
    except (OSError, PoolError) as error:
        print(f"pool_offset: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
