#!/usr/bin/env python3
# OpenROAD flow figures

import argparse
import json
import os
import re
import sys

CORNERS = ("slow", "fast")
SETUP_SECTION = "finish report_checks -path_delay max"
HOLD_SECTION = "finish report_checks -path_delay min"
DRC_KEY = "detailedroute__route__drc_errors"
LEAST_LATE = 1.05
MOST_EARLY = 0.95

SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
CORNER = re.compile(r"^Corner:\s*(\S+)\s*$")
DERATE = re.compile(r"^set_timing_derate\s+-(early|late)\s+(\d+\.\d+)\s*$")


class FlowReportError(Exception):
    pass


def read_text(path):
    if not os.path.isfile(path):
        raise FlowReportError(f"no file at {path}")
    with open(path) as handle:
        return handle.read()


def section(text, title):
    """Body lines of the one section of an ORFS report under this title."""
    lines = text.splitlines()
    starts = [index + 3 for index in range(len(lines) - 2)
              if lines[index].startswith("====") and lines[index + 1].strip() == title
              and lines[index + 2].startswith("----")]
    if not starts:
        raise FlowReportError(f"no section '{title}'")
    if len(starts) > 1:
        raise FlowReportError(f"section '{title}' appears {len(starts)} times")
    body = []
    for line in lines[starts[0]:]:
        if line.startswith("===="):
            break
        body.append(line)
    return body


def path_slacks(lines, title):
    """Corner and slack of each path that OpenSTA printed in a section."""
    paths = []
    for line in lines:
        if line.startswith("Startpoint:"):
            paths.append([])
        elif paths:
            paths[-1].append(line)
        elif line.strip():
            raise FlowReportError(f"section '{title}' starts with '{line.strip()}', not a path")
    if not paths:
        raise FlowReportError(f"section '{title}' holds no path")

    found = []
    for number, path in enumerate(paths, 1):
        corners = [match.group(1) for match in map(CORNER.match, path) if match]
        slack_lines = [line for line in path if "slack (" in line]
        slacks = [SLACK.match(line) for line in slack_lines]
        if len(corners) != 1 or corners[0] not in CORNERS:
            raise FlowReportError(f"path {number} of '{title}' names corners {corners}, "
                                  f"not one of {' '.join(CORNERS)}")
        if len(slacks) != 1 or slacks[0] is None:
            raise FlowReportError(f"path {number} of '{title}' has no readable slack line")
        value = float(slacks[0].group(1))
        met = slacks[0].group(2) == "MET"
        if met != (value >= 0):
            raise FlowReportError(f"path {number} of '{title}': slack {slacks[0].group(1)} "
                                  f"is marked {slacks[0].group(2)}")
        found.append((corners[0], value))
    return found


def worst_slacks(report_path):
    """Worst setup and hold slack, each with the corner and slack of every path read."""
    text = read_text(report_path)
    setup = path_slacks(section(text, SETUP_SECTION), SETUP_SECTION)
    hold = path_slacks(section(text, HOLD_SECTION), HOLD_SECTION)
    return min(value for _, value in setup), min(value for _, value in hold), setup, hold


def route_violations(metrics_path):
    """Final DRC count of the detailed router, from its metrics file."""
    text = read_text(metrics_path)
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{metrics_path} is not JSON: {error}")
    if not isinstance(metrics, dict) or DRC_KEY not in metrics:
        raise FlowReportError(f"{metrics_path} has no {DRC_KEY}")
    count = metrics[DRC_KEY]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowReportError(f"{metrics_path}: {DRC_KEY} is {count!r}, not a count")
    return count


def derates(sdc_path):
    """Early and late derates of the SDC that the final report read."""
    factors = {}
    for line in read_text(sdc_path).splitlines():
        match = DERATE.match(line.strip())
        if match:
            factors[match.group(1)] = float(match.group(2))
    for kind in ("early", "late"):
        if kind not in factors:
            raise FlowReportError(f"{sdc_path} sets no {kind} derate")
    if factors["early"] > MOST_EARLY or factors["late"] < LEAST_LATE:
        raise FlowReportError(f"{sdc_path} derates early {factors['early']} and late "
                              f"{factors['late']}, less than 5%")
    return factors


def describe(paths):
    return ", ".join(f"{value} ns at {corner}" for corner, value in paths)


def main():
    parser = argparse.ArgumentParser(description="Print the routing and slack figures of an ORFS run")
    parser.add_argument("--route-metrics", required=True, help="5_2_route.json")
    parser.add_argument("--final-report", required=True, help="6_finish.rpt")
    parser.add_argument("--final-sdc", required=True, help="6_1_fill.sdc")
    args = parser.parse_args()

    try:
        violations = route_violations(args.route_metrics)
        factors = derates(args.final_sdc)
        setup, hold, setup_paths, hold_paths = worst_slacks(args.final_report)
    except FlowReportError as error:
        sys.exit(f"flow_report: {error}")

    print(f"flow_report: detailed route ends with {violations} violations")
    print(f"flow_report: derates early {factors['early']} and late {factors['late']}")
    print(f"flow_report: setup and recovery paths {describe(setup_paths)}")
    print(f"flow_report: hold and removal paths {describe(hold_paths)}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup}")
    print(f"hold_slack_ns = {hold}")


if __name__ == "__main__":
    main()
