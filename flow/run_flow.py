#!/usr/bin/env python3
# =============================================================================
# run_flow.py    sequencer through ORFS and OpenSTA on sky130hd
# =============================================================================

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
LIBERTY  = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"

CORNERS = {
    "slow": LIBERTY / "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": LIBERTY / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

DESIGN_PATH     = Path("sky130hd") / "sram_sequencer" / "base"
FLOW_TIMEOUT    = 1800
TIMING_TIMEOUT  = 300
NUMBER          = r"(-?\d+(?:\.\d+)?)"


class FlowError(Exception):
    pass


# -----------------------------------------------------------------------------
# Report parsing
# -----------------------------------------------------------------------------
def single_number(pattern, text, what):
    values = re.findall(pattern, text, flags=re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f"{what}: found {len(values)} values")
    return float(values[0])


def section(text, title):
    parts = text.split(f"== {title}\n")
    if len(parts) != 2:
        raise FlowError(f"no single section '{title}' in the timing report")
    return parts[1].split("\n== ")[0]


def path_arrival(text, what):
    """Arrival time of the one path in a report_checks section."""
    # The arrival is printed twice, once added up and once subtracted from
    # the required time.
    values = [float(value) for value in
              re.findall(rf"^\s+{NUMBER}\s+data arrival time$", text, flags=re.MULTILINE)]
    if len(values) != 2 or values[1] != -values[0]:
        raise FlowError(f"{what}: no single path in the report")
    return values[0]


def corner_figures(text):
    """Slack and output arrivals from one corner's timing report."""
    return {
        "setup_slack":    single_number(rf"^worst slack max {NUMBER}$", text, "setup slack"),
        "hold_slack":     single_number(rf"^worst slack min {NUMBER}$", text, "hold slack"),
        "access_latest":  path_arrival(section(text, "access outputs latest"),
                                       "latest access output"),
        "wl_en_earliest": path_arrival(section(text, "wl_en earliest"), "earliest wl_en"),
    }


def output_skew(corners):
    """Worst corner of the latest access output less the earliest wl_en."""
    if not corners:
        raise FlowError("no corner to take the output skew from")
    return max(c["access_latest"] - c["wl_en_earliest"] for c in corners.values())


def route_violations(metrics_file):
    metrics = json.loads(Path(metrics_file).read_text())
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int):
        raise FlowError(f"no routing violation count in {metrics_file}")
    return value


# -----------------------------------------------------------------------------
# Flow steps
# -----------------------------------------------------------------------------
def run_logged(command, log, environment, timeout):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                                env=environment, timeout=timeout)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")


def orfs(work, cores):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow scripts")

    # yosys-abc hangs on a long TMPDIR or a dumb terminal.
    environment = dict(os.environ, TMPDIR="/tmp", TERM="xterm",
                       NUM_CORES=str(cores), SEQUENCER_ROOT=str(ROOT))
    run_logged(["make", "-f", f"{flow_home}/Makefile",
                f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}", f"WORK_HOME={work}"],
               work / "flow.log", environment, FLOW_TIMEOUT)


def timing(work, corner, liberty):
    results = work / "results" / DESIGN_PATH
    environment = dict(os.environ,
                       TIMING_LIBERTY=str(liberty),
                       TIMING_NETLIST=str(results / "6_final.v"),
                       TIMING_SDC=str(results / "6_final.sdc"),
                       TIMING_SPEF=str(results / "6_final.spef"))
    log = work / f"timing_{corner}.log"
    run_logged(["sta", "-no_init", "-no_splash", "-exit", str(FLOW_DIR / "timing.tcl")],
               log, environment, TIMING_TIMEOUT)
    return corner_figures(log.read_text())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow")
    parser.add_argument("--cores", type=int, default=4)
    arguments = parser.parse_args()
    work = arguments.work.resolve()

    start = time.monotonic()
    try:
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        orfs(work, arguments.cores)
        violations = route_violations(work / "logs" / DESIGN_PATH / "5_2_route.json")
        corners = {name: timing(work, name, lib) for name, lib in CORNERS.items()}
        skew = output_skew(corners)
    except (FlowError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"sequencer flow failed: {error}", file=sys.stderr)
        return 1

    for name, figures in corners.items():
        print(f"setup_slack_{name}_ns = {figures['setup_slack']:.4f}")
        print(f"hold_slack_{name}_ns = {figures['hold_slack']:.4f}")
    print(f"route_violations = {violations}")
    print(f"output_skew_ns = {skew:.4f}")
    print(f"flow run time {time.monotonic() - start:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
