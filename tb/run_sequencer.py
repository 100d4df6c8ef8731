#!/usr/bin/env python3
# =============================================================================
# run_sequencer.py    builds and runs the sequencer benches
# =============================================================================

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

BENCH_SOURCE = ROOT / "tb" / "sequencer_bench.cpp"
RESET_SOURCE = ROOT / "tb" / "sequencer_reset_test.sv"

BENCH_FIGURES = ("failures", "checks")
RESET_FIGURES = ("reset_unknowns",)

TIMEOUT_SECONDS = 300


class BenchError(Exception):
    pass


def run(command, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                            timeout=TIMEOUT_SECONDS)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise BenchError(f"{command[0]} exited with {result.returncode}")
    return result.stdout


def figures(text, names):
    """Return the integer figures named in names, each printed exactly once."""
    found = {}
    for name in names:
        values = re.findall(rf"^{name} = (\d+)$", text, flags=re.MULTILINE)
        if len(values) != 1:
            raise BenchError(f"{name} printed {len(values)} times")
        found[name] = int(values[0])
    return found


# -----------------------------------------------------------------------------
# Verilator bench
# -----------------------------------------------------------------------------
def verilator_bench(rtl, build):
    objects = build / "verilator"
    shutil.rmtree(objects, ignore_errors=True)
    run(["verilator", "--cc", "--exe", "--build", "-j", "4", "-Wall",
         "--top-module", "sram_sequencer", "-Mdir", str(objects),
         "-o", "sequencer_bench", str(rtl), str(BENCH_SOURCE)], cwd=build)
    output = run([str(objects / "sequencer_bench")], cwd=build)
    return figures(output, BENCH_FIGURES)


# -----------------------------------------------------------------------------
# Icarus reset test
# -----------------------------------------------------------------------------
def icarus_reset_test(rtl, build):
    image = build / "sequencer_reset_test.vvp"
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-o", str(image), str(RESET_SOURCE), str(rtl)],
        cwd=build)
    output = run(["vvp", "-N", str(image)], cwd=build)
    return figures(output, RESET_FIGURES)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / "sram_sequencer.sv")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "sequencer")
    arguments = parser.parse_args()

    build = arguments.build.resolve()
    build.mkdir(parents=True, exist_ok=True)
    rtl = arguments.rtl.resolve()

    try:
        if not rtl.is_file():
            raise BenchError(f"no RTL at {rtl}")
        results = verilator_bench(rtl, build)
        results.update(icarus_reset_test(rtl, build))
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"sequencer bench failed: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
