#!/usr/bin/env python3
"""Codes of whole arrays on a shared ground, in both modes, from the block runs' ground terms."""

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import sparse
from scipy.sparse.linalg import factorized

FULL_SCALE = 256
HALF_SCALE = 128
SATURATED = FULL_SCALE - 1
BRIGHT_CODE = 8
BAR_SHARE = 0.25

# Drawn channel_az cell
PITCH_WIDE = 44.3e-6
PITCH_TALL = 82.15e-6
MATRIX = 22
ROW = 1024

SHADING_LIMIT_PCT = 1.0
DROOP_LIMIT_LSB = 0.5

# Ground metal
# We route the grid and the bus on metal5. It has the lowest sheet resistance
# of the kit's routing metals (29 mOhm/sq against 47 for metal3 and metal4 and
# 125 for metal1 and metal2), and the channel cell leaves it free, since it
# uses metal4 for its own pins and the MIM top plates.
# Sheet resistance from the kit's ngspice corner parameters (SKY130 Spice File,
# r+c corners res_typical, res_high and res_low, parameter rm5), in ohm/sq.
# The typical figure agrees with Magic's extract style (29 mOhm/sq for metal5).
METAL = "metal5"
METAL_SHEET = {"typical": 0.0285, "high": 0.03361, "low": 0.02339}
# Temperature law of the kit's metal5 resistor (model sky130_fd_pr__res_generic_m5)
METAL_TC1 = 3.500e-3
METAL_TC2 = -7.500e-7
METAL_TNOM = 30.0
# Magic DRC rules met5.1 and met5.2
METAL_MIN_WIDTH = 1.6e-6
METAL_MIN_SPACE = 1.6e-6

# The configuration's corners: resistance corner and temperature
CORNERS = {
    "tt": ("typical", 27.0),
    "tt_1v62": ("typical", 27.0),
    "ss_cold": ("high", -20.0),
    "ff_hot": ("low", 85.0),
    "ff_hot_rc_high": ("high", 85.0),
}

# Channels of the eight-channel bench's column
COLUMN_CHANNELS = 8

MODES = ("specified", "auto_zero")
NUMBERS = ("fclk_hz", "qfs_c", "static_lsb_per_mv", "dynamic_lsb_per_mv",
           "current_reset_a", "current_awake_a", "current_asleep_a", "code_mid")
POSITIVE = ("fclk_hz", "qfs_c", "current_awake_a", "code_mid")


class ArrayError(ValueError):
    """A parameter file is missing or garbled, or no width meets the limits."""


# Ground terms

@dataclass(frozen=True)
class GroundTerms:
    """One mode's ground sensitivity and currents at one corner, from block runs."""

    mode: str
    corner: str
    fclk_hz: float
    qfs_c: float
    static_lsb_per_mv: float
    dynamic_lsb_per_mv: float
    current_reset_a: float
    current_awake_a: float
    current_asleep_a: float
    code_mid: float

    def photocurrent(self, code):
        return self.qfs_c * self.fclk_hz / code

    def ideal_crossing(self, photocurrent):
        """Clock periods from the gate fall to the crossing, infinite in the dark."""
        photocurrent = np.asarray(photocurrent, dtype=float)
        with np.errstate(divide="ignore"):
            return np.where(photocurrent > 0, self.qfs_c * self.fclk_hz / photocurrent, np.inf)


def read_terms(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise ArrayError(f"{path}: not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ArrayError(f"{path}: unreadable ({error})") from None
    except json.JSONDecodeError as error:
        raise ArrayError(f"{path}: not JSON ({error.msg} at line {error.lineno})") from None
    if not isinstance(data, dict):
        raise ArrayError(f"{path}: not a table")

    for name in ("mode", "corner", *NUMBERS):
        if name not in data:
            raise ArrayError(f"{path}: missing {name}")
    mode, corner = data["mode"], data["corner"]
    if mode not in MODES:
        raise ArrayError(f"{path}: mode {mode!r} is not one of {', '.join(MODES)}")
    if not isinstance(corner, str) or corner not in CORNERS:
        raise ArrayError(f"{path}: corner {corner!r} is not one of {', '.join(CORNERS)}")

    values = {}
    for name in NUMBERS:
        value = data[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ArrayError(f"{path}: {name} = {value!r} is not a finite number")
        values[name] = float(value)
    for name in POSITIVE:
        if values[name] <= 0:
            raise ArrayError(f"{path}: {name} = {values[name]} must be above zero")
    for name in ("current_reset_a", "current_asleep_a"):
        if values[name] < 0:
            raise ArrayError(f"{path}: {name} = {values[name]} is negative")
    return GroundTerms(mode=mode, corner=corner, **values)


# Kit resistances

def metal_sheet(corner):
    """Sheet resistance of the ground metal at the corner, in ohm/sq."""
    resistance, temperature = CORNERS[corner]
    rise = temperature - METAL_TNOM
    return METAL_SHEET[resistance] * (1 + METAL_TC1 * rise + METAL_TC2 * rise**2)


# Ground networks

def conductance_matrix(count, first, second, branch, fed, feed):
    """Nodal conductance of branches between nodes and feeds from nodes to ideal ground."""
    diagonal = np.zeros(count)
    np.add.at(diagonal, first, branch)
    np.add.at(diagonal, second, branch)
    np.add.at(diagonal, fed, feed)
    nodes = np.arange(count)
    rows = np.concatenate([first, second, nodes])
    columns = np.concatenate([second, first, nodes])
    values = np.concatenate([-np.broadcast_to(branch, first.shape), -np.broadcast_to(branch, first.shape), diagonal])
    return sparse.csc_matrix((values, (rows, columns)), shape=(count, count))


class Network:
    """Every channel's ground on a resistive return fed from ideal ground."""

    def __init__(self, shape, conductance):
        self.shape = tuple(shape)
        self._solve = factorized(conductance)

    def grounds(self, currents):
        currents = np.asarray(currents, dtype=float)
        return self._solve(currents.ravel()).reshape(self.shape)


class LumpedReturn:
    """Channels that share one return resistance."""

    def __init__(self, count, resistance):
        self.shape = (count,)
        self.resistance = resistance

    def grounds(self, currents):
        return np.full(self.shape, self.resistance * float(np.sum(currents)))


def grid_network(width, sheet, rows=MATRIX, columns=MATRIX, pitch_wide=PITCH_WIDE, pitch_tall=PITCH_TALL):
    """A line of the given width along every row and every column, grounded at all four edges."""
    index = np.arange(rows * columns).reshape(rows, columns)
    along_row = width / (sheet * pitch_wide)
    along_column = width / (sheet * pitch_tall)
    first = np.concatenate([index[:, :-1].ravel(), index[:-1, :].ravel()])
    second = np.concatenate([index[:, 1:].ravel(), index[1:, :].ravel()])
    branch = np.concatenate([np.full(rows * (columns - 1), along_row), np.full((rows - 1) * columns, along_column)])

    # The edges lie half a pitch beyond the outer channels
    fed = np.concatenate([index[:, 0], index[:, -1], index[0, :], index[-1, :]])
    feed = np.concatenate([np.full(2 * rows, 2 * along_row), np.full(2 * columns, 2 * along_column)])
    return Network((rows, columns), conductance_matrix(rows * columns, first, second, branch, fed, feed))


def bus_network(width, sheet, count=ROW, pitch=PITCH_WIDE):
    """A bus of the given width under a row of channels, grounded at both ends."""
    step = width / (sheet * pitch)
    nodes = np.arange(count)
    fed = np.array([0, count - 1])
    conductance = conductance_matrix(count, nodes[:-1], nodes[1:], np.full(count - 1, step),
                                     fed, np.full(2, 2 * step))
    return Network((count,), conductance)


# Frames

@dataclass(frozen=True)
class Frame:
    """One frame of an array: grounds in V, terms and codes in LSB (clock periods)."""

    ideal: np.ndarray
    sample: np.ndarray
    static: np.ndarray
    dynamic: np.ndarray
    codes: np.ndarray
    grounds: np.ndarray


def simulate_frame(network, terms, photocurrents):
    """Step the frame one clock period at a time, each channel sleeping after its crossing.

    At the sample a channel draws its reset current and its photocurrent, then
    the awake current through the period of its crossing and the asleep
    current from the next one. Every awake channel is tested
    against the ground of every period, so a crossing that the ground moves
    into another period is seen there.
    """
    ideal = terms.ideal_crossing(photocurrents)
    if ideal.shape != network.shape:
        raise ArrayError(f"a field of {ideal.shape} channels on a network of {network.shape}")
    lit = np.isfinite(ideal)

    # Both terms are measured at the photocurrent of ideal code 128, which
    # crosses at code_mid on transistors, and act on the threshold or the full
    # scale of the ramp, so they grow with the channel's own ideal code.
    scale = np.where(lit, ideal, 0.0) / HALF_SCALE

    # Until the sample the reset switch feeds each channel's photocurrent from
    # the drain line, so it returns through the ground with the channel's own
    # current. Once integrating it circulates through CD inside the channel.
    sample = network.grounds(terms.current_reset_a + np.asarray(photocurrents, dtype=float))
    static = terms.static_lsb_per_mv * 1e3 * sample * scale
    dynamic = np.zeros(network.shape)
    crossing = np.full(network.shape, np.inf)
    awake = np.ones(network.shape, dtype=bool)
    grounds = []
    ground = None
    changed = True

    for period in range(SATURATED):
        if changed:
            ground = network.grounds(np.where(awake, terms.current_awake_a, terms.current_asleep_a))
        grounds.append(ground)
        moved = terms.dynamic_lsb_per_mv * 1e3 * (ground - sample) * scale
        due = ideal + static + moved
        crossing_now = awake & lit & (due < period + 1)
        crossing[crossing_now] = np.maximum(due[crossing_now], period)
        dynamic[crossing_now] = moved[crossing_now]
        awake &= ~crossing_now
        changed = bool(np.any(crossing_now))

    codes = np.minimum(crossing, SATURATED)
    return Frame(ideal=ideal, sample=sample, static=static, dynamic=dynamic, codes=codes, grounds=np.array(grounds))


# Fields

def bar_band(count):
    """The band of a bright bar, about a quarter of the channels across, centred."""
    width = max(1, round(count * BAR_SHARE))
    start = (count - width) // 2
    return slice(start, start + width)


def half_scale_channels(count):
    half = np.ones(count, dtype=bool)
    half[bar_band(count)] = False
    return half


def flat_field(terms, shape):
    return np.full(shape, terms.photocurrent(HALF_SCALE))


def bar_field(terms, shape):
    field = flat_field(terms, shape)
    field[..., bar_band(shape[-1])] = terms.photocurrent(BRIGHT_CODE)
    return field


# Figures

def static_shading_pct(frame):
    """Largest less smallest static term across a flat field, in % of its code."""
    return 100.0 * float(np.ptp(frame.static)) / float(np.mean(frame.ideal))


def largest_change(before, after, among):
    """Index and signed value of the largest code change among the chosen channels."""
    change = np.where(among, np.asarray(after, dtype=float) - np.asarray(before, dtype=float), 0.0)
    index = np.unravel_index(int(np.argmax(np.abs(change))), change.shape)
    return tuple(int(place) for place in index), float(change[index])


@dataclass(frozen=True)
class ArrayFigures:
    width: float
    shading_pct: float
    droop_lsb: float
    droop_at: tuple
    flat: Frame
    bar: Frame

    def meets(self):
        return self.shading_pct <= SHADING_LIMIT_PCT and abs(self.droop_lsb) <= DROOP_LIMIT_LSB

    def binding(self):
        shading_share = self.shading_pct / SHADING_LIMIT_PCT
        droop_share = abs(self.droop_lsb) / DROOP_LIMIT_LSB
        return "static shading" if shading_share >= droop_share else "dynamic droop"


def array_figures(terms, network, width):
    flat_currents = flat_field(terms, network.shape)
    bar_currents = bar_field(terms, network.shape)
    flat = simulate_frame(network, terms, flat_currents)
    bar = simulate_frame(network, terms, bar_currents)
    where, droop = largest_change(flat.codes, bar.codes, bar_currents == flat_currents)
    return ArrayFigures(width=width, shading_pct=static_shading_pct(flat), droop_lsb=droop, droop_at=where,
                        flat=flat, bar=bar)


def grid_figures(terms, width):
    return array_figures(terms, grid_network(width, metal_sheet(terms.corner)), width)


def row_figures(terms, width):
    return array_figures(terms, bus_network(width, metal_sheet(terms.corner)), width)


def smallest_width(meets, low=1e-9, high=1e-2, tolerance=1e-3):
    """The smallest width (m) at which meets(width) holds, by bisection on its logarithm."""
    if not meets(high):
        raise ArrayError(f"no width up to {high * 1e3:g} mm meets the limits")
    if meets(low):
        return low
    while high / low > 1 + tolerance:
        middle = math.sqrt(low * high)
        if meets(middle):
            high = middle
        else:
            low = middle
    return high


# Lumped column

@dataclass(frozen=True)
class ColumnFigures:
    resistance: float
    count: int
    swing: float
    droop_lsb: float
    dark: Frame
    bright: Frame


def lumped_column(terms, resistance, count=COLUMN_CHANNELS):
    """A mid-scale channel and its neighbours on one return, neighbours dark and at code 8."""
    network = LumpedReturn(count, resistance)
    dark = np.zeros(count)
    dark[0] = terms.photocurrent(HALF_SCALE)
    bright = np.full(count, terms.photocurrent(BRIGHT_CODE))
    bright[0] = terms.photocurrent(HALF_SCALE)
    dark_frame = simulate_frame(network, terms, dark)
    bright_frame = simulate_frame(network, terms, bright)

    # As the bench takes it: all awake less all asleep
    swing = count * resistance * (terms.current_awake_a - terms.current_asleep_a)
    return ColumnFigures(resistance=resistance, count=count, swing=swing,
                         droop_lsb=float(bright_frame.codes[0] - dark_frame.codes[0]),
                         dark=dark_frame, bright=bright_frame)


# Pictures

def grid_picture(codes, title, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(3.4, 3.0), dpi=100)
    image = axes.imshow(codes, cmap="gray", interpolation="nearest", aspect=PITCH_TALL / PITCH_WIDE)
    axes.set_title(title, fontsize=8)
    axes.set_xticks([])
    axes.set_yticks([])
    colorbar = figure.colorbar(image, ax=axes, fraction=0.046, pad=0.04)
    colorbar.ax.tick_params(labelsize=7)
    colorbar.formatter.set_useOffset(False)
    colorbar.update_ticks()
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def row_picture(flat, bar, title, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    position = (np.arange(flat.size) + 0.5) * PITCH_WIDE * 1e3
    half = half_scale_channels(flat.size)
    figure, axes = plt.subplots(figsize=(4.4, 3.0), dpi=100)
    axes.plot(position, flat, color="black", linewidth=1, label="flat field")
    axes.plot(position[half], bar[half], ".", color="grey", markersize=1.5, label="bar field, half-scale channels")
    axes.set_xlabel("position along the row (mm)", fontsize=8)
    axes.set_ylabel("code", fontsize=8)
    axes.set_title(title, fontsize=8)
    axes.tick_params(labelsize=7)
    axes.ticklabel_format(axis="y", useOffset=False)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# Report

def describe(name, figures, needed, binding):
    sample = figures.flat.sample * 1e3
    codes = figures.flat.codes
    if len(figures.droop_at) == 2:
        where = f"row {figures.droop_at[0]}, column {figures.droop_at[1]}"
    else:
        where = f"channel {figures.droop_at[0]}"
    need = f"{needed * 1e6:.4g} um ({binding} binds)"
    if needed < METAL_MIN_WIDTH:
        need += f", below {METAL}'s minimum width of {METAL_MIN_WIDTH * 1e6:.1f} um"
    return (f"  {name}, {figures.width * 1e6:.4g} um {METAL}: ground at the sample {np.min(sample):.3f} to "
            f"{np.max(sample):.3f} mV, flat-field codes {np.min(codes):.2f} to {np.max(codes):.2f}\n"
            f"    static shading {figures.shading_pct:.4f} % of gain, dynamic droop {figures.droop_lsb:+.3f} LSB "
            f"at {where}\n"
            f"    smallest width {need}")


def fits(width, room):
    return "fits in" if width <= room else "does not fit in"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", type=Path, nargs="+", required=True,
                        help="ground.json of a mode at a corner, one or more")
    parser.add_argument("--pictures", type=Path, help="folder for the grid and row pictures")
    parser.add_argument("--grid-width", type=float,
                        help="grid line width in um (default: the smallest that meets every file given)")
    parser.add_argument("--bus-width", type=float,
                        help="row bus width in um (default: the smallest that meets every file given)")
    arguments = parser.parse_args(argv)

    try:
        every_terms = [(path, read_terms(path)) for path in arguments.params]
        for name, value in (("--grid-width", arguments.grid_width), ("--bus-width", arguments.bus_width)):
            if value is not None and not (math.isfinite(value) and value > 0):
                raise ArrayError(f"{name} {value} must be above zero")

        # Smallest widths, each mode and corner
        needs = []
        for path, terms in every_terms:
            try:
                grid_need = smallest_width(lambda width: grid_figures(terms, width).meets())
                row_need = smallest_width(lambda width: row_figures(terms, width).meets())
            except ArrayError as error:
                raise ArrayError(f"{path}: {error}") from None
            needs.append((grid_need, row_need))
    except ArrayError as error:
        print(f"arrays: error: {error}", file=sys.stderr)
        return 1

    # Every mode and corner is shown on one grid and one bus
    if arguments.grid_width:
        grid_width = arguments.grid_width * 1e-6
    else:
        grid_width = max(METAL_MIN_WIDTH, *(grid_need for grid_need, _ in needs))
    if arguments.bus_width:
        bus_width = arguments.bus_width * 1e-6
    else:
        bus_width = max(METAL_MIN_WIDTH, *(row_need for _, row_need in needs))
    grid_room = PITCH_WIDE - METAL_MIN_SPACE
    bus_room = PITCH_TALL - METAL_MIN_SPACE

    print(f"Whole arrays on a {METAL} ground, model, from the block runs' ground terms")
    print(f"Grid: {MATRIX} x {MATRIX} channels on lines of {grid_width * 1e6:.4g} um along every row and column, "
          f"which {fits(grid_width, grid_room)} the {grid_room * 1e6:.2f} um that the channel's pitch leaves")
    print(f"Row: {ROW} channels on a bus of {bus_width * 1e6:.4g} um, which {fits(bus_width, bus_room)} "
          f"the {bus_room * 1e6:.2f} um that the row's height leaves")

    results = []
    for (path, terms), (grid_need, row_need) in zip(every_terms, needs):
        resistance, temperature = CORNERS[terms.corner]
        grid = grid_figures(terms, grid_width)
        row = row_figures(terms, bus_width)
        results.append((terms, grid, row))

        print()
        print(f"{terms.mode} mode, {terms.corner}, from {path}")
        print(f"  {METAL} at {temperature:g} C, {resistance} resistance: {metal_sheet(terms.corner) * 1e3:.2f} mOhm/sq")
        print(describe(f"{MATRIX} x {MATRIX} grid", grid, grid_need, grid_figures(terms, grid_need).binding()))
        print(describe(f"{ROW} row", row, row_need, row_figures(terms, row_need).binding()))

    if arguments.pictures:
        arguments.pictures.mkdir(parents=True, exist_ok=True)
        for terms, grid, row in results:
            stem = f"{terms.mode}_{terms.corner}"
            for field, frame in (("flat", grid.flat), ("bar", grid.bar)):
                grid_picture(frame.codes, f"{terms.mode}, {terms.corner}, {field}, {grid.width * 1e6:.3g} um grid",
                             arguments.pictures / f"grid_{stem}_{field}.png")
            row_picture(row.flat.codes, row.bar.codes,
                        f"{terms.mode}, {terms.corner}, {ROW} row, {row.width * 1e6:.3g} um bus",
                        arguments.pictures / f"row_{stem}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
