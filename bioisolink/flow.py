"""Routing violations and corner slacks of the receiver logic from the files of one OpenROAD flow run."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

DESIGN = Path("sky130hd/rx_logic/base")
CORNERS = ("slow", "fast")
# detailed route, then the antenna check after it
ROUTE_COUNTS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
CHECKS = {"max": "setup", "min": "hold"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PATH_TYPE = re.compile(r"^Path Type:\s*(\S+)\s*$", re.M)
CORNER = re.compile(r"^Corner:\s*(\S+)\s*$", re.M)
SLACK = re.compile(rf"^\s*({NUMBER})\s+slack \((?:MET|VIOLATED)\)\s*$", re.M)


class FlowReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error.strerror}") from error


def read_violations(path):
    """Detailed-route DRC markers plus nets that fail the antenna check."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path} is not valid JSON ({error})") from error
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{path} holds no metrics")

    total = 0
    for key in ROUTE_COUNTS:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowReportError(f"{path} has no count {key}")
        total += value
    return total


def read_slacks(path, corner):
    """Worst setup and hold slack (ns) over every path in one corner's report_checks output."""
    text = read_text(path)
    paths = re.split(r"^Startpoint:", text, flags=re.M)[1:]
    if not paths:
        raise FlowReportError(f"{path} reports no timing path")

    worst = {}
    for number, body in enumerate(paths, 1):
        types = PATH_TYPE.findall(body)
        corners = CORNER.findall(body)
        slacks = SLACK.findall(body)
        if len(types) != 1 or len(corners) != 1 or len(slacks) != 1:
            raise FlowReportError(f"{path}: path {number} is incomplete")
        if corners[0] != corner:
            raise FlowReportError(f"{path}: path {number} is timed at corner {corners[0]}, not {corner}")
        if types[0] not in CHECKS:
            raise FlowReportError(f"{path}: path {number} has path type {types[0]}")
        slack = float(slacks[0])
        if not math.isfinite(slack):
            raise FlowReportError(f"{path}: path {number} has slack {slacks[0]}")
        check = CHECKS[types[0]]
        worst[check] = min(slack, worst.get(check, math.inf))

    for check in CHECKS.values():
        if check not in worst:
            raise FlowReportError(f"{path} has no {check} path")
    return worst


def figures(run):
    run = Path(run)
    values = {"violations": read_violations(run / "logs" / DESIGN / "5_2_route.json")}
    for corner in CORNERS:
        slacks = read_slacks(run / "reports" / DESIGN / f"6_slack_{corner}.rpt", corner)
        for check in CHECKS.values():
            values[f"{check}_{corner}_ns"] = slacks[check]
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="WORK_HOME of the flow run")
    args = parser.parse_args(argv)
    try:
        values = figures(args.run)
    except FlowReportError as error:
        sys.exit(f"flow: {error}")
    for name, value in values.items():
        print(f"{name} = {value}" if name == "violations" else f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
