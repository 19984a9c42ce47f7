"""Slack and routing figures of the control decode's flow run: python3 flow/figures.py WORK"""

import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DESIGN = "sky130hd/ctrl/base"
DRC_METRIC = "detailedroute__route__drc_errors"


class FlowError(Exception):
    pass


def corner_slacks(text, corner):
    """Worst setup and hold slack (ns) that flow/sta.tcl printed for one corner."""
    slacks = {}
    for line in text.splitlines():
        match = re.match(r"slack_(\w+?)_(\w+?)_ns = (\S+)$", line)
        if not match:
            continue
        check, printed_corner, value = match.groups()
        if printed_corner != corner or check not in CHECKS:
            raise FlowError(f"unexpected figure in the {corner} timing log: {line!r}")
        if check in slacks:
            raise FlowError(f"{check} slack printed twice in the {corner} timing log")
        try:
            slacks[check] = float(value)
        except ValueError:
            raise FlowError(f"unreadable slack: {line!r}") from None
        if not math.isfinite(slacks[check]):
            raise FlowError(f"{check} slack at {corner} is not finite: {value}")
    missing = [check for check in CHECKS if check not in slacks]
    if missing:
        raise FlowError(f"no {' or '.join(missing)} slack in the {corner} timing log")
    return slacks


def route_violations(report, metrics):
    """Violations left by detailed routing, from its DRC report, checked against its metrics."""
    count = 0
    for line in report.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line.startswith(("\t", " ")):
            raise FlowError(f"unexpected line in the routing DRC report: {line!r}")
    if DRC_METRIC not in metrics:
        raise FlowError(f"the routing metrics have no {DRC_METRIC}")
    if metrics[DRC_METRIC] != count:
        raise FlowError(f"the routing DRC report lists {count} violations, its metrics {metrics[DRC_METRIC]}")
    return count


def figures(work):
    work = Path(work)
    values = {}
    for corner in CORNERS:
        log = work / f"sta_{corner}.log"
        for check, slack in corner_slacks(log.read_text(), corner).items():
            values[f"slack_{check}_{corner}_ns"] = slack
    values["slack_ns"] = min(values.values())

    report = (work / "reports" / DESIGN / "5_route_drc.rpt").read_text()
    try:
        metrics = json.loads((work / "logs" / DESIGN / "5_2_route.json").read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable routing metrics: {error}") from None
    values["violations"] = route_violations(report, metrics)
    return values


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        values = figures(argv[1])
    except (OSError, FlowError) as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
