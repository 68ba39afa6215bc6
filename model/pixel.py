"""Pixel equation of the Tomtick channel: the code of a photocurrent."""

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.integrate import quad
from scipy.optimize import brentq

from control import counting_law

BITS = 8
FULL_SCALE = 2**BITS
HALF_SCALE = FULL_SCALE // 2

# The expected code for a crossing at x clock periods after the gate opens is
# x + 1.5, because the count is floor(x) + 2 and the crossing's phase within
# its cycle is uniform. Rounding this continuous code gives the held code.
COUNT_OFFSET = 1.5


class PixelError(ValueError):
    """A pixel parameter is missing, garbled or not physical."""


# Soft reset

@dataclass(frozen=True)
class SoftReset:
    """VD0 against photocurrent: the switch ends the reset in weak inversion.

    The node settles where the switch's current matches the photocurrent plus
    the current CD dV/dt of a reset that ends at its knee current, so

        VD0(I) = end_dark - slope * ln(1 + I / knee) - feedthrough
    """

    end_dark: float
    slope: float
    knee: float
    feedthrough: float

    def level(self, photocurrent):
        if photocurrent < 0:
            raise PixelError(f"photocurrent {photocurrent} A is negative")
        return self.end_dark - self.slope * math.log1p(photocurrent / self.knee) - self.feedthrough


def fit_soft_reset(end_dark, low, high, feedthrough):
    """The law through the reset's end level in the dark and at two photocurrents.

    low and high are (photocurrent, end level) pairs.
    """
    (current_low, end_low), (current_high, end_high) = low, high
    if not 0 < current_low < current_high:
        raise PixelError(f"photocurrents {current_low} A and {current_high} A must rise from above zero")
    drop_low = end_dark - end_low
    drop_high = end_dark - end_high
    if not 0 < drop_low < drop_high:
        raise PixelError(f"reset levels {end_dark}, {end_low}, {end_high} V must fall with the photocurrent")

    # The drop ratio runs from 1 (knee far below both currents) to
    # current_high / current_low (knee far above), so it fixes the knee.
    ratio = drop_high / drop_low
    if not 1 < ratio < current_high / current_low:
        raise PixelError(f"drop ratio {ratio:.3f} lies outside 1 to {current_high / current_low:.3f}, "
                         "which no weak-inversion reset gives")

    def miss(log_knee):
        knee = math.exp(log_knee)
        return math.log1p(current_high / knee) / math.log1p(current_low / knee) - ratio

    low_bound = math.log(current_low) - 40
    high_bound = math.log(current_high) + 40
    knee = math.exp(brentq(miss, low_bound, high_bound, xtol=1e-12))
    slope = drop_low / math.log1p(current_low / knee)
    return SoftReset(end_dark=end_dark, slope=slope, knee=knee, feedthrough=feedthrough)


# Integration node

@dataclass(frozen=True)
class Node:
    """CD against voltage, and the node's current with no light.

    capacitance is CD at each voltage in levels (rising), and it is held at its
    end values outside them. leakage is the current that leaves the node in
    the dark at each of leakage_levels (rising), dark current included.
    """

    levels: tuple
    capacitance: tuple
    leakage_levels: tuple
    leakage: tuple

    def __post_init__(self):
        for levels, values, what in ((self.levels, self.capacitance, "capacitance"),
                                     (self.leakage_levels, self.leakage, "leakage")):
            if len(levels) < 1 or len(levels) != len(values):
                raise PixelError(f"each {what} figure needs its level")
            if any(upper <= lower for lower, upper in zip(levels, levels[1:])):
                raise PixelError(f"{what} levels must rise in order")
        if any(value <= 0 for value in self.capacitance):
            raise PixelError("CD must be above zero")

    def cd(self, voltage):
        return float(np.interp(voltage, self.levels, self.capacitance))

    def dark_current(self, voltage):
        return float(np.interp(voltage, self.leakage_levels, self.leakage))

    def charge(self, bottom, top):
        value, _ = quad(self.cd, bottom, top, points=self._inside(bottom, top), limit=200)
        return value

    def _inside(self, bottom, top):
        inside = [level for level in self.levels if bottom < level < top]
        return inside or None


def node_from_ramp(levels, times, current, leakage_levels, leakage):
    """CD from a constant-current ramp: the time between levels times the current."""
    levels = np.asarray(levels, dtype=float)
    times = np.asarray(times, dtype=float)
    if levels.size < 2 or levels.size != times.size:
        raise PixelError("the ramp needs two or more levels, each with its time")
    if current <= 0:
        raise PixelError(f"ramp current {current} A must discharge the node")
    if np.any(np.diff(levels) >= 0):
        raise PixelError("ramp levels must fall in order")
    if np.any(np.diff(times) <= 0):
        raise PixelError("ramp times must rise in order, so vd fell through each level once")
    capacitance = current * np.diff(times) / -np.diff(levels)
    middles = (levels[:-1] + levels[1:]) / 2
    order = np.argsort(middles)
    leakage_levels = np.asarray(leakage_levels, dtype=float)
    leakage = np.asarray(leakage, dtype=float)
    if leakage_levels.size != leakage.size or leakage_levels.size < 1:
        raise PixelError("each leakage figure needs its level")
    leakage_order = np.argsort(leakage_levels)
    return Node(levels=tuple(middles[order]), capacitance=tuple(capacitance[order]),
                leakage_levels=tuple(leakage_levels[leakage_order]), leakage=tuple(leakage[leakage_order]))


def dark_current_at(current, temperature, new_temperature, doubling=8.0):
    """The photodiode's dark current doubles every 8 C."""
    return current * 2.0 ** ((new_temperature - temperature) / doubling)


# Pixel

@dataclass(frozen=True)
class Pixel:
    """Everything the code of one pixel depends on, at one corner.

    threshold is the comparator's static threshold on vd and delay its response
    at the mid-scale slope. dark_offset is this pixel's own dark current less
    the corner's typical one, and cd_scale its CD over the typical CD.
    """

    reset: SoftReset
    node: Node
    threshold: float
    delay: float
    fclk: float
    dark_offset: float = 0.0
    cd_scale: float = 1.0


def fall_time(pixel, top, bottom, photocurrent):
    """Time for vd to fall from top to bottom, with the node's own CD and dark current."""
    if bottom >= top:
        return 0.0

    def seconds_per_volt(voltage):
        current = photocurrent + pixel.dark_offset + pixel.node.dark_current(voltage)
        if current <= 0:
            raise PixelError(f"the node's current at {voltage:.3f} V is {current} A, so vd never falls there")
        return pixel.cd_scale * pixel.node.cd(voltage) / current

    inside = [level for level in pixel.node.levels if bottom < level < top] or None
    fall, _ = quad(seconds_per_volt, bottom, top, points=inside, limit=200)
    return fall


def level_after(pixel, top, seconds, photocurrent):
    """vd after falling from top for seconds, found on the fall time."""
    if seconds <= 0:
        return top
    lowest = min(pixel.node.levels[0], pixel.node.leakage_levels[0]) - 2.0
    if fall_time(pixel, top, lowest, photocurrent) <= seconds:
        return lowest
    return brentq(lambda level: fall_time(pixel, top, level, photocurrent) - seconds, lowest, top, xtol=1e-9)


def crossing_time(pixel, photocurrent):
    """Time from the gate's opening to the comparator's full-level output."""
    if isinstance(pixel, AutoZeroPixel):
        return auto_zero_crossing_time(pixel, photocurrent)
    top = pixel.reset.level(photocurrent)
    if top <= pixel.threshold:
        raise PixelError(f"VD0 = {top:.4f} V starts at or below the threshold {pixel.threshold:.4f} V")
    return fall_time(pixel, top, pixel.threshold, photocurrent) + pixel.delay


def continuous_code(pixel, photocurrent):
    """The code before quantisation, and before saturation at 255."""
    return pixel.fclk * crossing_time(pixel, photocurrent) + COUNT_OFFSET


def code(pixel, photocurrent):
    return counting_law(pixel.fclk * crossing_time(pixel, photocurrent),
                        az_mode=isinstance(pixel, AutoZeroPixel))


def photocurrent_for(pixel, target):
    """The photocurrent whose continuous code is target."""
    if not COUNT_OFFSET < target:
        raise PixelError(f"no photocurrent gives a code of {target}")

    def miss(log_current):
        return continuous_code(pixel, math.exp(log_current)) - target

    low, high = math.log(1e-15), math.log(1e-5)
    if miss(low) < 0 or miss(high) > 0:
        raise PixelError(f"code {target} lies outside the codes of 1 fA to 10 uA")
    return math.exp(brentq(miss, low, high, xtol=1e-12))


def full_scale_charge(pixel, target=HALF_SCALE):
    """The charge qfs for which a photocurrent qfs * fclk / n gives code n, taken at n = target."""
    return photocurrent_for(pixel, target) * target / pixel.fclk


def code_change_pct(pixel, changed, photocurrent):
    """Code change from pixel to changed at one photocurrent, in % of 2^8."""
    return 100.0 * (continuous_code(changed, photocurrent) - continuous_code(pixel, photocurrent)) / FULL_SCALE


def with_values(pixel, **values):
    return replace(pixel, **values)


# Auto-zero pixel

@dataclass(frozen=True)
class AutoZeroPixel:
    """The auto-zero mode's pixel at one corner, on the same reset and node.

    vd is sampled sample_time after the gate's fall, where the gates store
    it, and ref falls step_time after the gate's fall. p2 then steps by
    vstep (vref less the channel's ground at the step), g2 falls by k2 vstep,
    and the comparator trips once vd has fallen by

        drop = vstep k2 / k1 + offset + gate_kick

    from its sampled level. At the step the tail pulls g1 down, by gate_kick
    referred to vd, and C1 carries kick into vd, which is a charge the
    photocurrent need not remove. The
    gates drift apart at drift (V/s, referred to vd), which acts as vd falling
    that much faster. Until the step the anti-eclipse clamp holds vd at clamp
    or above.
    """

    reset: SoftReset
    node: Node
    fclk: float
    coupling_ratio: float
    vstep: float
    offset: float
    gate_kick: float
    kick: float
    drift: float
    delay: float
    clamp: float
    sample_time: float
    step_time: float
    dark_offset: float = 0.0
    cd_scale: float = 1.0

    @property
    def drop(self):
        return self.vstep * self.coupling_ratio + self.offset + self.gate_kick


def auto_zero_crossing_time(pixel, photocurrent):
    if pixel.vstep <= 0 or pixel.coupling_ratio <= 0:
        raise PixelError(f"a step of {pixel.vstep:.4f} V through a coupling ratio of {pixel.coupling_ratio:.4f} "
                         "never brings the comparator to trip")
    if pixel.drop <= 0:
        raise PixelError(f"the trip lies {-pixel.drop * 1e3:.2f} mV above the sampled level, so it trips at the step")
    if not 0 <= pixel.sample_time <= pixel.step_time:
        raise PixelError("the sample must come after the gate's fall and before the step")

    top = pixel.reset.level(photocurrent)
    sampled = max(level_after(pixel, top, pixel.sample_time, photocurrent), pixel.clamp)
    at_step = max(level_after(pixel, top, pixel.step_time, photocurrent), pixel.clamp)
    trip = sampled - pixel.drop

    # After the step vd falls from at_step + kick. The drift moves the trip
    # level with time, so the fall is found twice.
    start = at_step + pixel.kick
    seconds = 0.0
    for _ in range(3):
        level = trip - pixel.drift * seconds
        seconds = fall_time(pixel, start, level, photocurrent)
    return pixel.step_time + seconds + pixel.delay


# Stored pixels

AUTO_ZERO_FIELDS = ("fclk", "coupling_ratio", "vstep", "offset", "gate_kick", "kick", "drift", "delay", "clamp",
                    "sample_time", "step_time", "dark_offset", "cd_scale")
SPECIFIED_FIELDS = ("threshold", "delay", "fclk", "dark_offset", "cd_scale")


def pixel_to_dict(pixel):
    auto_zero = isinstance(pixel, AutoZeroPixel)
    return {
        "law": "auto_zero" if auto_zero else "specified",
        "reset": {name: float(getattr(pixel.reset, name)) for name in ("end_dark", "slope", "knee", "feedthrough")},
        "node": {name: [float(value) for value in getattr(pixel.node, name)]
                 for name in ("levels", "capacitance", "leakage_levels", "leakage")},
        **{name: float(getattr(pixel, name)) for name in (AUTO_ZERO_FIELDS if auto_zero else SPECIFIED_FIELDS)},
    }


def pixel_from_dict(data, where="pixel"):
    def number(table, name, place):
        if not isinstance(table, dict) or name not in table:
            raise PixelError(f"{place}: missing {name}")
        value = table[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PixelError(f"{place}: {name} = {value!r} is not a finite number")
        return float(value)

    def numbers(table, name, place):
        if not isinstance(table, dict) or name not in table:
            raise PixelError(f"{place}: missing {name}")
        values = table[name]
        if not isinstance(values, list) or not values:
            raise PixelError(f"{place}: {name} must be a list of numbers")
        return tuple(number({name: value}, name, place) for value in values)

    if not isinstance(data, dict):
        raise PixelError(f"{where}: not a table")
    law = data.get("law", "specified")
    if law not in ("specified", "auto_zero"):
        raise PixelError(f"{where}: unknown law {law!r}")
    kind, fields = (AutoZeroPixel, AUTO_ZERO_FIELDS) if law == "auto_zero" else (Pixel, SPECIFIED_FIELDS)
    reset = data.get("reset")
    node = data.get("node")
    return kind(
        reset=SoftReset(**{name: number(reset, name, f"{where}.reset")
                           for name in ("end_dark", "slope", "knee", "feedthrough")}),
        node=Node(**{name: numbers(node, name, f"{where}.node")
                     for name in ("levels", "capacitance", "leakage_levels", "leakage")}),
        **{name: number(data, name, where) for name in fields},
    )
