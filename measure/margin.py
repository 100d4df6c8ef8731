# ==============================================================================
# margin.py    bitline write trip point of the bitcell
# ==============================================================================

import os
import sys

import numpy as np

WAVES = "margin.data"
COLUMNS = ["time", "v(bl)", "v(blb)", "v(xdut.q)", "v(xdut.qb)"]
MIN_POINTS = 100


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------
def read_waves(path):
    """Return time, bl, blb, q and qb from a wrdata file."""
    try:
        with open(path) as handle:
            header = handle.readline().lower().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if header != COLUMNS:
        raise MeasureError(f"{path}: expected the columns {' '.join(COLUMNS)}")
    if data.shape[1] != 5 or data.shape[0] < MIN_POINTS:
        raise MeasureError(f"{path}: expected 5 columns and {MIN_POINTS} rows or more")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values are not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return data.T


# ------------------------------------------------------------------------------
# Trip points
# ------------------------------------------------------------------------------
def trip_points(bl, blb, q, qb):
    """Bitline voltages at which q falls through qb and then rises again.

    The cell must start with q high, flip once as bl falls and once more as
    blb falls, so any other sequence of crossings is an error.
    """
    state = q - qb
    if state[0] <= 0:
        raise MeasureError("the cell does not start with q high")

    sign = state > 0
    edges = np.flatnonzero(sign[1:] != sign[:-1])
    if len(edges) != 2 or sign[edges[0] + 1] or not sign[edges[1] + 1]:
        raise MeasureError(f"expected one write each way, found {len(edges)} flips")

    trips = []
    for index, bitline in zip(edges, (bl, blb)):
        share = state[index] / (state[index] - state[index + 1])
        trips.append(bitline[index] + share * (bitline[index + 1] - bitline[index]))
    return tuple(float(value) for value in trips)


def write_margin(folder):
    _, bl, blb, q, qb = read_waves(os.path.join(folder, WAVES))
    return min(trip_points(bl, blb, q, qb))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        margin = write_margin(folder)
    except MeasureError as error:
        print(f"margin: {error}", file=sys.stderr)
        return 1
    print(f"write_margin_mv = {margin * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
