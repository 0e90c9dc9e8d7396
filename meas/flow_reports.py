#!/usr/bin/env python3
# ============================================================================
# flow_reports.py   Slack and route violations of the SAR controller flow
# ============================================================================

"""Usage: flow_reports.py CORNER_REPORT ROUTE_METRICS

CORNER_REPORT is 6_finish_corners.rpt, written after the final report by
flow/corner_reports.tcl, and ROUTE_METRICS the detailed router's 5_2_route.json.
Setup slack covers every max check (setup and recovery), hold slack every min
check (hold and removal)."""

import json
import math
import re
import sys

CORNERS = ("slow", "fast")
DELAYS = ("max", "min")
ROUTE_METRIC = "detailedroute__route__drc_errors"

HEADING = re.compile(r"^finish report_checks -path_delay (\S+) -corner (\S+)\s*$")
SLACK = re.compile(r"\s(\S+)\s+\((?:MET|VIOLATED)\)\s*$")


class ReportError(ValueError):
    """A report or metric that cannot give a figure."""


def section_slacks(text):
    """Slacks listed under each (delay, corner) heading of the corner report."""
    sections = {}
    current = None
    for line in text.splitlines():
        if line.startswith("===="):
            current = None
            continue
        heading = HEADING.match(line)
        if heading:
            current = heading.groups()
            if current in sections:
                raise ReportError(f"section {' '.join(current)} appears twice")
            sections[current] = []
            continue
        if current is None or not re.search(r"\((MET|VIOLATED)\)", line):
            continue
        match = SLACK.search(line)
        if not match:
            raise ReportError(f"unreadable slack line: {line.strip()}")
        sections[current].append(_number(match.group(1), line))
    return sections


def _number(word, line):
    try:
        value = float(word)
    except ValueError:
        raise ReportError(f"unreadable slack: {line.strip()}") from None
    if not math.isfinite(value):
        raise ReportError(f"slack is not finite: {line.strip()}")
    return value


def worst_slacks(text):
    """Worst setup and hold slack over the slow and fast corners, in ns."""
    sections = section_slacks(text)
    expected = {(delay, corner) for delay in DELAYS for corner in CORNERS}
    unknown = sorted(set(sections) - expected)
    if unknown:
        raise ReportError(f"unexpected section {' '.join(unknown[0])}")
    worst = {}
    for delay in DELAYS:
        for corner in CORNERS:
            slacks = sections.get((delay, corner))
            if slacks is None:
                raise ReportError(f"section {delay} {corner} is missing")
            if not slacks:
                raise ReportError(f"section {delay} {corner} lists no path")
        worst[delay] = min(min(sections[(delay, corner)]) for corner in CORNERS)
    return worst["max"], worst["min"]


def route_violations(text):
    """Violations left by the detailed router."""
    try:
        pairs = json.loads(text, object_pairs_hook=list)
    except ValueError as error:
        raise ReportError(f"route metrics are not JSON: {error}") from None
    if not isinstance(pairs, list):
        raise ReportError("route metrics are not a JSON object")
    counts = [value for key, value in pairs if key == ROUTE_METRIC]
    if len(counts) != 1:
        raise ReportError(f"route metrics hold {ROUTE_METRIC} {len(counts)} times")
    count = counts[0]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ReportError(f"{ROUTE_METRIC} is not a count: {count!r}")
    return count


def main(arguments):
    if len(arguments) != 2:
        raise ReportError("usage: flow_reports.py CORNER_REPORT ROUTE_METRICS")
    report, metrics = arguments
    try:
        with open(report) as file:
            setup, hold = worst_slacks(file.read())
        with open(metrics) as file:
            violations = route_violations(file.read())
    except OSError as error:
        raise ReportError(f"cannot read {error.filename}") from None
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ReportError as error:
        sys.exit(f"flow_reports: {error}")
