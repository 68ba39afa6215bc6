#!/usr/bin/env python3
"""Model against transistors: whole-channel frames at mid-scale and four more photocurrents."""

import json
from pathlib import Path

import blocks
from fpn import environment
from pixel import HALF_SCALE, PixelError, code, continuous_code, photocurrent_for, pixel_to_dict


# Codes of the photocurrents beside mid-scale, dark end to bright end
OTHER_CODES = (240, 192, 64, 16)


def frame(header, netlist, folder, photocurrent):
    """Held code of one whole-channel frame at photocurrent."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    figures = blocks.run_deck(blocks.write_deck("frame.spice", folder, header, netlist,
                                                {"photocurrent": photocurrent}, logic=True),
                              ["transistor_code", "transistor_cycles"])
    held = figures["transistor_code"]
    if held != int(held) or not 0 <= held <= 255 or figures["transistor_cycles"] < 1:
        raise PixelError(f"the frame gave code {held} after {figures['transistor_cycles']} cycles, "
                         "so it did not finish")
    return int(held)


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))

    measured = blocks.measure(header, netlist, folder / "blocks", noise=False)
    pixel = measured.pixel
    photocurrent = photocurrent_for(pixel, HALF_SCALE)
    predicted = code(pixel, photocurrent)

    held = frame(header, netlist, folder, photocurrent)

    others = []
    for target in OTHER_CODES:
        current = photocurrent_for(pixel, target)
        others.append((target, current, code(pixel, current), frame(header, netlist, folder / f"code_{target}", current)))
    worst = max([abs(held - predicted)] + [abs(transistor - model) for _, _, model, transistor in others])

    (folder / "pixel.json").write_text(json.dumps({
        "photocurrent": photocurrent, "model_code": predicted, "transistor_code": held,
        "others": [{"target": target, "photocurrent": current, "model_code": model, "transistor_code": transistor}
                   for target, current, model, transistor in others],
        "nominal": pixel_to_dict(pixel)}, indent=1))
    figures = {
        "code_error": abs(held - predicted),
        "model_code": predicted,
        "model_continuous_code": continuous_code(pixel, photocurrent),
        "transistor_code": held,
        "photocurrent_na": photocurrent * 1e9,
        "qfs_fc": photocurrent * HALF_SCALE / pixel.fclk * 1e15,
    }
    for target, current, model, transistor in others:
        figures[f"model_code_{target}"] = model
        figures[f"transistor_code_{target}"] = transistor
    figures["worst_code_error"] = worst
    blocks.print_figures(figures)


if __name__ == "__main__":
    blocks.run_command("agreement", main)
