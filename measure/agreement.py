# ==============================================================================
# agreement.py    read figures against a run with tight settings
# ==============================================================================

import csv
import math
import sys

from measure.wrdata import MeasureError

ROWS = ("split_fast", "split_robust", "access_fast", "access_robust")
TOLERANCE_PCT = 5.0


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------
def load(path):
    """The value of each row in a spec/values.csv of one corner."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from error
    values = {}
    for line in lines:
        row = line.get("row")
        if row not in ROWS:
            continue
        if row in values:
            raise MeasureError(f"{path}: row {row} is given more than once")
        try:
            value = float(line.get("value") or "")
        except ValueError as error:
            raise MeasureError(f"{path}: row {row} has no number") from error
        if not math.isfinite(value) or value == 0:
            raise MeasureError(f"{path}: row {row} is {value}")
        values[row] = value
    if missing := [row for row in ROWS if row not in values]:
        raise MeasureError(f"{path}: no row {', '.join(missing)}")
    return values


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def differences(plain, tight):
    """Percentage by which each plain figure departs from the tight one."""
    return {row: 100 * (plain[row] - tight[row]) / abs(tight[row]) for row in ROWS}


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m measure.agreement PLAIN_VALUES TIGHT_VALUES", file=sys.stderr)
        return 2
    try:
        found = differences(load(argv[1]), load(argv[2]))
    except MeasureError as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    for row, difference in found.items():
        print(f"{row}_difference_pct = {difference:.3g}")
    worst = max(abs(difference) for difference in found.values())
    print(f"worst_difference_pct = {worst:.3g}")
    if worst > TOLERANCE_PCT:
        print(f"agreement: a figure differs by more than {TOLERANCE_PCT:g} %", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
