#!/usr/bin/env python3
"""Auto-zero model's whole-pixel FPN against the whole channel's, over the same mismatch samples."""

import re
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

import blocks
from agreement_az import frame
from fpn import environment
from fpn_az import terms
from pixel import FULL_SCALE, HALF_SCALE, PixelError, crossing_time, photocurrent_for

# Seeds of the samples, and the workers that run them side by side
SEEDS = range(1, 17)
WORKERS = 2
TERMS = ("mid", "gain", "kick", "reset", "cd")


def sample_header(header, folder, seed):
    """The kit header with mismatch on and its own seed."""
    text = Path(header).read_text()
    text, switched = re.subn(r"(?m)^\.param MC_MM_SWITCH=\d\s*$", ".param MC_MM_SWITCH=1", text)
    text, seeded = re.subn(r"(?m)^\.option seed=\d+\s*$", f".option seed={seed}", text)
    if switched != 1 or seeded != 1:
        raise blocks.BlockRunError(f"{header}: no single mismatch switch and seed to set")
    path = Path(folder) / "header.spice"
    path.write_text(text)
    return path


def run_sample(header, netlist, folder, seed, photocurrent):
    """The model's pixel and the whole channel's crossing, for one seed."""
    folder = Path(folder) / f"seed_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    path = sample_header(header, folder, seed)
    pixel = blocks.measure_auto_zero(path, netlist, folder / "blocks").pixel
    crossing = frame(path, netlist, folder, photocurrent)["transistor_crossing_cycles"]
    return pixel, crossing


def sigma_pct(cycles):
    return 100.0 * float(np.std(cycles, ddof=1)) / FULL_SCALE


def compare(nominal, pixels, crossings, photocurrent):
    """Sigmas of the model's and the channel's crossings, and of each model term."""
    model = [crossing_time(pixel, photocurrent) * pixel.fclk for pixel in pixels]
    with np.errstate(invalid="ignore", divide="ignore"):
        correlation = float(np.corrcoef(model, crossings)[0, 1])
    figures = {
        "model_fpn_pct": sigma_pct(model),
        "channel_fpn_pct": sigma_pct(crossings),
        "largest_difference_cycles": float(np.max(np.abs(
            (np.array(model) - np.mean(model)) - (np.array(crossings) - np.mean(crossings))))),
        "correlation": correlation,
    }
    if figures["channel_fpn_pct"] <= 0:
        raise PixelError("the whole channel's crossings do not spread, so no ratio can be taken")
    figures["fpn_agreement_pct"] = 100.0 * abs(figures["model_fpn_pct"] / figures["channel_fpn_pct"] - 1)
    for name in TERMS:
        changes = [terms(nominal, pixel, 0.0)[1][name] for pixel in pixels]
        figures[f"{name}_fpn_pct"] = float(np.std(changes, ddof=1))
    return figures


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))

    nominal_path, _ = blocks.nominal_header(header, folder)
    nominal = blocks.measure_auto_zero(nominal_path, netlist, folder / "nominal").pixel
    photocurrent = photocurrent_for(nominal, HALF_SCALE)

    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        runs = list(pool.map(run_sample, *zip(*[(header, netlist, folder, seed, photocurrent) for seed in SEEDS])))
    pixels = [pixel for pixel, _ in runs]
    crossings = [crossing for _, crossing in runs]
    for seed, pixel, crossing in zip(SEEDS, pixels, crossings):
        print(f"seed {seed}: model {crossing_time(pixel, photocurrent) * pixel.fclk:.4f} cycles, "
              f"channel {crossing:.4f} cycles")

    figures = {"samples": len(pixels), "photocurrent_mid_na": photocurrent * 1e9,
               **compare(nominal, pixels, crossings, photocurrent)}
    blocks.print_figures(figures)


if __name__ == "__main__":
    blocks.run_command("fpn_agreement_az", main)
