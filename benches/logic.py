#!/usr/bin/env python3
"""Icarus bench of the conversion control against the model's vectors."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "benches" / "tomtick_ctrl_tb.sv", ROOT / "rtl" / "tomtick_ctrl.sv"]
VECTORS = ROOT / "tests" / "cases" / "logic_vectors.txt"
TIMEOUT = 300
SHOWN_MISMATCHES = 20

SUMMARY = ("vectors", "codes", "reset_checks", "failures", "unknown_bits")
SUMMARY_LINE = re.compile(r"^(?P<name>\w+) = (?P<value>\d+)$")
MISMATCH = re.compile(r"^mismatch edge=\d+ case=\d+ when=(before|falling|after) signal=\w+ "
                      r"expected=\d+ got=\S+$")
UNKNOWN = re.compile(r"^unknown edge=\d+ case=\d+ when=(before|after) bits=(?P<bits>\d+) "
                     r"outputs=[01xzXZ]{14}$")
VECTOR_FIELDS = 13
DONE_FIELD = 11


class LogicReportError(ValueError):
    """The testbench's output or the vector file is missing, garbled or incomplete."""


# Readers

def read_report(text):
    """Summary figures of one testbench run, checked against its own mismatch and unknown lines."""
    figures = {}
    mismatches = 0
    unknown_bits = 0
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line:
            continue
        if MISMATCH.match(line):
            mismatches += 1
            continue
        match = UNKNOWN.match(line)
        if match:
            unknown_bits += int(match["bits"])
            continue
        match = SUMMARY_LINE.match(line)
        if match and match["name"] in SUMMARY:
            if match["name"] in figures:
                raise LogicReportError(f"line {number}: {match['name']} given twice")
            figures[match["name"]] = int(match["value"])
            continue
        raise LogicReportError(f"line {number} not understood: {line!r}")

    missing = [name for name in SUMMARY if name not in figures]
    if missing:
        raise LogicReportError(f"summary lacks {', '.join(missing)}")
    if figures["failures"] != mismatches:
        raise LogicReportError(f"failures = {figures['failures']} but {mismatches} mismatch lines")
    if figures["unknown_bits"] != unknown_bits:
        raise LogicReportError(f"unknown_bits = {figures['unknown_bits']} but the unknown lines "
                               f"add up to {unknown_bits}")
    return figures


def count_vectors(text):
    """Rows of the vector file and the held codes among them (the edges where done rises)."""
    rows = 0
    codes = 0
    done_before = 0
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != VECTOR_FIELDS or not all(field.isdigit() for field in fields):
            raise LogicReportError(f"vector line {number} garbled: {line!r}")
        rows += 1
        done = int(fields[DONE_FIELD])
        codes += done and not done_before
        done_before = done
    return rows, codes


def check_coverage(figures, rows, codes):
    if rows == 0 or codes == 0:
        raise LogicReportError("the vector file holds no rows or no held codes")
    if figures["vectors"] != rows:
        raise LogicReportError(f"the bench checked {figures['vectors']} of {rows} vector rows")
    if figures["codes"] != codes:
        raise LogicReportError(f"the bench checked {figures['codes']} of {codes} held codes")
    if figures["reset_checks"] == 0:
        raise LogicReportError("the bench made no reset check")


# Tools

def run(command):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise LogicReportError(f"{command[0]} not found") from None
    except subprocess.TimeoutExpired:
        raise LogicReportError(f"{command[0]} ran past {TIMEOUT} s") from None
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise LogicReportError(f"{command[0]} exited with {result.returncode}")
    return result.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "tomtick_ctrl_tb.vvp"

    try:
        run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image),
             *map(str, SOURCES)])
        output = run(["vvp", "-n", str(image), f"+vectors={VECTORS}"])
        (folder / "vvp.log").write_text(output)
        figures = read_report(output)
        check_coverage(figures, *count_vectors(VECTORS.read_text()))
    except (LogicReportError, OSError) as error:
        sys.exit(f"logic: {error}")

    mismatches = [line for line in output.splitlines() if line.startswith("mismatch")]
    for line in mismatches[:SHOWN_MISMATCHES]:
        print(line, file=sys.stderr)
    for name in ("vectors", "codes", "failures", "unknown_bits"):
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main()
