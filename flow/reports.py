"""Figures of the sequencer's routed layout from the flow's final reports.

A report that is missing, empty where it must not be, or not in the expected form stops the run.
"""

import json
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

SETUP_REPORT = "6_setup_slow.rpt"
HOLD_REPORT = "6_hold_fast.rpt"
ROUTE_METRICS = "5_2_route.json"
LAYOUT_DRC = "6_klayout_drc.lyrdb"

ROUTE_ERRORS_KEY = "detailedroute__route__drc_errors"
ANTENNA_NETS_KEY = "detailedroute__antenna__violating__nets"

TIME_SCALE_NS = {"f": 1e-6, "p": 1e-3, "n": 1.0, "u": 1e3, "m": 1e6, "": 1e9}

UNIT_LINE = re.compile(r"^\s*time\s+(\d+(?:\.\d+)?)([fpnum]?)s\s*$")
SLACK_LINE = re.compile(r"^\s*(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
HEADER_LINE = re.compile(r"^(Path Type|Corner):\s*(\S+)\s*$")


class ReportError(ValueError):
    """A report that is missing or can't be read."""


def time_scale_ns(text):
    """ns per reported time unit, from report_units' time line."""
    found = [UNIT_LINE.match(line) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise ReportError(f"expected one time unit line, found {len(found)}")
    number, prefix = found[0].groups()
    return float(number) * TIME_SCALE_NS[prefix]


def path_slacks(text, path_type, corner):
    """Slack in ns of each path in a report_checks listing, checked against its path type and corner."""
    scale = time_scale_ns(text)
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.MULTILINE)[1:]
    if not blocks:
        raise ReportError("no timing path in the report")
    slacks = []
    for number, block in enumerate(blocks, start=1):
        headers = {}
        found = []
        for line in block.splitlines():
            header = HEADER_LINE.match(line)
            if header:
                headers[header.group(1)] = header.group(2)
            elif "slack" in line:
                match = SLACK_LINE.match(line)
                if not match:
                    raise ReportError(f"path {number}: unreadable slack line {line.strip()!r}")
                found.append(match)
        if headers.get("Path Type") != path_type:
            raise ReportError(f"path {number}: path type {headers.get('Path Type')!r}, expected {path_type!r}")
        if headers.get("Corner") != corner:
            raise ReportError(f"path {number}: corner {headers.get('Corner')!r}, expected {corner!r}")
        if len(found) != 1:
            raise ReportError(f"path {number}: {len(found)} slack lines")
        value, state = found[0].groups()
        slack = float(value)
        # OpenSTA prints a slack just under zero as -0.0000 (VIOLATED)
        if (state == "MET" and slack < 0) or (state == "VIOLATED" and slack > 0):
            raise ReportError(f"path {number}: slack {value} marked {state}")
        slacks.append(slack * scale)
    return slacks


def worst_slack(text, path_type, corner):
    return min(path_slacks(text, path_type, corner))


def route_violations(text):
    """Detailed routing DRC errors and antenna-violating nets from the route step's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics: {error}") from error
    if not isinstance(metrics, dict):
        raise ReportError("route metrics: not a JSON object")
    counts = []
    for key in (ROUTE_ERRORS_KEY, ANTENNA_NETS_KEY):
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ReportError(f"route metrics: {key} is {value!r}")
        counts.append(value)
    return tuple(counts)


def layout_markers(text, top_cell):
    """Markers in a KLayout report database of the given top cell."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"DRC database: {error}") from error
    if root.tag != "report-database":
        raise ReportError(f"DRC database: root element {root.tag!r}")
    if root.findtext("top-cell") != top_cell:
        raise ReportError(f"DRC database: top cell {root.findtext('top-cell')!r}, expected {top_cell!r}")
    categories = root.find("categories")
    if categories is None or len(categories) == 0:
        raise ReportError("DRC database: no rule categories, so the deck did not run")
    items = root.find("items")
    if items is None:
        raise ReportError("DRC database: no items section")
    return len(items.findall("item"))


def read(folder, name):
    path = Path(folder) / name
    try:
        text = path.read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from error
    if not text.strip():
        raise ReportError(f"{path}: empty")
    return text


def figures(reports, metrics, top_cell):
    setup = worst_slack(read(reports, SETUP_REPORT), "max", "slow")
    hold = worst_slack(read(reports, HOLD_REPORT), "min", "fast")
    routing, antenna = route_violations(read(metrics, ROUTE_METRICS))
    layout = layout_markers(read(reports, LAYOUT_DRC), top_cell)
    return setup, hold, routing, antenna, layout


def main(argv):
    if len(argv) != 4:
        print("usage: reports.py REPORTS_DIR LOGS_DIR TOP_CELL", file=sys.stderr)
        return 2
    try:
        setup, hold, routing, antenna, layout = figures(*argv[1:])
    except ReportError as error:
        print(f"flow reports: {error}", file=sys.stderr)
        return 1
    print(f"flow violations: {routing} routing, {antenna} antenna, {layout} KLayout DRC")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {routing + antenna + layout}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
