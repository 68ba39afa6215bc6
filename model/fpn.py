#!/usr/bin/env python3
"""Comparator-induced FPN of one mismatch sample, and the other terms beside it."""

import json
import math
import os
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np

import blocks
from pixel import (FULL_SCALE, HALF_SCALE, PixelError, code_change_pct, continuous_code,
                   photocurrent_for, pixel_to_dict)

BUDGET = Path(__file__).with_name("budget.toml")


def dark_nonuniformity():
    with BUDGET.open("rb") as handle:
        return float(tomllib.load(handle)["dark_current"]["nonuniformity"])


def terms(nominal, sample, dark_offset):
    """Code changes at half scale from each of the sample's own parameters."""
    photocurrent = photocurrent_for(nominal, HALF_SCALE)
    changed = {
        "mid": replace(nominal, threshold=sample.threshold, delay=sample.delay),
        "reset": replace(nominal, reset=sample.reset),
        "cd": replace(nominal, node=sample.node),
        "dark": replace(nominal, dark_offset=dark_offset),
        "total": replace(sample, dark_offset=dark_offset),
    }
    return photocurrent, {name: code_change_pct(nominal, pixel, photocurrent) for name, pixel in changed.items()}


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise blocks.BlockRunError(f"{name} is not set; run this through signoff")
    return value


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)

    sample = blocks.measure(header, netlist, folder / "sample")
    nominal_path, has_mismatch = blocks.nominal_header(header, folder)
    nominal = blocks.measure(nominal_path, netlist, folder / "nominal", noise=False) if has_mismatch else sample

    # The bench photodiode has no mismatch of its own, so a pixel's dark
    # current is drawn from the sample's seed with the budget's nonuniformity.
    dark = blocks.photodiode_dark_current(sample.figures)
    draw = np.random.default_rng(seed).standard_normal() if has_mismatch else 0.0
    dark_offset = dark_nonuniformity() * draw * dark

    photocurrent, changes = terms(nominal.pixel, sample.pixel, dark_offset)
    pixel = sample.pixel
    # A threshold error of dv moves the crossing by CD dv / I.
    code_per_volt = pixel.fclk * pixel.node.cd(pixel.threshold) / photocurrent
    noise = sample.figures["input_noise_v"]
    vd0 = pixel.reset.level(0.0)

    figures = {
        "dn_mid_pct": changes["mid"],
        "dn_reset_pct": changes["reset"],
        "dn_cd_pct": changes["cd"],
        "dn_dark_pct": changes["dark"],
        "dn_total_pct": changes["total"],
        "code_mid": continuous_code(replace(pixel, dark_offset=dark_offset), photocurrent),
        "photocurrent_mid_na": photocurrent * 1e9,
        "qfs_fc": photocurrent * HALF_SCALE / pixel.fclk * 1e15,
        "offset_mv": (pixel.threshold - nominal.pixel.threshold) * 1e3,
        "threshold_mv": (pixel.threshold - blocks.VREF) * 1e3,
        "delay_ns": pixel.delay * 1e9,
        "vd0_v": vd0,
        "vd0_drop_mid_mv": (vd0 - pixel.reset.level(photocurrent)) * 1e3,
        "feedthrough_mv": pixel.reset.feedthrough * 1e3,
        "cd_ff": pixel.node.charge(pixel.threshold, vd0) / (vd0 - pixel.threshold) * 1e15,
        "leakage_fa": pixel.node.dark_current(vd0) * 1e15,
        "dark_current_fa": dark * 1e15,
        "noise_estimate_uv": noise * 1e6,
        "code_noise_estimate_lsb": noise * code_per_volt,
    }
    (folder / "pixel.json").write_text(json.dumps({
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "seed": seed,
        "mismatch": has_mismatch,
        "dark_current": dark,
        "dark_offset": dark_offset,
        "sample": pixel_to_dict(pixel),
        "nominal": pixel_to_dict(nominal.pixel),
    }, indent=1))
    for name, value in figures.items():
        if not math.isfinite(value):
            raise PixelError(f"{name} = {value} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockRunError, PixelError, OSError, KeyError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        sys.exit(1)
