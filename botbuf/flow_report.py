"""Slack and violation counts of the routed mode and trim decoder."""

import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
PATH_TYPES = {"setup": "max", "hold": "min"}

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
HEADER = re.compile(r"^(Path Type|Corner): (\S+)\s*$")
DRC_ENTRY = re.compile(r"^violation type: \S.*$")
DRC_DETAIL = re.compile(r"^\t(srcs:.*|comment: .*)$")
DRC_BOX = re.compile(r"^\tbbox = \(-?[\d.]+, -?[\d.]+\) - \(-?[\d.]+, -?[\d.]+\) on Layer \S+$")
COUNT = re.compile(r"^(antenna violations|unrouted nets): (\d+)$")
UNROUTED = re.compile(r"^unrouted net \S+$")


class ReportError(ValueError):
    """A report that is missing, empty or garbled."""


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def slack_ns(path, check, corner):
    """Slack in ns of the one path in an OpenSTA report_checks report, for check setup or hold."""
    text = read_text(path)
    if "No paths found" in text:
        raise ReportError(f"{path} holds no timed path")

    headers = {}
    slacks = []
    for line in text.splitlines():
        header = HEADER.match(line)
        if header:
            headers.setdefault(header.group(1), []).append(header.group(2))
        match = SLACK.match(line)
        if match:
            value, verdict = float(match.group(1)), match.group(2)
            if (value < 0) != (verdict == "VIOLATED"):
                raise ReportError(f"{path} gives slack {value} as {verdict}")
            slacks.append(value)

    if len(slacks) != 1:
        raise ReportError(f"{path} holds {len(slacks)} slack lines, not one")
    if headers.get("Path Type") != [PATH_TYPES[check]]:
        raise ReportError(f"{path} is not a {check} report (path type {headers.get('Path Type')})")
    if headers.get("Corner") != [corner]:
        raise ReportError(f"{path} is not at the {corner} corner (corner {headers.get('Corner')})")
    return slacks[0]


def worst_slack_ns(folder, check):
    """Smallest slack of check over the slow and fast corners, with the corner that sets it."""
    slacks = {corner: slack_ns(Path(folder) / f"{check}_{corner}.rpt", check, corner) for corner in CORNERS}
    corner = min(slacks, key=slacks.get)
    return slacks[corner], corner


def drc_count(path):
    """Violations in the detailed router's DRC report, where an empty report means a clean layout."""
    count = 0
    boxes = 0
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        if DRC_ENTRY.match(line):
            count += 1
        elif DRC_BOX.match(line) and boxes < count:
            boxes += 1
        elif not (DRC_DETAIL.match(line) and count):
            raise ReportError(f"{path} line {number} is not a DRC entry: {line.strip()!r}")
    if boxes != count:
        raise ReportError(f"{path} gives {count} violations but {boxes} boxes")
    return count


def violation_counts(path):
    """Antenna violations and unrouted nets from the final layout's violation summary."""
    counts = {}
    listed = 0
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        match = COUNT.match(line)
        if match:
            if match.group(1) in counts:
                raise ReportError(f"{path} gives {match.group(1)} twice")
            counts[match.group(1)] = int(match.group(2))
        elif UNROUTED.match(line):
            listed += 1
        elif line.strip():
            raise ReportError(f"{path} line {number} is not understood: {line.strip()!r}")

    for name in ("antenna violations", "unrouted nets"):
        if name not in counts:
            raise ReportError(f"{path} gives no count of {name}")
    if listed != counts["unrouted nets"]:
        raise ReportError(f"{path} lists {listed} unrouted nets but counts {counts['unrouted nets']}")
    return counts


def figures(folder, drc_report):
    """setup_slack_ns, hold_slack_ns and violations of the routed layout."""
    setup, setup_corner = worst_slack_ns(folder, "setup")
    hold, hold_corner = worst_slack_ns(folder, "hold")
    print(f"flow_report: worst setup slack at the {setup_corner} corner, worst hold slack at the {hold_corner} corner")

    drc = drc_count(drc_report)
    counts = violation_counts(Path(folder) / "violations.rpt")
    print(f"flow_report: {drc} routing DRC, {counts['antenna violations']} antenna, "
          f"{counts['unrouted nets']} unrouted")
    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "violations": drc + counts["antenna violations"] + counts["unrouted nets"],
    }


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 2:
        print("usage: python3 -m botbuf.flow_report FINAL_FOLDER DRC_REPORT", file=sys.stderr)
        return 2
    try:
        result = figures(*arguments)
    except ReportError as problem:
        print(f"flow_report: {problem}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"violations = {result['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
