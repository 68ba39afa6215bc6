#!/usr/bin/env python3
"""Auto-zero model against transistors: one mid-scale frame of the whole channel."""

import json
from pathlib import Path

import blocks
from fpn import environment
from pixel import (HALF_SCALE, PixelError, code, continuous_code, crossing_time, photocurrent_for,
                   pixel_to_dict)


def frame(header, netlist, folder, photocurrent):
    """Held code and crossing of one whole-channel frame at photocurrent."""
    figures = blocks.run_deck(blocks.write_deck("frame_az.spice", folder, header, netlist,
                                                {"photocurrent": photocurrent}, channel="channel_az", logic=True),
                              ["transistor_code", "transistor_cycles", "transistor_crossing_cycles",
                               "gate_fall_s", "cross_settled"])
    held = figures["transistor_code"]
    if held != int(held) or not 0 <= held <= 255 or figures["transistor_cycles"] < 1:
        raise PixelError(f"the frame gave code {held} after {figures['transistor_cycles']} cycles, "
                         "so it did not finish")
    if figures["transistor_crossing_cycles"] * 1e-6 + figures["gate_fall_s"] < figures["cross_settled"]:
        raise PixelError("the frame's last rise of cross came before the step had settled")
    return figures


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))

    pixel = blocks.measure_auto_zero(header, netlist, folder / "blocks").pixel
    photocurrent = photocurrent_for(pixel, HALF_SCALE)
    predicted = code(pixel, photocurrent)
    transistors = frame(header, netlist, folder, photocurrent)
    held = int(transistors["transistor_code"])

    (folder / "pixel.json").write_text(json.dumps({
        "photocurrent": photocurrent, "model_code": predicted, "transistor_code": held,
        "nominal": pixel_to_dict(pixel)}, indent=1))
    blocks.print_figures({
        "code_error": abs(held - predicted),
        "model_code": predicted,
        "model_continuous_code": continuous_code(pixel, photocurrent),
        "model_crossing_cycles": crossing_time(pixel, photocurrent) * pixel.fclk,
        "transistor_code": held,
        "transistor_crossing_cycles": transistors["transistor_crossing_cycles"],
        "photocurrent_na": photocurrent * 1e9,
        "qfs_fc": photocurrent * HALF_SCALE / pixel.fclk * 1e15,
    })


if __name__ == "__main__":
    blocks.run_command("agreement_az", main)
