#!/usr/bin/env python3
"""Comparator-induced FPN of one mismatch sample, and the other terms beside it."""

import json
import os
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

import blocks
from pixel import (HALF_SCALE, code_change_pct, continuous_code,
                   photocurrent_for, pixel_to_dict)

BUDGET = Path(__file__).with_name("budget.toml")


def dark_nonuniformity():
    with BUDGET.open("rb") as handle:
        return float(tomllib.load(handle)["dark_current"]["nonuniformity"])


def code_changes(nominal, sample, dark_offset, comparator):
    """Code changes at half scale from each of the sample's own parameters.

    comparator maps each of the mode's own terms to the nominal pixel with
    that term of the sample; the pixel stack's terms are the same in both modes.
    """
    photocurrent = photocurrent_for(nominal, HALF_SCALE)
    changed = {
        **comparator,
        "reset": replace(nominal, reset=sample.reset),
        "cd": replace(nominal, node=sample.node),
        "dark": replace(nominal, dark_offset=dark_offset),
        "total": replace(sample, dark_offset=dark_offset),
    }
    return photocurrent, {name: code_change_pct(nominal, pixel, photocurrent) for name, pixel in changed.items()}


def terms(nominal, sample, dark_offset):
    """The specified mode's code changes: the comparator's threshold and delay, then the pixel stack's."""
    return code_changes(nominal, sample, dark_offset,
                        {"mid": replace(nominal, threshold=sample.threshold, delay=sample.delay)})


def mid_scale_figures(pixel, dark_offset, photocurrent, changes):
    """Each code change as dn_<term>_pct, then the sample's mid-scale code, photocurrent and full-scale charge."""
    return {
        **{f"dn_{name}_pct": change for name, change in changes.items()},
        "code_mid": continuous_code(replace(pixel, dark_offset=dark_offset), photocurrent),
        "photocurrent_mid_na": photocurrent * 1e9,
        "qfs_fc": photocurrent * HALF_SCALE / pixel.fclk * 1e15,
    }


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise blocks.BlockRunError(f"{name} is not set; run this through signoff")
    return value


@dataclass(frozen=True)
class SampleRun:
    """One mismatch sample's block runs, the corner's nominal runs and the sample's dark current."""
    folder: Path
    seed: int
    has_mismatch: bool
    sample: blocks.Measured
    nominal: blocks.Measured
    dark: float
    dark_offset: float

    def write_pixel(self):
        """Keeps both pixels in the run folder as pixel.json."""
        (self.folder / "pixel.json").write_text(json.dumps({
            "corner": os.environ.get("SIGNOFF_CORNER", ""),
            "seed": self.seed,
            "mismatch": self.has_mismatch,
            "dark_current": self.dark,
            "dark_offset": self.dark_offset,
            "sample": pixel_to_dict(self.sample.pixel),
            "nominal": pixel_to_dict(self.nominal.pixel),
        }, indent=1))


def run_sample(measure_sample, measure_nominal):
    """Runs a mode's blocks on signoff's sample, and again with the kit's mismatch off for the nominal pixel."""
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)

    sample = measure_sample(header, netlist, folder / "sample")
    nominal_path, has_mismatch = blocks.nominal_header(header, folder)
    nominal = measure_nominal(nominal_path, netlist, folder / "nominal") if has_mismatch else sample

    # The bench photodiode has no mismatch of its own, so a pixel's dark
    # current is drawn from the sample's seed with the budget's nonuniformity.
    dark = blocks.photodiode_dark_current(sample.figures)
    draw = np.random.default_rng(seed).standard_normal() if has_mismatch else 0.0
    return SampleRun(folder, seed, has_mismatch, sample, nominal, dark, dark_nonuniformity() * draw * dark)


def main():
    run = run_sample(blocks.measure,
                     lambda header, netlist, folder: blocks.measure(header, netlist, folder, noise=False))
    sample, nominal, dark, dark_offset = run.sample, run.nominal, run.dark, run.dark_offset

    photocurrent, changes = terms(nominal.pixel, sample.pixel, dark_offset)
    pixel = sample.pixel
    # A threshold error of dv moves the crossing by CD dv / I.
    code_per_volt = pixel.fclk * pixel.node.cd(pixel.threshold) / photocurrent
    noise = sample.figures["input_noise_v"]
    vd0 = pixel.reset.level(0.0)

    figures = {
        **mid_scale_figures(pixel, dark_offset, photocurrent, changes),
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
    run.write_pixel()
    blocks.print_figures(figures)


if __name__ == "__main__":
    blocks.run_command("model", main)
