# ==============================================================================
# snm.py    read static noise margin from the butterfly curves
# ==============================================================================

import os
import sys

import numpy as np

CURVE_Q = "butterfly_q.data"
CURVE_QB = "butterfly_qb.data"
NODE_Q = "v(xdut.q)"
NODE_QB = "v(xdut.qb)"
MIN_POINTS = 20


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------
def read_curve(path, forced_node, follower_node):
    """Return (forced, follower) node voltages from a wrdata file."""
    try:
        with open(path) as handle:
            header = handle.readline().lower().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if header[1:] != [forced_node, follower_node]:
        raise MeasureError(f"{path}: expected {forced_node} then {follower_node}")
    if data.shape[1] != 3 or data.shape[0] < MIN_POINTS:
        raise MeasureError(f"{path}: expected 3 columns and {MIN_POINTS} rows or more")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values are not finite")
    forced, follower = data[:, 1], data[:, 2]
    if forced.min() > follower.min() or forced.max() < follower.max() - 1e-3:
        raise MeasureError(f"{path}: the forced node does not sweep the full range")
    return forced, follower


# ------------------------------------------------------------------------------
# Largest squares
# ------------------------------------------------------------------------------
def diagonal(q_forced, qb_follower, qb_forced, q_follower):
    """Both curves' q along lines of slope one, at each q - qb of the grid."""
    offset_a = q_forced - qb_follower
    offset_b = q_follower - qb_forced
    order_a = np.argsort(offset_a)
    order_b = np.argsort(offset_b)
    low = max(offset_a.min(), offset_b.min())
    high = min(offset_a.max(), offset_b.max())
    if high <= low:
        raise MeasureError("the two curves share no diagonal")

    grid = np.linspace(low, high, 4001)
    q_a = np.interp(grid, offset_a[order_a], q_forced[order_a])
    q_b = np.interp(grid, offset_b[order_b], q_follower[order_b])
    return grid, q_a, q_b


def lobes(q_forced, qb_follower, qb_forced, q_follower):
    """Sides of the largest squares in both lobes, in volts.

    A square inscribed in a lobe has opposite corners on the two curves along
    a line of slope one, so its side is the difference in q between the
    curves at equal q - qb. A lobe that has closed gives zero or less.
    """
    _, q_a, q_b = diagonal(q_forced, qb_follower, qb_forced, q_follower)
    gap = q_a - q_b
    return float(gap.max()), float(-gap.min())


def read_snm(folder):
    q_forced, qb_follower = read_curve(os.path.join(folder, CURVE_Q), NODE_Q, NODE_QB)
    qb_forced, q_follower = read_curve(os.path.join(folder, CURVE_QB), NODE_QB, NODE_Q)
    return min(lobes(q_forced, qb_follower, qb_forced, q_follower))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        snm = read_snm(folder)
    except MeasureError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    print(f"read_snm_mv = {snm * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
