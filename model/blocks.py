"""Block runs of the Tomtick model: small ngspice decks on the signed-off cells."""

import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from pixel import AutoZeroPixel, Pixel, PixelError, fit_soft_reset, node_from_ramp

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
CELLS = ROOT / "cells"
BENCH_MODELS = [ROOT / "benches" / "photodiode.spice", ROOT / "benches" / "bias_sink.spice"]
LOGIC = [ROOT / "benches" / "control.spice", ROOT / "benches" / "frame_source.spice"]

# ngspice settings of every block run, as signoff gives its own decks
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

RUN_SECONDS = 600

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class BlockRunError(RuntimeError):
    """A block run failed, or its output lacks a figure or holds a garbled one."""


# The commands' output, as signoff reads it

def print_figures(figures):
    """Prints each figure as `name = value`; a figure that is not finite fails before anything is printed."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise PixelError(f"{name} = {value} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run_command(name, main):
    """Runs a command's main; a failed block run or a bad figure ends it with status 1 and the reason."""
    try:
        main()
    except (BlockRunError, PixelError, OSError, KeyError) as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        sys.exit(1)


# Reading ngspice output

def parse_figures(text, names):
    """Figures printed as 'name = number', one each. Every name must be there once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BlockRunError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise BlockRunError(f"{name} = {value!r} is not a number") from None
        if not math.isfinite(number):
            raise BlockRunError(f"{name} = {value} is not finite")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockRunError(f"missing from the output: {', '.join(missing)}")
    return found


# Writing and running decks

def channel_subcircuit(cell="channel"):
    # The channel's blocks come from the signed-off netlist, so its includes go.
    lines = (CELLS / f"{cell}.spice").read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def logic_subcircuits():
    # The control's d_cosim library is named from the project root, which
    # signoff fills in for its own decks as $ROOT.
    text = "\n".join(path.read_text() for path in LOGIC)
    return text.replace("$ROOT", str(ROOT))


# A deck names the auto-zero preamplifier's inner nets as PREAMP + net. The
# extracted comparator is flat, and its nets keep the schematic's path with
# underscores, as in xpre_g1.
PREAMP = "@preamp@"


def preamp_prefix(netlist):
    text = Path(netlist).read_text()
    return "xpre_" if re.search(r"\bxpre_g1\b", text) else "xpre."


def write_deck(template, folder, header, netlist, params, channel="channel", logic=False):
    """The deck template under folder, after the header, the netlist and the cells it names.

    channel names the cell file whose subcircuit the deck instantiates
    (channel or channel_az), or is None for a deck on the blocks alone.
    """
    title, _, body = (DECKS / template).read_text().partition("\n")
    parts = [title, f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
    parts += [f".include {path}" for path in BENCH_MODELS]
    if channel:
        parts.append(channel_subcircuit(channel))
    if logic:
        parts.append(logic_subcircuits())
    for name, value in params.items():
        parts.append(f".param {name}={value:.9g}")
        parts.append(f".csparam {name}={value:.9g}")
    parts.append(body.replace(PREAMP, preamp_prefix(netlist)))
    path = Path(folder) / template
    path.write_text("\n".join(parts))
    return path


def run_deck(path, names):
    path = Path(path)
    folder = path.parent
    (folder / ".spiceinit").write_text(SPICEINIT)
    log = path.with_suffix(".log")
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                text=True, timeout=RUN_SECONDS)
    except FileNotFoundError:
        raise BlockRunError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BlockRunError(f"{path.name} ran past {RUN_SECONDS} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BlockRunError(f"{path.name}: ngspice exited {result.returncode}, see {log}")
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if line.lower().startswith("error")]
    if errors:
        raise BlockRunError(f"{path.name}: {errors[0]}")
    try:
        return parse_figures(result.stdout, names)
    except BlockRunError as error:
        raise BlockRunError(f"{path.name}: {error}, see {log}") from None


# Parameters of one pixel from its block runs

# Photocurrents of the soft-reset law and the charge ramp. The law is fitted
# through dark and two currents that bracket mid-scale and the bright end, and
# the ramp is fast enough to keep the run short but slow next to the
# comparator's input time constants.
RESET_CURRENTS = (2e-9, 20e-9)
RAMP_CURRENT = 60e-9
RAMP_LEVELS = 9
LEAKAGE_LOW = 0.35

VREF = 0.3
FCLK = 1e6


def reset_and_node(figures):
    """The soft reset and the node's CD(v) and dark current, from the reset and leakage decks' figures.

    Both modes share this pixel stack. The holding sources' currents are
    negative when they feed the node. The node's dark current is the
    channel's and the photodiode's together, since the leakage deck holds the
    two apart.
    """
    low, high = RESET_CURRENTS
    soft_reset = fit_soft_reset(figures["end_dark_v"], (low, figures["end_low_v"]), (high, figures["end_high_v"]),
                                feedthrough=figures["end_dark_v"] - figures["open_dark_v"])
    node = node_from_ramp([figures[f"ramp_level_{index}"] for index in range(RAMP_LEVELS)],
                          [figures[f"ramp_time_{index}"] for index in range(RAMP_LEVELS)],
                          RAMP_CURRENT,
                          [LEAKAGE_LOW, figures["open_dark_v"]],
                          [-(figures["node_low_a"] + figures["dark_low_a"]),
                           -(figures["node_high_a"] + figures["dark_high_a"])])
    return soft_reset, node


@dataclass(frozen=True)
class Measured:
    pixel: Pixel
    figures: dict


def nominal_header(header, folder):
    """The kit header with device mismatch off, for the corner's nominal pixel."""
    text = Path(header).read_text()
    switched = re.sub(r"(?m)^\.param MC_MM_SWITCH=1\s*$", ".param MC_MM_SWITCH=0", text)
    path = Path(folder) / "nominal_header.spice"
    path.write_text(switched)
    return path, switched != text


def measure(header, netlist, folder, noise=True):
    """Runs the block decks in folder and returns the pixel with its raw figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    low, high = RESET_CURRENTS

    ramp_names = [f"ramp_{kind}_{index}" for index in range(RAMP_LEVELS) for kind in ("level", "time")]
    reset = run_deck(write_deck("reset.spice", folder, header, netlist,
                                {"light_low": low, "light_high": high, "ramp_current": RAMP_CURRENT}),
                     ["end_dark_v", "open_dark_v", "end_low_v", "end_high_v", *ramp_names])

    # Mid-scale slope: the dark swing to the reference in 128 clock periods
    slope = (reset["open_dark_v"] - VREF) * FCLK / 128
    comparator = run_deck(write_deck("comparator.spice", folder, header, netlist, {"slope": slope},
                                     channel=None),
                          ["threshold_v", "delay_s"])

    leakage = run_deck(write_deck("leakage.spice", folder, header, netlist,
                                  {"level_high": reset["open_dark_v"], "level_low": LEAKAGE_LOW}),
                       ["node_high_a", "dark_high_a", "node_low_a", "dark_low_a"])

    figures = {**reset, **comparator, **leakage, "slope_v_per_s": slope}
    if noise:
        figures.update(run_deck(write_deck("noise.spice", folder, header, netlist,
                                           {"threshold": comparator["threshold_v"]}, channel=None),
                                ["input_noise_v", "output_noise_v"]))

    soft_reset, node = reset_and_node({**reset, **leakage})
    pixel = Pixel(reset=soft_reset, node=node, threshold=comparator["threshold_v"],
                  delay=comparator["delay_s"], fclk=FCLK)
    return Measured(pixel=pixel, figures=figures)


def photodiode_dark_current(figures):
    """The photodiode's own dark current, the intercept of its current against vd.

    The simulator's gmin conductance across the junction adds a current that
    grows with vd and dwarfs the dark current when cold, so the two levels
    separate them.
    """
    high = figures["open_dark_v"]
    current_high = -figures["dark_high_a"]
    current_low = -figures["dark_low_a"]
    conductance = (current_high - current_low) / (high - LEAKAGE_LOW)
    return current_low - conductance * LEAKAGE_LOW


# Parameters of one auto-zero pixel from its block runs

VREF_AUTO_ZERO = 0.6
BRIGHT_CURRENT = 2e-6
MID_SCALE_CYCLES = 128


def measure_auto_zero(header, netlist, folder):
    """Runs the auto-zero block decks in folder and returns the pixel with its raw figures.

    Each deck puts the whole channel first, so one mismatch sample is the
    same channel in every deck and in the whole-channel frame.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    low, high = RESET_CURRENTS

    ramp_names = [f"ramp_{kind}_{index}" for index in range(RAMP_LEVELS) for kind in ("level", "time")]
    reset = run_deck(write_deck("reset_az.spice", folder, header, netlist,
                                {"light_low": low, "light_high": high, "light_bright": BRIGHT_CURRENT,
                                 "ramp_current": RAMP_CURRENT}, channel="channel_az"),
                     ["end_dark_v", "open_dark_v", "sampled_dark_v", "kick_v", "end_low_v", "end_high_v",
                      "clamp_v", *ramp_names])

    # Mid-scale slope: the mode's step in 128 clock periods
    slope = VREF_AUTO_ZERO * FCLK / MID_SCALE_CYCLES
    start = reset["sampled_dark_v"] + 20e-3 * 0.5
    comparator = run_deck(write_deck("comparator_az.spice", folder, header, netlist,
                                     {"start": start, "slope": slope}, channel="channel_az"),
                          ["sampled_v", "trip_v", "trip_seconds", "sampled_fast_v", "trip_fast_v",
                           "trip_seconds_fast", "coupling_input", "coupling_reference", "gate_kick_v",
                           "gate_drift_v_per_s"])

    leakage = run_deck(write_deck("leakage_az.spice", folder, header, netlist,
                                  {"level_high": reset["open_dark_v"], "level_low": LEAKAGE_LOW},
                                  channel="channel_az"),
                       ["node_high_a", "dark_high_a", "node_low_a", "dark_low_a"])

    figures = {**reset, **comparator, **leakage, "slope_v_per_s": slope}
    pixel = auto_zero_pixel(figures)
    return Measured(pixel=pixel, figures=figures)


def auto_zero_pixel(figures):
    """The auto-zero pixel from its block runs' figures.

    The comparator run drives vd, so its trip is the step through the
    couplings plus the residual offset, and the kick is the channel's own.
    """
    soft_reset, node = reset_and_node(figures)
    coupling_input = figures["coupling_input"]
    if not 0 < coupling_input <= 1 or not 0 < figures["coupling_reference"] <= 1:
        raise BlockRunError(f"couplings k1 = {coupling_input:.4f} and k2 = {figures['coupling_reference']:.4f} "
                            "must lie between 0 and 1")
    ratio = figures["coupling_reference"] / coupling_input
    drift = figures["gate_drift_v_per_s"] / coupling_input
    drop, delay = trip_and_delay(figures, drift)
    gate_kick = figures["gate_kick_v"] / coupling_input
    return AutoZeroPixel(reset=soft_reset, node=node, fclk=FCLK, coupling_ratio=ratio, vstep=VREF_AUTO_ZERO,
                         offset=drop - VREF_AUTO_ZERO * ratio - gate_kick, gate_kick=gate_kick,
                         kick=figures["kick_v"], drift=drift, delay=delay, clamp=figures["clamp_v"],
                         sample_time=0.5 / FCLK, step_time=1.0 / FCLK)


def trip_and_delay(figures, drift):
    """The static drop to the trip and the delay, from trips at two slopes.

    At slope s vd is at the trip level plus the drift's share when the
    comparator sees it, and falls s times the delay more before cross rises,
    so sampled - trip - drift t = drop + s delay at each slope.
    """
    slow = figures["slope_v_per_s"]
    fast = 2 * slow
    at_slow = figures["sampled_v"] - figures["trip_v"] - drift * figures["trip_seconds"]
    at_fast = figures["sampled_fast_v"] - figures["trip_fast_v"] - drift * figures["trip_seconds_fast"]
    delay = (at_fast - at_slow) / (fast - slow)
    if not 0 <= delay < 2e-6:
        raise BlockRunError(f"the trips at two slopes give a delay of {delay * 1e9:.1f} ns, which no comparator "
                            "response of this mode gives")
    return at_slow - slow * delay, delay
