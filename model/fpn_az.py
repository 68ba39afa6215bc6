#!/usr/bin/env python3
"""Auto-zero mode's comparator FPN of one mismatch sample, and the other terms beside it."""

from dataclasses import replace

import blocks
import fpn
from pixel import continuous_code

FRAME_SECONDS = 255e-6


def terms(nominal, sample, dark_offset):
    """The auto-zero mode's code changes: the comparator's, the step's gain and the kicks, then the pixel stack's."""
    return fpn.code_changes(nominal, sample, dark_offset, {
        "mid": replace(nominal, offset=sample.offset, delay=sample.delay, drift=sample.drift),
        "gain": replace(nominal, coupling_ratio=sample.coupling_ratio),
        "kick": replace(nominal, kick=sample.kick, gate_kick=sample.gate_kick),
    })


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
        **fpn.mid_scale_figures(pixel, dark_offset, photocurrent, changes),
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
    run = fpn.run_sample(blocks.measure_auto_zero, blocks.measure_auto_zero)
    figures = figures_of(run.sample, run.nominal, run.dark, run.dark_offset)
    run.write_pixel()
    blocks.print_figures(figures)


if __name__ == "__main__":
    blocks.run_command("model_az", main)
