#!/usr/bin/env python3
"""Auto-zero mode's comparator FPN of one mismatch sample, and the other terms beside it."""

import json
import math
import os
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

import blocks
from fpn import dark_nonuniformity, environment
from pixel import FULL_SCALE, HALF_SCALE, PixelError, code_change_pct, continuous_code, photocurrent_for, pixel_to_dict

FRAME_SECONDS = 255e-6


def terms(nominal, sample, dark_offset):
    """Code changes at half scale from each of the sample's own parameters."""
    photocurrent = photocurrent_for(nominal, HALF_SCALE)
    changed = {
        "mid": replace(nominal, offset=sample.offset, delay=sample.delay, drift=sample.drift),
        "gain": replace(nominal, coupling_ratio=sample.coupling_ratio),
        "kick": replace(nominal, kick=sample.kick, gate_kick=sample.gate_kick),
        "reset": replace(nominal, reset=sample.reset),
        "cd": replace(nominal, node=sample.node),
        "dark": replace(nominal, dark_offset=dark_offset),
        "total": replace(sample, dark_offset=dark_offset),
    }
    return photocurrent, {name: code_change_pct(nominal, pixel, photocurrent) for name, pixel in changed.items()}


def ground_sensitivity(pixel, photocurrent, ground=1e-3):
    """Mid-scale code change for the channel's ground held 1 mV high through the frame, in LSB."""
    raised = replace(pixel, vstep=pixel.vstep - ground)
    return (continuous_code(raised, photocurrent) - continuous_code(pixel, photocurrent)) / (ground * 1e3)


def figures_of(sample, nominal, dark, dark_offset):
    photocurrent, changes = terms(nominal.pixel, sample.pixel, dark_offset)
    pixel = sample.pixel
    raw = sample.figures
    vd0 = pixel.reset.level(0.0)
    trip = raw["sampled_v"] - pixel.drop
    return {
        "dn_mid_pct": changes["mid"],
        "dn_gain_pct": changes["gain"],
        "dn_kick_pct": changes["kick"],
        "dn_reset_pct": changes["reset"],
        "dn_cd_pct": changes["cd"],
        "dn_dark_pct": changes["dark"],
        "dn_total_pct": changes["total"],
        "code_mid": continuous_code(replace(pixel, dark_offset=dark_offset), photocurrent),
        "photocurrent_mid_na": photocurrent * 1e9,
        "qfs_fc": photocurrent * HALF_SCALE / pixel.fclk * 1e15,
        "coupling_input": raw["coupling_input"],
        "coupling_reference": raw["coupling_reference"],
        "coupling_ratio": pixel.coupling_ratio,
        "drop_v": pixel.drop,
        "offset_mv": pixel.offset * 1e3,
        "offset_change_mv": (pixel.offset - nominal.pixel.offset) * 1e3,
        "kick_mv": pixel.kick * 1e3,
        "gate_kick_mv": pixel.gate_kick * 1e3,
        "drift_frame_mv": pixel.drift * FRAME_SECONDS * 1e3,
        "delay_ns": pixel.delay * 1e9,
        "vd0_v": vd0,
        "sampled_dark_v": raw["sampled_dark_v"],
        "clamp_v": pixel.clamp,
        "cd_ff": pixel.node.charge(trip, vd0) / (vd0 - trip) * 1e15,
        "dark_current_fa": dark * 1e15,
        "ground_static_lsb_per_mv": ground_sensitivity(pixel, photocurrent),
    }


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)

    sample = blocks.measure_auto_zero(header, netlist, folder / "sample")
    nominal_path, has_mismatch = blocks.nominal_header(header, folder)
    nominal = blocks.measure_auto_zero(nominal_path, netlist, folder / "nominal") if has_mismatch else sample

    # The bench photodiode has no mismatch of its own, so a pixel's dark
    # current is drawn from the sample's seed with the budget's nonuniformity.
    dark = blocks.photodiode_dark_current(sample.figures)
    draw = np.random.default_rng(seed).standard_normal() if has_mismatch else 0.0
    dark_offset = dark_nonuniformity() * draw * dark

    figures = figures_of(sample, nominal, dark, dark_offset)
    (folder / "pixel.json").write_text(json.dumps({
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "seed": seed,
        "mismatch": has_mismatch,
        "dark_current": dark,
        "dark_offset": dark_offset,
        "sample": pixel_to_dict(sample.pixel),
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
        print(f"model_az: error: {error}", file=sys.stderr)
        sys.exit(1)
