#!/usr/bin/env python3
"""22 x 22 dark and half-scale frames at ss_cold from the model and the last sign-off run."""

import argparse
import csv
import json
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from pixel import FULL_SCALE, HALF_SCALE, PixelError, code, continuous_code, photocurrent_for, pixel_from_dict

CORNER = "ss_cold"
ROW = "fpn_comparator"
SIZE = 22
SEED = 1
SATURATED = FULL_SCALE - 1
DEFAULT_RUN = Path("build/signoff/tomtick/spec")
WHERE = re.compile(r"^(?P<corner>[^,]+), sigma of (?P<count>\d+) samples$")


class MismatchFileError(ValueError):
    """The run's table or one of its sample files is missing or garbled."""


# Reading the run

def row_sigma(values_csv, row=ROW, corner=CORNER):
    """The row's sigma at the corner, with the number of samples it took."""
    path = Path(values_csv)
    try:
        with path.open(newline="") as handle:
            records = list(csv.DictReader(handle))
    except FileNotFoundError:
        raise MismatchFileError(f"{path}: not found; run signoff run signoff/tomtick.toml first") from None
    except csv.Error as error:
        raise MismatchFileError(f"{path}: not a table ({error})") from None
    for record in records:
        if record.get("row") != row:
            continue
        match = WHERE.match(record.get("where") or "")
        if not match or match.group("corner") != corner:
            continue
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise MismatchFileError(f"{path}: {row} at {corner} has value {record.get('value')!r}") from None
        return value, int(match.group("count"))
    raise MismatchFileError(f"{path}: no {row} sigma at {corner}")


def read_samples(model_folder, count, corner=CORNER):
    """Each sample's pixel, with the corner's nominal pixel, from pixel.json."""
    samples, nominals, dark_offsets = [], [], []
    for number in range(1, count + 1):
        path = Path(model_folder) / f"{corner}_sample_{number}" / "pixel.json"
        try:
            data = json.loads(path.read_text())
            samples.append(pixel_from_dict(data["sample"], f"{path} sample"))
            nominals.append(pixel_from_dict(data["nominal"], f"{path} nominal"))
            dark_offsets.append(float(data["dark_offset"]))
        except FileNotFoundError:
            raise MismatchFileError(f"{path}: not found") from None
        except (json.JSONDecodeError, KeyError, TypeError, ValueError, PixelError) as error:
            raise MismatchFileError(f"{path}: garbled ({error})") from None
    first = nominals[0]
    if any(abs(nominal.threshold - first.threshold) > 1e-6 for nominal in nominals):
        raise MismatchFileError(f"{model_folder}: the samples disagree on the nominal pixel")
    return first, samples, np.array(dark_offsets)


# Mismatch terms

def spreads(nominal, samples, dark_offsets):
    """Sigmas of each pixel quantity over the samples, about their mean."""
    swing = nominal.reset.level(0.0) - nominal.threshold
    charge = nominal.node.charge(nominal.threshold, nominal.reset.level(0.0))
    return {
        "threshold": np.std([pixel.threshold for pixel in samples], ddof=1),
        "delay": np.std([pixel.delay for pixel in samples], ddof=1),
        "reset": np.std([pixel.reset.level(0.0) for pixel in samples], ddof=1),
        "cd": np.std([pixel.node.charge(nominal.threshold, nominal.threshold + swing) / charge
                      for pixel in samples], ddof=1),
        "dark": np.std(dark_offsets, ddof=1),
    }


COMPARATOR_TERMS = ("threshold", "delay")
ALL_TERMS = ("threshold", "delay", "reset", "cd", "dark")


def draw_pixels(nominal, sigmas, terms, size=SIZE, seed=SEED):
    """size x size pixels with the named terms drawn from normal distributions."""
    generator = np.random.default_rng(seed)
    draws = {name: generator.standard_normal((size, size)) for name in ALL_TERMS}
    pixels = np.empty((size, size), dtype=object)
    for row in range(size):
        for column in range(size):
            def deviation(name):
                return sigmas[name] * draws[name][row, column] if name in terms else 0.0
            reset = replace(nominal.reset, end_dark=nominal.reset.end_dark + deviation("reset"))
            pixels[row, column] = replace(nominal, threshold=nominal.threshold + deviation("threshold"),
                                          delay=nominal.delay + deviation("delay"), reset=reset,
                                          cd_scale=1.0 + deviation("cd"), dark_offset=deviation("dark"))
    return pixels


def render(pixels, photocurrent):
    """Codes before quantisation, saturated as the counter saturates, and held codes."""
    continuous = np.vectorize(lambda pixel: min(continuous_code(pixel, photocurrent), SATURATED),
                              otypes=[float])(pixels)
    held = np.vectorize(lambda pixel: code(pixel, photocurrent), otypes=[int])(pixels)
    return continuous, held


def fpn_pct(codes):
    return 100.0 * float(np.std(codes, ddof=1)) / FULL_SCALE


def worst_pixel(codes):
    """Row, column and deviation from the mean of the pixel furthest from it."""
    deviations = np.asarray(codes, dtype=float) - float(np.mean(codes))
    index = np.unravel_index(int(np.argmax(np.abs(deviations))), deviations.shape)
    return int(index[0]), int(index[1]), float(deviations[index])


# Pictures

def picture(held, title, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(3.4, 3.0), dpi=100)
    image = axes.imshow(held, cmap="gray", interpolation="nearest")
    axes.set_title(title, fontsize=8)
    axes.set_xticks([])
    axes.set_yticks([])
    figure.colorbar(image, ax=axes, fraction=0.046, pad=0.04).ax.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=DEFAULT_RUN, help="the sign-off run's spec folder")
    parser.add_argument("--pictures", type=Path, help="folder for frame_dark.png and frame_half.png")
    arguments = parser.parse_args(argv)

    try:
        row_figure, count = row_sigma(arguments.run / "values.csv")
        nominal, samples, dark_offsets = read_samples(arguments.run / "model", count)
        sigmas = spreads(nominal, samples, dark_offsets)
        photocurrent = photocurrent_for(nominal, HALF_SCALE)
        results = {}
        for name, terms in (("comparator", COMPARATOR_TERMS), ("all terms", ALL_TERMS)):
            pixels = draw_pixels(nominal, sigmas, terms)
            results[name] = {"half": render(pixels, photocurrent), "dark": render(pixels, 0.0)}
    except (MismatchFileError, PixelError) as error:
        print(f"frames: error: {error}", file=sys.stderr)
        return 1

    print(f"Frames of {SIZE} x {SIZE} pixels at {CORNER}, model, from the {count} samples in {arguments.run}")
    print(f"sigma of the threshold {sigmas['threshold'] * 1e3:.3f} mV, delay {sigmas['delay'] * 1e9:.2f} ns, "
          f"VD0 {sigmas['reset'] * 1e3:.3f} mV, CD {sigmas['cd'] * 100:.3f} %, "
          f"dark current {sigmas['dark'] * 1e15:.3g} fA")
    print(f"half-scale photocurrent {photocurrent * 1e9:.4f} nA")
    print(f"{ROW} of the run: {row_figure:.4f} %")
    for name, frames in results.items():
        continuous, held = frames["half"]
        row, column, deviation = worst_pixel(continuous)
        print(f"{name}: half-scale FPN {fpn_pct(continuous):.4f} % (held codes {fpn_pct(held):.4f} %, "
              f"mean code {np.mean(held):.1f}, worst pixel ({row}, {column}) {deviation:+.2f} codes), "
              f"dark FPN {fpn_pct(frames['dark'][0]):.4f} % (held codes {np.min(frames['dark'][1])} "
              f"to {np.max(frames['dark'][1])})")

    if arguments.pictures:
        arguments.pictures.mkdir(parents=True, exist_ok=True)
        held_dark = results["all terms"]["dark"][1]
        held_half = results["all terms"]["half"][1]
        picture(held_dark, f"dark, {CORNER}, model, all terms", arguments.pictures / "frame_dark.png")
        picture(held_half, f"half scale, {CORNER}, model, all terms", arguments.pictures / "frame_half.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
