"""Temporal noise of one channel at half scale, in either mode, estimated from block runs."""

import math
import re
from pathlib import Path

import blocks
from ground import MODES, finite_figures, mid_scale_photocurrent
from pixel import HALF_SCALE, PixelError

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# A soft reset ends in weak inversion and leaves about half the kT/C of a
# hard one on the node.
SOFT_RESET_SHARE = 0.5

# A switch's noise on the gates or on p2 must come out near kT/C. A band that
# misses part of the switch's bandwidth, or a solver that breaks .noise, lands
# well outside.
KTC_RATIO_RANGE = (0.5, 2.0)

REFERRAL_NAMES = [
    "gate_fall_s", "az_fall_s", "ref_fall_s", "cross_s", "vd_sampled_v", "vd_crossed_v",
    "vd_slope_v_per_s", "p2_before_v", "p2_after_v", "g2_before_v", "g2_after_v",
    "vd_probe_v", "g1_probe_v", "held_probe_v",
    "cross_vd_pulse_s", "vd_probe_vd_pulse_v", "g1_probe_vd_pulse_v",
    "cross_held_pulse_s", "held_probe_held_pulse_v",
]
SAMPLED_NAMES = [
    "noise_pair_v", "noise_p2_v", "noise_held_v", "noise_gates_v", "noise_sampled_v",
    "c_g1_f", "c_g2_f", "c_p2_f", "c_held_f",
]
INTEGRATION_NAMES = ["input_noise_v", "output_noise_v"]


# Arithmetic

def header_temperature(text):
    """The simulation temperature of a kit header, in kelvin."""
    found = re.findall(r"(?im)^\s*\.temp\s+(\S+)", text)
    if len(found) != 1:
        raise blocks.BlockRunError(f"the header sets .temp {len(found)} times, expected once")
    try:
        celsius = float(found[0])
    except ValueError:
        raise blocks.BlockRunError(f".temp {found[0]!r} is not a number") from None
    return celsius + ZERO_CELSIUS


def ktc_volts(temperature, capacitance, share=1.0):
    """rms voltage of the thermal charge left on a capacitance, times share of kT/C."""
    if not temperature > 0 or not capacitance > 0:
        raise PixelError(f"kT/C needs a positive temperature and capacitance, got {temperature}, {capacitance}")
    return math.sqrt(share * BOLTZMANN * temperature / capacitance)


def ktc_ratio(noise, temperature, capacitance):
    """Measured noise power over kT/C: 1 for a switch onto a plain capacitor."""
    return noise**2 / ktc_volts(temperature, capacitance) ** 2


def quadrature(values):
    return math.sqrt(sum(value**2 for value in values))


def gain(rise, run, what):
    if run == 0:
        raise PixelError(f"{what}: the reference moved by exactly zero")
    return rise / run


def on_vd(terms, lsb):
    """Each term in mV rms on vd and in LSB rms, with their total in quadrature."""
    if not lsb > 0:
        raise PixelError(f"the LSB on vd is {lsb} V")
    figures = {"lsb_mv": lsb * 1e3}
    for name, volts in terms.items():
        figures[f"{name}_mv"] = volts * 1e3
        figures[f"{name}_lsb"] = volts / lsb
    total = quadrature(terms.values())
    figures["total_mv"] = total * 1e3
    figures["total_lsb"] = total / lsb
    return figures


# Specified mode

def specified_terms(pixel, input_noise, temperature, photocurrent):
    """Reset kTC and comparator noise on vd, and the LSB of the mid-scale fall."""
    top = pixel.reset.level(photocurrent)
    cd_top = pixel.node.cd(top)
    # vd runs on below the threshold for the comparator's delay.
    current = photocurrent + pixel.dark_offset + pixel.node.dark_current(pixel.threshold)
    fall = top - pixel.threshold + pixel.delay * current / pixel.node.cd(pixel.threshold)
    terms = {
        "reset": ktc_volts(temperature, cd_top, SOFT_RESET_SHARE),
        "comparator": input_noise,
    }
    figures = on_vd(terms, fall / HALF_SCALE)
    figures["cd_ff"] = cd_top * 1e15
    return figures


def measure_specified(header, netlist, folder):
    measured = blocks.measure(header, netlist, folder / "blocks", noise=True)
    temperature = header_temperature(Path(header).read_text())
    photocurrent = mid_scale_photocurrent(MODES["specified"].qfs)
    input_noise = finite_figures(measured.figures, ["input_noise_v"])["input_noise_v"]
    return specified_terms(measured.pixel, input_noise, temperature, photocurrent)


# Auto-zero mode

def auto_zero_gains(figures):
    """Swing, gains and levels of the referral run."""
    values = finite_figures(figures, REFERRAL_NAMES)
    if not (values["gate_fall_s"] < values["az_fall_s"] < values["ref_fall_s"] < values["cross_s"]):
        raise PixelError("the referral run's gate fall, sample, step and crossing are out of order")
    slope = values["vd_slope_v_per_s"]
    if not slope > 0:
        raise PixelError(f"vd falls at {slope} V/s at the crossing")
    fall = values["vd_sampled_v"] - values["vd_crossed_v"]
    if not fall > 0:
        raise PixelError(f"vd fell by {fall} V to the crossing")

    vd_pulse = values["vd_probe_vd_pulse_v"] - values["vd_probe_v"]
    held_pulse = values["held_probe_held_pulse_v"] - values["held_probe_v"]
    # The crossing's move in volts of vd, positive when it comes later
    vd_shift = (values["cross_vd_pulse_s"] - values["cross_s"]) * slope
    held_shift = (values["cross_held_pulse_s"] - values["cross_s"]) * slope
    return {
        "lsb": fall / HALF_SCALE,
        "k1": gain(values["g1_probe_vd_pulse_v"] - values["g1_probe_v"], vd_pulse, "k1"),
        "k2": gain(values["g2_after_v"] - values["g2_before_v"],
                   values["p2_after_v"] - values["p2_before_v"], "k2"),
        "held_gain": gain(held_shift, held_pulse, "held gain"),
        "vd_gain": gain(vd_shift, vd_pulse, "vd gain"),
        "vd_level": values["vd_sampled_v"],
        "vd_crossed": values["vd_crossed_v"],
        "gate_level": values["g2_after_v"],
    }


def auto_zero_terms(gains, sampled, input_noise, temperature):
    """Sampled gate and stored-gate noise and the comparator's, on vd."""
    sampled = finite_figures(sampled, SAMPLED_NAMES)
    k1 = gains["k1"]
    if not 0 < k1 <= 1:
        raise PixelError(f"k1 = {k1} is not a capacitive share")
    terms = {
        "reset": 0.0,
        "sampled_gates": sampled["noise_gates_v"] / k1,
        "sampled_held": sampled["noise_held_v"] * abs(gains["held_gain"]),
        "comparator": input_noise,
    }
    figures = on_vd(terms, gains["lsb"])
    figures["sampled_joint_mv"] = sampled["noise_sampled_v"] * 1e3
    for node in ("g1", "g2", "p2", "held"):
        figures[f"c_{node}_ff"] = sampled[f"c_{node}_f"] * 1e15

    # Checks against kT/C
    # The auto-zero level is common to both gates, so only their difference
    # is a switch's kT/C. The stored gate sits in the auto-zero loop and
    # carries the loop's noise as well, so its ratio is well above 1.
    pair_ktc = ktc_volts(temperature, sampled["c_g1_f"]) ** 2 + ktc_volts(temperature, sampled["c_g2_f"]) ** 2
    figures["ktc_ratio_pair"] = sampled["noise_pair_v"] ** 2 / pair_ktc
    figures["ktc_ratio_p2"] = ktc_ratio(sampled["noise_p2_v"], temperature, sampled["c_p2_f"])
    figures["ktc_ratio_held"] = ktc_ratio(sampled["noise_held_v"], temperature, sampled["c_held_f"])
    low, high = KTC_RATIO_RANGE
    for name in ("ktc_ratio_pair", "ktc_ratio_p2"):
        if not low <= figures[name] <= high:
            raise PixelError(f"{name} = {figures[name]:.3g} lies outside {low} to {high} of kT/C")
    figures.update({"k1": k1, "k2": gains["k2"], "held_gain": gains["held_gain"],
                    "vd_gain": gains["vd_gain"]})
    return figures


def measure_auto_zero(header, netlist, folder):
    temperature = header_temperature(Path(header).read_text())
    photocurrent = mid_scale_photocurrent(MODES["auto_zero"].qfs)

    deck = blocks.write_deck("referral_az.spice", folder, header, netlist,
                             {"photocurrent": photocurrent}, channel="channel_az")
    gains = auto_zero_gains(blocks.run_deck(deck, REFERRAL_NAMES))

    deck = blocks.write_deck("ktc_az.spice", folder, header, netlist,
                             {"vd_level": gains["vd_level"], "k1": gains["k1"], "k2": gains["k2"],
                              "held_gain": gains["held_gain"]}, channel="channel_az")
    sampled = blocks.run_deck(deck, SAMPLED_NAMES)

    deck = blocks.write_deck("noise_az.spice", folder, header, netlist,
                             {"vd_level": gains["vd_crossed"], "gate_level": gains["gate_level"]},
                             channel=None)
    integration = blocks.run_deck(deck, INTEGRATION_NAMES)

    return auto_zero_terms(gains, sampled, integration["input_noise_v"], temperature)


def measure(header, netlist, folder, mode):
    """Runs the mode's noise decks in folder and returns the terms at half scale."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if mode == "specified":
        return measure_specified(header, netlist, folder)
    if mode == "auto_zero":
        return measure_auto_zero(header, netlist, folder)
    raise blocks.BlockRunError(f"unknown mode {mode!r}, expected one of {', '.join(MODES)}")
