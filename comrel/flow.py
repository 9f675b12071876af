# ----------------------------------------------------------------------------
# flow.py  OpenROAD flow of the trim controller
# ----------------------------------------------------------------------------
"""Runs as ``python3 -m comrel.flow``: the stock OpenROAD flow on the trim
controller, then its violations and worst slacks from the flow's metrics."""

import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DEFAULT_DIR = ROOT / "build" / "flow"
STAGE_PATH = Path("sky130hd") / "trim_ctrl" / "base"

# Violations are the detailed router's DRC errors, the nets that break the
# antenna rule after routing, and the max slew, capacitance and fanout
# violations of the final report.
ROUTE_COUNTS = ["detailedroute__route__drc_errors",
                "detailedroute__antenna__violating__nets"]
FINAL_COUNTS = ["finish__timing__drv__max_slew",
                "finish__timing__drv__max_cap",
                "finish__timing__drv__max_fanout"]
SETUP_SLACK = "finish__timing__setup__ws"
HOLD_SLACK = "finish__timing__hold__ws"

# OpenSTA gives a slack of 1e30 or more where no path is constrained.
NO_PATH_NS = 1e29


class FlowError(RuntimeError):
    """The flow failed, or a metric is missing or cannot be read."""


# ---------------------------------------------------------------- metrics
def read_metrics(path):
    if not path.is_file():
        raise FlowError(f"no metrics file {path}")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from error
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no metrics table")
    return metrics


def number(metrics, key):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"metric {key} missing or not a number: {value!r}")
    if not math.isfinite(value):
        raise FlowError(f"metric {key} is {value}")
    return float(value)


def count(metrics, key):
    value = number(metrics, key)
    if value < 0 or value != int(value):
        raise FlowError(f"metric {key} is not a count: {value}")
    return int(value)


def slack(metrics, key):
    value = number(metrics, key)
    if abs(value) >= NO_PATH_NS:
        raise FlowError(f"metric {key} is {value}, so no path was timed")
    return value


def figures(route, final):
    """Violation count, worst setup and worst hold slack in ns."""
    violations = (sum(count(route, key) for key in ROUTE_COUNTS)
                  + sum(count(final, key) for key in FINAL_COUNTS))
    return violations, slack(final, SETUP_SLACK), slack(final, HOLD_SLACK)


# ---------------------------------------------------------------- run
def run_dir():
    folder = Path(os.environ.get("SIGNOFF_DIR") or DEFAULT_DIR)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run_flow(folder):
    """Runs the whole flow afresh in folder/orfs and returns that folder."""
    flow_home = Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no OpenROAD flow at {flow_home}")
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir()

    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}"]
    log = folder / "flow.log"
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"make exit {result.returncode}, see {log}")
    return work


def main(argv):
    try:
        work = run_flow(run_dir())
        logs = work / "logs" / STAGE_PATH
        route = read_metrics(logs / "5_2_route.json")
        final = read_metrics(logs / "6_report.json")
        violations, setup, hold = figures(route, final)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
