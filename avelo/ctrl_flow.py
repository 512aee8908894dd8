"""Figures of avelo_ctrl's run through the stock OpenROAD flow (flow/ctrl_flow.sh).

    python3 -m avelo.ctrl_flow REPORTS_DIR LOG_DIR CORNER...

reads REPORTS_DIR/6_corner_slack.rpt (written by flow/corner_slack.tcl after the final report,
with the extracted parasitics) and LOG_DIR/5_2_route.json (the detailed router's metrics), and
prints setup_slack_ns and hold_slack_ns, the worst over the corners named, and route_violations.
"""

import json
import math
import sys
from pathlib import Path

SLACK_REPORT = "6_corner_slack.rpt"
ROUTE_METRICS = "5_2_route.json"
ROUTE_KEY = "detailedroute__route__drc_errors"
CHECKS = ("setup", "hold")


class FlowError(Exception):
    pass


def read_slacks(path, corners):
    """{(corner, check): slack in ns} from lines 'CORNER setup|hold SLACK', every corner and check once."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from None
    slacks = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 3 or words[1] not in CHECKS:
            raise FlowError(f"{path}:{number}: not 'CORNER setup|hold SLACK': {line!r}")
        corner, check, text = words
        try:
            slack = float(text)
        except ValueError:
            raise FlowError(f"{path}:{number}: no slack for {corner} {check}: {text!r}") from None
        if not math.isfinite(slack):
            raise FlowError(f"{path}:{number}: slack for {corner} {check} is {text}")
        if (corner, check) in slacks:
            raise FlowError(f"{path}:{number}: {corner} {check} twice")
        slacks[corner, check] = slack
    for corner in corners:
        for check in CHECKS:
            if (corner, check) not in slacks:
                raise FlowError(f"{path}: no {check} slack at corner {corner}")
    stray = sorted({corner for corner, _ in slacks} - set(corners))
    if stray:
        raise FlowError(f"{path}: corners not asked for: {' '.join(stray)}")
    return slacks


def worst(slacks, check):
    """The least slack of one check over the corners."""
    values = [slack for (_, name), slack in slacks.items() if name == check]
    if not values:
        raise FlowError(f"no {check} slack")
    return min(values)


def read_route_violations(path):
    """The detailed router's violations left after its last iteration."""
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {path}: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_KEY not in metrics:
        raise FlowError(f"{path}: no {ROUTE_KEY}")
    count = metrics[ROUTE_KEY]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"{path}: {ROUTE_KEY} is {count!r}, not a count")
    return count


def figures(reports_dir, log_dir, corners):
    slacks = read_slacks(Path(reports_dir) / SLACK_REPORT, corners)
    return {
        "setup_slack_ns": worst(slacks, "setup"),
        "hold_slack_ns": worst(slacks, "hold"),
        "route_violations": read_route_violations(Path(log_dir) / ROUTE_METRICS),
    }


def main(argv):
    if len(argv) < 3:
        print("usage: python3 -m avelo.ctrl_flow REPORTS_DIR LOG_DIR CORNER...", file=sys.stderr)
        return 2
    try:
        found = figures(argv[0], argv[1], argv[2:])
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
