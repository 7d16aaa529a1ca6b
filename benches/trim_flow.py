#!/usr/bin/env python3
"""Gulf trim search through the kit's stock OpenROAD flow."""
import json
import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
LOGS = Path("logs") / "ihp-sg13g2" / "gulf_trim" / "base"
ROUTE_METRICS = "5_2_route.json"
FINAL_METRICS = "6_report.json"

# OpenSTA reports 1e30 for a corner with no constrained path.
LARGEST_SLACK_NS = 1e6


class FlowError(Exception):
    pass


def metric(metrics, name, source):
    value = metrics.get(name)
    if value is None:
        raise FlowError(f"{source}: no {name}")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{source}: {name} is {value!r}, not a number")
    return value


def load(path):
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from error
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a table of metrics")
    return metrics


def read_figures(folder):
    """Routing violations and the worst setup and hold slack (ns) over both corners, from the flow's metrics."""
    folder = Path(folder)
    route = load(folder / ROUTE_METRICS)
    violations = metric(route, "detailedroute__route__drc_errors", ROUTE_METRICS)
    if not isinstance(violations, int) or violations < 0:
        raise FlowError(f"{ROUTE_METRICS}: violation count {violations!r} is not a count")

    final = load(folder / FINAL_METRICS)
    figures = {"route_violations": violations}
    for check in ("setup", "hold"):
        slacks = []
        for corner in CORNERS:
            name = f"finish__timing__{check}__ws__{corner}"
            slack = float(metric(final, name, FINAL_METRICS))
            if not math.isfinite(slack) or abs(slack) > LARGEST_SLACK_NS:
                raise FlowError(f"{FINAL_METRICS}: {name} is {slack}, so no path was timed")
            slacks.append(slack)
        figures[f"{check}_slack_ns"] = min(slacks)
    return figures


def run_flow(work):
    log = work / "flow.log"
    print(f"trim_flow: running flow/run_flow.sh in {work}, log in {log}", flush=True)
    with open(log, "w") as output:
        process = subprocess.Popen(["sh", str(ROOT / "flow" / "run_flow.sh"), str(work)],
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            output.write(line)
            if line.startswith("Running "):
                print(f"trim_flow: {line.strip()}", flush=True)
        code = process.wait()
    if code != 0:
        tail = "".join(log.read_text().splitlines(keepends=True)[-20:])
        raise FlowError(f"the flow stopped with exit code {code}; last lines of {log}:\n{tail}")


def main():
    work = Path(os.environ["SIGNOFF_DIR"]) / "trim_flow" if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "trim_flow"
    work.mkdir(parents=True, exist_ok=True)
    run_flow(work)

    # Read the figures only once the flow has finished
    print(f"trim_flow: reading {ROUTE_METRICS} and {FINAL_METRICS}", flush=True)
    figures = read_figures(work / LOGS)
    print(f"route_violations = {figures['route_violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"trim_flow: {error}", file=sys.stderr)
        sys.exit(1)
