#!/usr/bin/env python3
# ==============================================================================
# gen_model_samples.py    sampled cells and offsets for the model's fit test
# ==============================================================================
import json
import sys
from pathlib import Path

CASE = Path(__file__).resolve().parent.parent / "tests" / "cases" / "model_samples.json"


def main(argv):
    if len(argv) != 2:
        print("usage: gen_model_samples.py RUN/parameters.json", file=sys.stderr)
        return 2
    record = json.loads(Path(argv[1]).read_text())
    samples = {
        "generated_by": "scripts/gen_model_samples.py, from the model bench's parameters.json",
        "corner": record["corner"],
        "cell_samples_a": record["cell_samples_a"],
        "offset_samples_v": record["offset_samples_v"],
    }
    CASE.write_text(json.dumps(samples, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
