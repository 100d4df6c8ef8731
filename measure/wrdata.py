# ==============================================================================
# wrdata.py    vectors of an ngspice wrdata file
# ==============================================================================

import numpy as np


class MeasureError(Exception):
    pass


def load(path, wanted, rows=10):
    """Vectors by lower-case name, from a file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            names = handle.readline().lower().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if not names or names[0] != "time" or data.shape[1] != len(names):
        raise MeasureError(f"{path}: the header does not name every column")
    if data.shape[0] < rows or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: too few rows, or values that are not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    wave = {name: data[:, column] for column, name in enumerate(names)}
    if missing := [name for name in wanted if name not in wave]:
        raise MeasureError(f"{path}: no vector {', '.join(missing[:4])}")
    return wave
