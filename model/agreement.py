#!/usr/bin/env python3
"""Model against transistors: one mid-scale frame of the whole channel."""

import json
import sys
from pathlib import Path

import blocks
from fpn import environment
from pixel import HALF_SCALE, PixelError, code, continuous_code, photocurrent_for, pixel_to_dict


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))

    measured = blocks.measure(header, netlist, folder / "blocks", noise=False)
    pixel = measured.pixel
    photocurrent = photocurrent_for(pixel, HALF_SCALE)
    predicted = code(pixel, photocurrent)

    frame = blocks.run_deck(blocks.write_deck("frame.spice", folder, header, netlist,
                                              {"photocurrent": photocurrent}, logic=True),
                            ["transistor_code", "transistor_cycles"])
    held = frame["transistor_code"]
    if held != int(held) or not 0 <= held <= 255 or frame["transistor_cycles"] < 1:
        raise PixelError(f"the frame gave code {held} after {frame['transistor_cycles']} cycles, "
                         "so it did not finish")

    (folder / "pixel.json").write_text(json.dumps({
        "photocurrent": photocurrent, "model_code": predicted, "transistor_code": int(held),
        "nominal": pixel_to_dict(pixel)}, indent=1))
    print(f"code_error = {abs(int(held) - predicted)}")
    print(f"model_code = {predicted}")
    print(f"model_continuous_code = {continuous_code(pixel, photocurrent):.6g}")
    print(f"transistor_code = {int(held)}")
    print(f"photocurrent_na = {photocurrent * 1e9:.6g}")
    print(f"qfs_fc = {photocurrent * HALF_SCALE / pixel.fclk * 1e15:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockRunError, PixelError, OSError) as error:
        print(f"agreement: error: {error}", file=sys.stderr)
        sys.exit(1)
