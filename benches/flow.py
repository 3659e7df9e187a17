#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = Path("sky130hd") / "jacl_counter" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
LARGEST_SLACK_NS = 1e6   # OpenSTA gives 1e30 where no path is timed

# Counts of the finished design, besides routing DRC and antennas
FINISH_COUNTS = {
    "max_slew_violations": "finish__timing__drv__max_slew",
    "max_cap_violations": "finish__timing__drv__max_cap",
    "max_fanout_violations": "finish__timing__drv__max_fanout",
    "setup_violations": "finish__timing__drv__setup_violation_count",
    "hold_violations": "finish__timing__drv__hold_violation_count",
}


class FlowError(RuntimeError):
    pass


# REPORT PARSING
def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from error


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from error
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no metrics")
    return metrics


def count_metric(metrics, key):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"metric {key} is missing or not a number")
    if value < 0 or value != int(value):
        raise FlowError(f"metric {key} is {value}, not a count")
    return int(value)


def slack_metric(metrics, key):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"metric {key} is missing or not a number")
    return check_slack(key, float(value))


def check_slack(name, value):
    if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
        raise FlowError(f"{name} is {value}, so no path was timed")
    return value


def count_drc(text):
    """Markers in the detailed router's DRC report, which is empty when it is clean."""
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line.startswith("\t"):
            raise FlowError(f"unexpected line in the DRC report: {line!r}")
    return count


def corner_slacks(text):
    """{(corner, check): ns} from lines 'corner slow setup 1.2345'."""
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"corner (\S+) (setup|hold) (\S+)", line.strip())
        if not match:
            raise FlowError(f"unexpected line in the corner report: {line!r}")
        corner, check, value = match.groups()
        if corner not in CORNERS:
            raise FlowError(f"unknown corner {corner!r} in the corner report")
        try:
            number = float(value)
        except ValueError as error:
            raise FlowError(f"{corner} {check} slack {value!r} is not a number") from error
        if (corner, check) in slacks:
            raise FlowError(f"{corner} {check} slack is reported twice")
        slacks[corner, check] = check_slack(f"{corner} {check} slack", number)
    missing = [f"{c} {k}" for c in CORNERS for k in CHECKS if (c, k) not in slacks]
    if missing:
        raise FlowError("corner report lacks " + ", ".join(missing))
    return slacks


def worst(slacks, check):
    return min(slacks[corner, check] for corner in CORNERS)


def agree(name, ours, flows, tolerance=0.0006):
    if abs(ours - flows) > tolerance:
        raise FlowError(f"{name}: {ours} in the reports against {flows} in the flow's metrics")


# FIGURES
def figures(work):
    reports = Path(work) / "reports" / DESIGN
    logs = Path(work) / "logs" / DESIGN
    route = read_metrics(logs / "5_2_route.json")
    finish = read_metrics(logs / "6_report.json")

    drc = count_drc(read_text(reports / "5_route_drc.rpt"))
    agree("routing DRC", drc, count_metric(route, "detailedroute__route__drc_errors"), 0)
    counts = {
        "drc_violations": drc,
        "antenna_violations": count_metric(route, "detailedroute__antenna__violating__nets"),
    }
    for name, key in FINISH_COUNTS.items():
        counts[name] = count_metric(finish, key)

    slacks = corner_slacks(read_text(reports / "6_corner_slack.rpt"))
    setup = worst(slacks, "setup")
    hold = worst(slacks, "hold")
    agree("setup slack", setup, slack_metric(finish, "finish__timing__setup__ws"))
    agree("hold slack", hold, slack_metric(finish, "finish__timing__hold__ws"))

    result = {"violations": sum(counts.values()), "setup_slack_ns": setup, "hold_slack_ns": hold}
    result.update(counts)
    for corner in CORNERS:
        for check in CHECKS:
            result[f"{check}_slack_{corner}_ns"] = slacks[corner, check]
    return result


# RUN
def run_flow(work):
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    log = work.parent / "flow.log"
    with open(log, "w") as output:
        done = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(work)],
                              cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode:
        tail = read_text(log).splitlines()[-20:]
        raise FlowError(f"the flow exited with {done.returncode}, see {log}:\n" + "\n".join(tail))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise FlowError("SIGNOFF_DIR is not set")
    work = Path(folder).resolve() / "orfs"
    run_flow(work)
    for name, value in figures(work).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
