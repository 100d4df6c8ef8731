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
    """The value of each row found in a spec/values.csv of one corner."""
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
    return values


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def differences(plain, tight):
    """Percentage by which each plain figure departs from the tight one, for rows in both."""
    return {row: 100 * (plain[row] - tight[row]) / abs(tight[row]) for row in ROWS if row in plain and row in tight}


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m measure.agreement PLAIN_VALUES TIGHT_VALUES", file=sys.stderr)
        return 2
    try:
        runs = {path: load(path) for path in argv[1:]}
    except MeasureError as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    found = differences(*runs.values())
    for row, difference in found.items():
        print(f"{row}_difference_pct = {difference:.3g}")

    # Rows left without a value are named after the ones compared, so that a
    # run with a wrong read still shows how far the others agree.
    failed = False
    for path, values in runs.items():
        for row in ROWS:
            if row not in values:
                print(f"agreement: {path} has no value of {row}", file=sys.stderr)
                failed = True
    if any(abs(difference) > TOLERANCE_PCT for difference in found.values()):
        print(f"agreement: a figure differs by more than {TOLERANCE_PCT:g} %", file=sys.stderr)
        failed = True
    if not failed:
        print(f"worst_difference_pct = {max(abs(difference) for difference in found.values()):.3g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
