# =============================================================================
# test_sequencer_flow.py    flow report parsing and figures
# =============================================================================

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases"
RUNNER = ROOT / "flow" / "run_flow.py"

sys.path.insert(0, str(ROOT / "flow"))
import run_flow  # noqa: E402

SLOW_REPORT = (CASES / "sequencer_timing_slow.rpt").read_text()


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
def test_corner_figures_known_answer():
    figures = run_flow.corner_figures(SLOW_REPORT)
    assert figures["setup_slack"] == pytest.approx(0.4694)
    assert figures["hold_slack"] == pytest.approx(0.8868)
    assert figures["access_latest"] == pytest.approx(1.8317)
    assert figures["wl_en_earliest"] == pytest.approx(2.0239)


def test_output_skew_sign():
    corners = {"slow": run_flow.corner_figures(SLOW_REPORT)}
    assert run_flow.output_skew(corners) == pytest.approx(1.8317 - 2.0239)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_output_skew_takes_worst_corner(order):
    values = {"slow": {"access_latest": 2.0, "wl_en_earliest": 1.5},
              "fast": {"access_latest": 1.0, "wl_en_earliest": 0.9}}
    corners = {name: values[name] for name in order}
    assert run_flow.output_skew(corners) == pytest.approx(0.5)


def test_route_violations_known_answer(tmp_path):
    metrics = tmp_path / "route.json"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 17,
                                   "detailedroute__route__drc_errors": 3}))
    assert run_flow.route_violations(metrics) == 3


# -----------------------------------------------------------------------------
# Missing or garbled input
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("text", [
    "",
    SLOW_REPORT.replace("worst slack min 0.8868", "worst slack min INF"),
    SLOW_REPORT.replace("== wl_en earliest", "== wl_en"),
    SLOW_REPORT.split("== wl_en earliest")[0] + "== wl_en earliest\nNo paths found.\n",
    SLOW_REPORT + "worst slack max 0.1000\n",
])
def test_garbled_report_rejected(text):
    with pytest.raises(run_flow.FlowError):
        run_flow.corner_figures(text)


def test_no_corner_rejected():
    with pytest.raises(run_flow.FlowError):
        run_flow.output_skew({})


@pytest.mark.parametrize("content", ["{}", '{"detailedroute__route__drc_errors": "3"}'])
def test_route_metrics_without_count_rejected(tmp_path, content):
    metrics = tmp_path / "route.json"
    metrics.write_text(content)
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations(metrics)


def test_flow_without_orfs_fails(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "absent"))
    result = subprocess.run([sys.executable, str(RUNNER), "--work", str(tmp_path / "work")],
                            capture_output=True, text=True, env=environment, timeout=60)
    assert result.returncode != 0
    assert " = " not in result.stdout
