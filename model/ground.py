"""Ground sensitivity and ground current of one channel, in either mode, from block runs."""

import math
from dataclasses import dataclass
from pathlib import Path

import blocks
from pixel import COUNT_OFFSET, HALF_SCALE

FCLK = 1e6

# The step back to the bench's ground comes after the sample and the step of
# the reference, and at least 60 us before the mid-scale crossing at every
# corner.
GROUND_OFFSET = 0.03
STEP_TIME = 49e-6


@dataclass(frozen=True)
class Mode:
    deck: str
    channel: str
    qfs: float


MODES = {
    "specified": Mode(deck="ground.spice", channel="channel", qfs=280e-15),
    "auto_zero": Mode(deck="ground_az.spice", channel="channel_az", qfs=273e-15),
}

NAMES = ["t_zero_s", "gate_fall_s", "t_held_s", "t_step_s",
         "current_reset_a", "current_awake_a", "current_asleep_a"]


def mid_scale_photocurrent(qfs, fclk=FCLK):
    return qfs * fclk / HALF_SCALE


def sensitivities(t_zero, t_held, t_step, fclk=FCLK, offset_mv=GROUND_OFFSET * 1e3):
    """Code change per mV of ground, held from the start and stepped after the sample.

    Both are positive when the code rises with the ground. The step runs from
    the offset to zero, so a crossing that moves later on the step means a
    code that falls as the ground rises.
    """
    static = (t_held - t_zero) * fclk / offset_mv
    dynamic = (t_step - t_held) * fclk / (-offset_mv)
    return static, dynamic


def finite_figures(figures, names):
    """The named figures as floats. Every one must be there and finite."""
    values = {}
    for name in names:
        if name not in figures:
            raise blocks.BlockRunError(f"{name} is missing")
        value = figures[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise blocks.BlockRunError(f"{name} = {value!r} is not a finite number")
        values[name] = float(value)
    return values


def ground_terms(figures, fclk=FCLK, offset_mv=GROUND_OFFSET * 1e3, step_time=STEP_TIME):
    """The figures of a ground run turned into the model's ground terms."""
    values = finite_figures(figures, NAMES)
    gate_fall = values["gate_fall_s"]
    crossings = {name: values[name] for name in ("t_zero_s", "t_held_s", "t_step_s")}
    for name, crossing in crossings.items():
        if crossing <= gate_fall:
            raise blocks.BlockRunError(f"{name} = {crossing:.6g} s is not after the gate fall at {gate_fall:.6g} s")
    if min(crossings["t_held_s"], crossings["t_step_s"]) <= step_time:
        raise blocks.BlockRunError(f"a crossing comes before the ground step at {step_time:.6g} s")

    static, dynamic = sensitivities(values["t_zero_s"], values["t_held_s"], values["t_step_s"],
                                    fclk, offset_mv)
    return {
        "static_lsb_per_mv": static,
        "dynamic_lsb_per_mv": dynamic,
        "current_reset_a": values["current_reset_a"],
        "current_awake_a": values["current_awake_a"],
        "current_asleep_a": values["current_asleep_a"],
        "code_mid": (values["t_zero_s"] - gate_fall) * fclk + COUNT_OFFSET,
    }


def measure(header, netlist, folder, mode):
    """Runs the mode's ground deck in folder and returns its ground terms."""
    if mode not in MODES:
        raise blocks.BlockRunError(f"unknown mode {mode!r}, expected one of {', '.join(MODES)}")
    setting = MODES[mode]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params = {
        "photocurrent": mid_scale_photocurrent(setting.qfs),
        "ground_offset": GROUND_OFFSET,
        "step_time": STEP_TIME,
    }
    path = blocks.write_deck(setting.deck, folder, header, netlist, params, channel=setting.channel)
    return ground_terms(blocks.run_deck(path, NAMES))
