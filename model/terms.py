#!/usr/bin/env python3
"""Ground terms and temporal noise of both modes at one corner, from block runs."""

import json
import os
from pathlib import Path

import blocks
import ground
import noise
from fpn import environment

SUFFIXES = {"specified": "specified", "auto_zero": "az"}


def step_lsb(terms):
    """Code move of a mid-scale channel for the ground step of the array bench."""
    return abs(terms["dynamic_lsb_per_mv"]) * ground.GROUND_OFFSET * 1e3


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    corner = os.environ.get("SIGNOFF_CORNER", "")

    figures = {}
    for mode, suffix in SUFFIXES.items():
        ground_terms = ground.measure(header, netlist, folder / f"ground_{mode}", mode)
        noise_terms = noise.measure(header, netlist, folder / f"noise_{mode}", mode)
        (folder / f"ground_{mode}.json").write_text(json.dumps({
            "mode": mode, "corner": corner, "fclk_hz": ground.FCLK, "qfs_c": ground.MODES[mode].qfs,
            **ground_terms}, indent=1))
        (folder / f"noise_{mode}.json").write_text(json.dumps({"mode": mode, "corner": corner, **noise_terms},
                                                              indent=1))
        figures.update({f"{name}_{suffix}": value for name, value in {**ground_terms, **noise_terms}.items()})
        figures[f"ground_step_{suffix}_lsb"] = step_lsb(ground_terms)

    blocks.print_figures(figures)


if __name__ == "__main__":
    blocks.run_command("terms", main)
