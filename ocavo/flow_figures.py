# ---------------------------------------------------------------------------
# flow_figures.py  Slack and violation figures of the routed controller
# ---------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")

CORNER_LINE = re.compile(r"^corner (\S+) ", re.MULTILINE)
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
DRC_COUNT = re.compile(r"Number of violations = (\d+)\b")
ANTENNA_NETS = re.compile(r"Found (\d+) net violations")
ANTENNA_PINS = re.compile(r"Found (\d+) pin violations")


class FlowReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: report missing")
    return path.read_text(errors="replace")


# ---------------------------------------------------------------------------
# Slack
# ---------------------------------------------------------------------------

def corner_slack(text, source="report"):
    """Corner name and its worst setup and hold slack from one slack.tcl log."""
    corners = CORNER_LINE.findall(text)
    if len(corners) != 1:
        raise FlowReportError(f"{source}: expected one corner line, found {len(corners)}")
    slack = {}
    for kind, value in WORST_SLACK.findall(text):
        if kind in slack:
            raise FlowReportError(f"{source}: worst {kind} slack given twice")
        try:
            number = float(value)
        except ValueError:
            raise FlowReportError(f"{source}: worst {kind} slack '{value}' is not a number") from None
        # OpenSTA prints INF when no path is constrained
        if not math.isfinite(number):
            raise FlowReportError(f"{source}: worst {kind} slack is {value}, so no path was timed")
        slack[kind] = number
    for kind in ("max", "min"):
        if kind not in slack:
            raise FlowReportError(f"{source}: no worst {kind} slack")
    return corners[0], slack["max"], slack["min"]


def worst_slack(reports):
    """Worst setup and hold slack over the slow and fast corner reports."""
    by_corner = {}
    for source, text in reports:
        corner, setup, hold = corner_slack(text, source)
        if corner in by_corner:
            raise FlowReportError(f"{source}: corner {corner} given twice")
        by_corner[corner] = (setup, hold)
    missing = [corner for corner in CORNERS if corner not in by_corner]
    if missing:
        raise FlowReportError(f"no slack report for corner {', '.join(missing)}")
    setup = min(by_corner[corner][0] for corner in CORNERS)
    hold = min(by_corner[corner][1] for corner in CORNERS)
    return setup, hold


# ---------------------------------------------------------------------------
# Violations
# ---------------------------------------------------------------------------

def route_violations(drc_text, route_log):
    """Detailed-route DRC count plus antenna violations after the last repair."""
    counts = DRC_COUNT.findall(route_log)
    if not counts:
        raise FlowReportError("route log: no violation count from the detailed router")
    listed = len(DRC_ENTRY.findall(drc_text))
    if drc_text.strip() and listed == 0:
        raise FlowReportError("DRC report: text without any violation entry")
    if listed != int(counts[-1]):
        raise FlowReportError(
            f"DRC report lists {listed} violations but the router's last count is {counts[-1]}")

    nets = ANTENNA_NETS.findall(route_log)
    pins = ANTENNA_PINS.findall(route_log)
    if not nets or not pins:
        raise FlowReportError("route log: no antenna check result")
    return listed + max(int(nets[-1]), int(pins[-1]))


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--slack", nargs="+", required=True, help="slack.tcl logs, one a corner")
    parser.add_argument("--drc", required=True, help="detailed router's DRC report")
    parser.add_argument("--route-log", required=True, help="detailed routing log")
    args = parser.parse_args(argv)
    try:
        setup, hold = worst_slack([(path, read_text(path)) for path in args.slack])
        violations = route_violations(read_text(args.drc), read_text(args.route_log))
    except FlowReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
