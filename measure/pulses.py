# ==============================================================================
# pulses.py    sense enable pulses in each wordline window
# ==============================================================================

import os
import sys

import numpy as np

from measure import wrdata
from measure.wrdata import MeasureError

DATA = "hold.data"


def load(path):
    wave = wrdata.load(path, ["v(wl_en)", "v(sae)"])
    return wave["time"], wave["v(wl_en)"], wave["v(sae)"]


def rising(time, values, level):
    above = values > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return time[index]


def falling(time, values, level):
    above = values > level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    return time[index]


# A pulse counts where sae rises through three quarters of the supply. A dip
# below that level turns on the sense amplifier's reset pfets, so the
# amplifier decides again as sae returns, even if sae never reaches mid-rail.
FIRE_LEVEL = 0.75


def refires(time, window, sense, vdd):
    """Sense enable rising edges beyond the first in each wordline window."""
    opens = rising(time, window, vdd / 2)
    closes = falling(time, window, vdd / 2)
    edges = rising(time, sense, FIRE_LEVEL * vdd)
    if not opens.size:
        raise MeasureError("no wordline window in the run")
    extra = 0
    for start in opens:
        later = closes[closes > start]
        end = later[0] if later.size else time[-1]
        count = int(np.count_nonzero((edges > start) & (edges <= end)))
        if count == 0:
            raise MeasureError(f"no sense enable in the window at {start * 1e9:.1f} ns")
        extra += count - 1
    return extra, opens.size


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), DATA)
    try:
        vdd = float(argv[2] if len(argv) > 2 else os.environ["SIGNOFF_VDD"])
        extra, windows = refires(*load(path), vdd)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"pulses: {error}", file=sys.stderr)
        return 1
    print(f"sae_refires = {extra}")
    print(f"hold_windows = {windows}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
