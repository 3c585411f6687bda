# Burst sequencer flow figures

import argparse
import re
import sys
from pathlib import Path

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$")
CORNER = re.compile(r"^corner (\S+)\s*$")
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
MARKER = re.compile(r"^violation type: \S")


class ReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such report")
    return path.read_text(errors="replace")


def worst_slack(path, delay):
    """Worst slack of an OpenSTA report_checks report, with the corner named on its first line."""
    lines = read_text(path).splitlines()
    if not lines:
        raise ReportError(f"{path}: empty report")
    corner = CORNER.match(lines[0])
    if not corner:
        raise ReportError(f"{path}: first line does not name the corner")

    # Read every path's type and slack
    types = []
    slacks = []
    for number, line in enumerate(lines[1:], start=2):
        if "No paths found" in line:
            raise ReportError(f"{path}:{number}: no paths were timed")
        found = PATH_TYPE.match(line)
        if found:
            types.append(found[1])
            continue
        if "slack" in line:
            found = SLACK.match(line)
            if not found:
                raise ReportError(f"{path}:{number}: unreadable slack line: {line.strip()}")
            value = float(found[1])
            if (found[2] == "MET") != (value >= 0):
                raise ReportError(f"{path}:{number}: slack {value} marked {found[2]}")
            slacks.append(value)

    # Check that the report holds whole paths of the expected check
    if not slacks:
        raise ReportError(f"{path}: no slack found")
    if len(types) != len(slacks):
        raise ReportError(f"{path}: {len(types)} path types for {len(slacks)} slacks")
    if any(kind != delay for kind in types):
        raise ReportError(f"{path}: expected only paths of type {delay}, found {sorted(set(types))}")
    return min(slacks), corner[1]


def route_violations(report_path, log_path):
    """Violations of the final detailed route, counted in its DRC report and checked against its log."""
    markers = 0
    for number, line in enumerate(read_text(report_path).splitlines(), start=1):
        if MARKER.match(line):
            markers += 1
        elif line.strip() and not line.startswith((" ", "\t")):
            raise ReportError(f"{report_path}:{number}: unreadable line: {line.strip()}")

    counts = [int(found[1]) for found in map(VIOLATIONS.match, read_text(log_path).splitlines()) if found]
    if not counts:
        raise ReportError(f"{log_path}: the router's log gives no count of violations")
    if counts[-1] != markers:
        raise ReportError(f"{report_path}: {markers} violations listed, the router's log ends with {counts[-1]}")
    return markers


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the sequencer's slack and route figures.")
    parser.add_argument("--setup", required=True, help="report_checks -path_delay max at the slow corner")
    parser.add_argument("--hold", required=True, action="append", help="report_checks -path_delay min, once a fast corner")
    parser.add_argument("--route", required=True, help="the detailed router's DRC report of the final route")
    parser.add_argument("--route-log", required=True, help="the detailed router's log")
    options = parser.parse_args(argv)

    try:
        setup, setup_corner = worst_slack(options.setup, "max")
        holds = [worst_slack(path, "min") for path in options.hold]
        hold, hold_corner = min(holds)
        violations = route_violations(options.route, options.route_log)
    except ReportError as error:
        print(f"report: {error}", file=sys.stderr)
        return 1

    print(f"report: setup at {setup_corner}, hold worst at {hold_corner} of "
          f"{', '.join(corner for _, corner in holds)}", file=sys.stderr)
    print(f"setup_slack_ns = {setup:g}")
    print(f"hold_slack_ns = {hold:g}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
