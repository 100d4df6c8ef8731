# ==============================================================================
# margin.py    bitline write trip point of the bitcell
# ==============================================================================

import os
import sys

import numpy as np

from measure import wrdata
from measure.wrdata import MeasureError

WAVES = "margin.data"
COLUMNS = ["time", "v(bl)", "v(blb)", "v(xdut.q)", "v(xdut.qb)"]
MIN_POINTS = 100


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------
def read_waves(path):
    """Return time, bl, blb, q and qb from a wrdata file."""
    wave = wrdata.load(path, COLUMNS[1:], rows=MIN_POINTS)
    if list(wave) != COLUMNS:
        raise MeasureError(f"{path}: expected the columns {' '.join(COLUMNS)}")
    return [wave[name] for name in COLUMNS]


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
