# ==============================================================================
# power_up.py    control lines during the supply ramp
# ==============================================================================

import os
import sys

import numpy as np

from measure import wrdata
from measure.read import crossings
from measure.wrdata import MeasureError

DATA = "power_up.data"
ROWS = 16
WATCHED = ([f"v(xmacro.wl{row})" for row in range(ROWS)]
           + ["v(xmacro.rwl)", "v(xmacro.rwl_b)", "v(xmacro.wr_en)", "v(xmacro.sae)"])
CLOCK = "v(clock)"
DRIVER_CLOCK = "v(xharness.clk_buffered)"
SUPPLY = "v(vmacro)"

# The run must start unpowered and reach its full supply before the clock.
START_LEVEL = 0.05
SETTLED_LEVEL = 0.99

# The harness's clock bridge reads 0 below this fraction of vdd. The clock
# buffer floats up with its supply during the ramp, and a rise past this
# level could end the driver's reset early.
DRIVER_LOW = 0.35


def load(path):
    return wrdata.load(path, [CLOCK, DRIVER_CLOCK, SUPPLY, *WATCHED])


def peak(wave, vdd):
    """Highest watched line before the first clock edge, in percent of vdd."""
    time = wave["time"]
    rises = crossings(time, wave[CLOCK], vdd / 2, 1)
    edge = float(rises[0]) if rises.size else None
    if edge is None:
        raise MeasureError("the clock never rises, so the run ended before the first access")
    supply = wave[SUPPLY]
    if supply[0] > START_LEVEL * vdd:
        raise MeasureError(f"the supply starts at {supply[0]:.3f} V, not from 0 V")
    before = time <= edge
    if not np.any(supply[before] >= SETTLED_LEVEL * vdd):
        raise MeasureError(f"the supply has not reached {SETTLED_LEVEL:.0%} of vdd by the first clock edge")
    driver = float(np.max(wave[DRIVER_CLOCK][before]))
    if driver >= DRIVER_LOW * vdd:
        raise MeasureError(f"the driver's clock reached {driver:.3f} V before the first edge, "
                           "so its reset may have ended early")
    highest = {name: float(np.max(wave[name][before])) for name in WATCHED}
    name = max(highest, key=highest.get)
    return 100 * highest[name] / vdd, name


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), DATA)
    try:
        vdd = float(argv[2] if len(argv) > 2 else os.environ["SIGNOFF_VDD"])
        if not vdd > 0:
            raise MeasureError(f"vdd of {vdd} V")
        percent, name = peak(load(path), vdd)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"power_up: {error}", file=sys.stderr)
        return 1
    print(f"highest line before the first clock edge: {name}")
    print(f"peak_pct = {percent:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
