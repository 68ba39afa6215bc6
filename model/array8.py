#!/usr/bin/env python3
"""Eight-channel column array: the transistor bench against the model's lumped column, corner by corner."""

import argparse
import re
import sys
from pathlib import Path

import arrays
import blocks

DECK = Path(__file__).resolve().parents[1] / "benches" / "array8.spice"
MODES = {"specified": "spec", "auto_zero": "az"}

# The return is taken with the bench's typical swing across it, since the
# kit's poly resistor moves with its voltage.
SWING = 0.07

# The model meets the bench within 0.2 LSB or within 20 % of its droop.
AGREEMENT_LSB = 0.2
AGREEMENT_SHARE = 0.2


def bench_figures(folder):
    """Droop, swing and sequence faults of one corner's transistor run."""
    path = Path(folder) / "run.log"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise arrays.ArrayError(f"{path}: not found; run make array8 first") from None
    names = ["sequence_faults"] + [f"{kind}_{mode}_{unit}" for mode in MODES.values()
                                   for kind, unit in (("droop", "lsb"), ("swing", "mv"))]
    try:
        figures = blocks.parse_figures(text, names)
    except blocks.BlockRunError as error:
        raise arrays.ArrayError(f"{path}: {error}") from None
    if figures["sequence_faults"] != 0:
        raise arrays.ArrayError(f"{path}: {figures['sequence_faults']:.0f} sequence faults, so its droop is void")
    return figures


def return_length(deck=DECK):
    found = re.findall(r"(?m)^\.param ground_length=(\S+)\s*$", Path(deck).read_text())
    if len(found) != 1:
        raise arrays.ArrayError(f"{deck}: expected one ground_length, found {len(found)}")
    return float(found[0])


def return_resistance(header, netlist, folder, length):
    """The bench's return at the header's corner, from an op run of the kit's resistor."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    deck = blocks.write_deck("column_return.spice", folder, header, netlist, {"length": length, "volts": SWING},
                             channel=None)
    try:
        ohms = blocks.run_deck(deck, ["return_ohms"])["return_ohms"]
    except blocks.BlockRunError as error:
        raise arrays.ArrayError(str(error)) from None
    if not ohms > 0:
        raise arrays.ArrayError(f"{deck}: the return reads {ohms} ohm")
    return ohms


def agrees(model, bench):
    difference = abs(abs(model) - abs(bench))
    return difference <= AGREEMENT_LSB or difference <= AGREEMENT_SHARE * abs(bench)


def compare(terms, figures, resistance):
    """The model's column for one mode against the bench's figures at its corner."""
    suffix = MODES[terms.mode]
    column = arrays.lumped_column(terms, resistance)
    model, bench = abs(column.droop_lsb), figures[f"droop_{suffix}_lsb"]
    return {"model_droop_lsb": model, "bench_droop_lsb": bench,
            "model_swing_mv": column.swing * 1e3, "bench_swing_mv": figures[f"swing_{suffix}_mv"],
            "resistance_ohm": column.resistance, "agrees": agrees(model, bench)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, required=True, help="the array8 bench's folder, one subfolder a corner")
    parser.add_argument("--params", type=Path, nargs="+", required=True,
                        help="ground_*.json of the same corners, beside the header and netlist of their run")
    arguments = parser.parse_args(argv)

    try:
        length = return_length()
        rows = []
        for path in arguments.params:
            terms = arrays.read_terms(path)
            folder = path.parent
            resistance = return_resistance(folder / "header.spice", folder / "cells.spice",
                                           folder / f"return_{terms.mode}", length)
            rows.append((terms, compare(terms, bench_figures(arguments.run / terms.corner), resistance)))
    except arrays.ArrayError as error:
        print(f"array8: error: {error}", file=sys.stderr)
        return 1

    print(f"Eight channels a mode on {length} um of res_high_po_0p35 ({SWING * 1e3:.0f} mV across it), "
          "transistors against the model's column")
    print("| Corner | Mode | Return | Swing, bench / model | Droop, bench / model | Within 0.2 LSB or 20 % |")
    print("|---|---|---|---|---|---|")
    for terms, row in sorted(rows, key=lambda item: (item[0].corner, item[0].mode)):
        print(f"| {terms.corner} | {terms.mode} | {row['resistance_ohm']:.0f} ohm | "
              f"{row['bench_swing_mv']:.1f} / {row['model_swing_mv']:.1f} mV | "
              f"{row['bench_droop_lsb']:.3f} / {row['model_droop_lsb']:.3f} LSB | {'yes' if row['agrees'] else 'no'} |")
    missed = sum(not row["agrees"] for _, row in rows)
    print(f"model_disagreements = {missed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
