"""Figures from the OpenROAD flow's reports and our own timing of tomtick_ctrl."""

import argparse
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

PLATFORM = "sky130hd"
DESIGN = "tomtick_ctrl"
VARIANT = "base"
CORNERS = ("slow", "fast")

class ReportError(Exception):
    pass


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: report not found")
    return path.read_text()


def _last_count(text, pattern, what, source):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if not found:
        raise ReportError(f"{source}: no line gives {what}")
    return int(found[-1])


# Detailed router

def router_markers(text, source="router DRC report"):
    """Count the markers in the detailed router's DRC report.

    The router writes an empty report when the layout is clean. Every marker
    starts with a 'violation type:' line and carries indented detail lines.
    """
    count = 0
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        if re.match(r"violation type:\s*\S", line):
            count += 1
        elif count == 0 or not line[0].isspace():
            raise ReportError(f"{source}:{number}: unexpected line {line.strip()!r}")
    return count


def router_log_violations(text, source="router log"):
    return _last_count(
        text, r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$",
        "the router's violation count", source)


def antenna_violations(text, source="router log"):
    return _last_count(
        text, r"^\[INFO ANT-0002\] Found (\d+) net violations",
        "the antenna net violation count", source)


def routing_violations(report_text, log_text):
    """Router DRC markers, checked against the router's own last count."""
    markers = router_markers(report_text)
    logged = router_log_violations(log_text)
    if markers != logged:
        raise ReportError(
            f"router DRC report has {markers} markers, its log counts {logged}")
    return markers


# KLayout DRC

def klayout_markers(text, source="KLayout DRC database"):
    """Count the items of a KLayout report database (.lyrdb)."""
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"{source}: not readable XML ({error})") from None
    items = database.find("items")
    if database.tag != "report-database" or items is None:
        raise ReportError(f"{source}: no <items> section")
    return len(items.findall("item"))


# Final report

ELECTRICAL = ("max slew", "max fanout", "max cap")


def electrical_violations(text, source="final report"):
    """Sum the slew, fanout and capacitance violation counts."""
    total = 0
    for kind in ELECTRICAL:
        total += _last_count(
            text, rf"^{kind} violation count (\d+)\s*$",
            f"the {kind} violation count", source)
    return total


# Timing

def worst_slacks(text, source="timing report"):
    """Read (setup, hold) in ns from report_worst_slack -max and -min."""
    slacks = {}
    for side in ("max", "min"):
        found = re.findall(rf"^worst slack {side}\s+(\S+)\s*$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise ReportError(
                f"{source}: expected one 'worst slack {side}' line, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise ReportError(f"{source}: slack {found[0]!r} is not a number") from None
        # An infinite slack means that nothing was timed, never a pass.
        if not math.isfinite(value):
            raise ReportError(f"{source}: no constrained path ({side} slack {found[0]})")
        slacks[side] = value
    return slacks["max"], slacks["min"]


def worst_over_corners(slacks):
    """From {corner: (setup, hold)}, the worst setup and hold with their corners."""
    if not slacks:
        raise ReportError("no corner was timed")
    setup_corner = min(slacks, key=lambda corner: slacks[corner][0])
    hold_corner = min(slacks, key=lambda corner: slacks[corner][1])
    return {
        "setup": (slacks[setup_corner][0], setup_corner),
        "hold": (slacks[hold_corner][1], hold_corner),
    }


# Work folder

def figures(work, corners=CORNERS):
    work = Path(work)
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    route_log = read_report(logs / "5_2_route.log")

    violations = (
        routing_violations(read_report(reports / "5_route_drc.rpt"), route_log)
        + antenna_violations(route_log)
        + electrical_violations(read_report(reports / "6_finish.rpt"))
        + klayout_markers(read_report(reports / "6_drc.lyrdb")))

    slacks = {}
    for corner in corners:
        path = work / "timing" / f"{corner}.rpt"
        slacks[corner] = worst_slacks(read_report(path), source=str(path))
    worst = worst_over_corners(slacks)
    return violations, worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="the flow's work folder")
    parser.add_argument("corners", nargs="*", default=CORNERS, help="the timed corners")
    arguments = parser.parse_args(argv)
    try:
        violations, worst = figures(arguments.work, arguments.corners)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    setup, setup_corner = worst["setup"]
    hold, hold_corner = worst["hold"]
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"worst setup at the {setup_corner} corner, worst hold at the {hold_corner} corner")
    return 0


if __name__ == "__main__":
    sys.exit(main())
