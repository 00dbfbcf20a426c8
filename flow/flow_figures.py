#!/usr/bin/env python3

import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
STAGE_DIR = "sky130hd/bodix_code/base"

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)\s*$", re.M)
CORNER = re.compile(r"^Corner: (\S+)\s*$", re.M)
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class ReportError(Exception):
    pass


def section(report, title):
    """Text of one section of a report_metrics file, between its title and the next rule."""
    match = re.search(rf"^\S+ {re.escape(title)}\n-+\n(.*?)(?=^=+$|\Z)", report, re.M | re.S)
    if not match:
        raise ReportError(f"no section '{title}'")
    return match.group(1)


def worst_slack(text):
    """Least slack over the paths of a report_checks section, each of which must name its corner."""
    paths = text.split("Startpoint:")[1:]
    if not paths:
        raise ReportError("no timing path in the section")
    slacks = []
    for path in paths:
        corners = CORNER.findall(path)
        values = SLACK.findall(path)
        if len(corners) != 1 or corners[0] not in CORNERS:
            raise ReportError(f"path without a slow or fast corner: {corners}")
        if len(values) != 1:
            raise ReportError("path without exactly one slack line")
        slacks.append(float(values[0]))
    return min(slacks)


def route_violations(log):
    counts = VIOLATIONS.findall(log)
    if not counts:
        raise ReportError("no violation count from the detailed router")
    return int(counts[-1])


def figures_from_text(finish, route):
    # with both corners loaded, report_checks gives the worst path of each group over the two
    return {
        "setup_slack_ns": worst_slack(section(finish, "report_checks -path_delay max")),
        "hold_slack_ns": worst_slack(section(finish, "report_checks -path_delay min")),
        "route_violations": route_violations(route),
    }


def figures(work):
    """Setup and hold slack over both corners and the router's violations of a finished flow run."""
    reports = Path(work) / "reports" / STAGE_DIR
    logs = Path(work) / "logs" / STAGE_DIR
    try:
        finish = (reports / "6_finish.rpt").read_text()
        route = (logs / "5_2_route.log").read_text()
    except OSError as error:
        raise ReportError(str(error)) from error
    return figures_from_text(finish, route)


def main(argv):
    if len(argv) != 2:
        print("usage: flow_figures.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1])
    except ReportError as error:
        print(f"flow reports unreadable: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
