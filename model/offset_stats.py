#!/usr/bin/env python3
"""Offset statistics of a mismatch run of the offset bench."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy.stats import chi2

ROW = "offset_sigma"
FIGURE = "vos_mv"
CONFIDENCE = 0.95

WHERE = re.compile(r"^(?P<corner>[^,]+), sigma of (?P<count>\d+) samples$")
RUN_FOLDER = re.compile(r"^(?P<corner>.+)_sample_(?P<sample>\d+)$")
MEASURE = re.compile(rf"^\s*{FIGURE}\s*=\s*(?P<value>\S+)", re.MULTILINE)


class OffsetDataError(ValueError):
    """A run folder, its table or one of its sample logs is missing or garbled."""


# Statistics

def sample_sigma(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise OffsetDataError(f"a sigma needs at least 2 samples, got {values.size}")
    return float(np.std(values, ddof=1))


def sigma_interval(sigma, count, confidence=CONFIDENCE):
    """Two-sided interval of the true sigma from the chi-square distribution."""
    if count < 2:
        raise OffsetDataError(f"a sigma interval needs at least 2 samples, got {count}")
    freedom = count - 1
    tail = (1 - confidence) / 2
    low = sigma * math.sqrt(freedom / chi2.ppf(1 - tail, freedom))
    high = sigma * math.sqrt(freedom / chi2.ppf(tail, freedom))
    return low, high


def worst_sample(values):
    """Sample with the largest offset magnitude, as (sample, signed value)."""
    if not values:
        raise OffsetDataError("no samples to pick the worst from")
    return max(sorted(values.items()), key=lambda item: abs(item[1]))


# Reading a run folder

def as_float(text, where):
    try:
        value = float(text)
    except ValueError:
        raise OffsetDataError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise OffsetDataError(f"{where}: {text!r} is not finite")
    return value


def read_table(folder):
    """Sample count and sigma of each corner, from spec/values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    try:
        with path.open(newline="") as handle:
            rows = list(csv.DictReader(handle))
    except FileNotFoundError:
        raise OffsetDataError(f"{path}: not found, so the offset run has not finished") from None

    columns = {"row", "where", "value"}
    if not rows or not columns <= set(rows[0]):
        raise OffsetDataError(f"{path}: expected the columns {sorted(columns)} and at least one row")

    table = {}
    for row in rows:
        if row["row"] != ROW:
            continue
        match = WHERE.match(row["where"] or "")
        if not match:
            raise OffsetDataError(f"{path}: cannot read corner and sample count from {row['where']!r}")
        table[match["corner"]] = {
            "count": int(match["count"]),
            "sigma": as_float(row["value"], f"{path}, {ROW} at {match['corner']}"),
        }
    if not table:
        raise OffsetDataError(f"{path}: no {ROW} row, so the run had no mismatch samples")
    return table


def read_samples(folder, corner):
    """Offset of every sample at one corner, from the runs' own logs."""
    runs = Path(folder) / "spec" / "offset"
    values = {}
    for run in sorted(runs.glob(f"{corner}_sample_*")):
        match = RUN_FOLDER.match(run.name)
        if not match or match["corner"] != corner:
            continue
        log = run / "run.log"
        try:
            text = log.read_text(errors="replace")
        except FileNotFoundError:
            raise OffsetDataError(f"{log}: not found") from None
        found = MEASURE.findall(text)
        if len(found) != 1:
            raise OffsetDataError(f"{log}: expected one {FIGURE} line, found {len(found)}")
        values[int(match["sample"])] = as_float(found[0], f"{log}, {FIGURE}")
    return values


def summarize(folder):
    table = read_table(folder)
    summary = []
    for corner, entry in table.items():
        values = read_samples(folder, corner)
        if len(values) != entry["count"]:
            raise OffsetDataError(
                f"{folder}: {corner} has {len(values)} sample logs but the table counts {entry['count']}")

        # The logs print five digits, so a mismatch beyond that is another run.
        sigma = sample_sigma(list(values.values()))
        if not math.isclose(sigma, entry["sigma"], rel_tol=1e-4, abs_tol=1e-6):
            raise OffsetDataError(
                f"{folder}: {corner} sigma from the logs is {sigma:.6g} mV but the table has {entry['sigma']:.6g} mV")

        low, high = sigma_interval(sigma, len(values))
        sample, value = worst_sample(values)
        summary.append({
            "corner": corner,
            "samples": len(values),
            "mean": float(np.mean(list(values.values()))),
            "sigma": sigma,
            "low": low,
            "high": high,
            "worst_sample": sample,
            "worst": value,
        })
    return summary


def markdown(summary):
    lines = [
        "| Corner | Samples | Mean (mV) | Sigma (mV) | Sigma, 95 % interval (mV) | Worst sample | Its offset (mV) |",
        "|---|---|---|---|---|---|---|",
    ]
    for entry in summary:
        lines.append(
            f"| {entry['corner']} | {entry['samples']} | {entry['mean']:.3f} "
            f"| {entry['sigma']:.3f} | {entry['low']:.3f} to {entry['high']:.3f} "
            f"| {entry['worst_sample']} | {entry['worst']:.2f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="out folder of signoff sim on the offset bench with samples")
    arguments = parser.parse_args(argv)
    try:
        print(markdown(summarize(arguments.folder)))
    except OffsetDataError as error:
        print(f"offset_stats: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
