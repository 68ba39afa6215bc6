#!/usr/bin/env python3
"""FPN budget of the Tomtick channel at the corner that its inputs give."""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

DEFAULT_INPUTS = Path(__file__).with_name("budget.toml")


class BudgetError(ValueError):
    """An input of the budget is missing, garbled or not physical."""


# Reading the inputs

def load_inputs(path):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise BudgetError(f"{path}: budget file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise BudgetError(f"{path}: not valid TOML ({error})") from None


def entry(inputs, section, key):
    table = inputs.get(section)
    if not isinstance(table, dict):
        raise BudgetError(f"missing table [{section}]")
    if key not in table:
        raise BudgetError(f"missing key {key} in [{section}]")
    return table[key]


def as_number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BudgetError(f"{where} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise BudgetError(f"{where} must be finite, got {value!r}")
    return float(value)


def number(inputs, section, key, positive=True):
    value = as_number(entry(inputs, section, key), f"[{section}] {key}")
    if positive and value <= 0:
        raise BudgetError(f"[{section}] {key} = {value} must be above zero")
    if not positive and value < 0:
        raise BudgetError(f"[{section}] {key} = {value} must not be negative")
    return value


def numbers(inputs, section, key, length=None):
    values = entry(inputs, section, key)
    where = f"[{section}] {key}"
    if not isinstance(values, list) or not values:
        raise BudgetError(f"{where} must be a list of numbers, got {values!r}")
    if length is not None and len(values) != length:
        raise BudgetError(f"{where} must hold {length} numbers, got {len(values)}")
    return [as_number(value, where) for value in values]


def count(inputs, section, key):
    value = entry(inputs, section, key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise BudgetError(f"[{section}] {key} must be a whole number of at least 1, got {value!r}")
    return value


# Device mismatch

def kit_vt_scale(width, length, length_factor, width_factor, area_factor):
    def factor(terms, size):
        a, b, c = terms
        return a * b / size + c

    return (factor(length_factor, length) * factor(width_factor, width)
            * factor(area_factor, width * length))


def side_sigma(avt, width, length, instances, scale=1.0):
    return scale * avt / math.sqrt(width * length * instances)


def pair_offset_sigma(side):
    return math.sqrt(2.0) * side


def offset_sigma(pair_side, mirror_side, gm_ratio):
    return math.hypot(pair_offset_sigma(pair_side), gm_ratio * pair_offset_sigma(mirror_side))


def mim_capacitance(density, width, length, growth):
    return density * (width + growth) * (length + growth)


def mim_sigma(density, width, length, growth, coefficient):
    area = (width + growth) * (length + growth)
    return density * area * coefficient / math.sqrt(area)


# Integration node

def reset_level(vrst, vth_reset):
    return vrst - vth_reset


def integration_swing(vrst, vth_reset, vref):
    vdr = reset_level(vrst, vth_reset) - vref
    if vdr <= 0:
        raise BudgetError(f"VDR = {vdr:.3f} V: the reset level {reset_level(vrst, vth_reset):.3f} V "
                          f"does not clear Vref = {vref:.3f} V")
    return vdr


def dark_current(at_27c, doubling, temperature):
    return at_27c * 2.0 ** ((temperature - 27.0) / doubling)


# Pixel equation

@dataclass(frozen=True)
class Pixel:
    fclk: float
    cd: float
    vd0: float
    vref: float
    idark: float
    iph: float
    vos: float = 0.0


def code(pixel):
    swing = pixel.vd0 - pixel.vref - pixel.vos
    current = pixel.idark + pixel.iph
    if pixel.cd <= 0:
        raise BudgetError(f"CD = {pixel.cd} F is not a capacitance")
    if current <= 0:
        raise BudgetError(f"Idark + Iph = {current} A does not discharge vd toward Vref")
    if swing <= 0:
        raise BudgetError(f"vd starts {-swing:.3f} V below the comparator threshold, so it never ramps down to it")
    return pixel.fclk * pixel.cd * swing / current


def half_scale_photocurrent(pixel, target):
    # Solve in decades of current because the code spans many orders of magnitude.
    def miss(decade):
        return code(replace(pixel, iph=10.0 ** decade)) - target

    if miss(-18.0) <= 0:
        raise BudgetError(f"dark current alone brings the code below {target}")
    return 10.0 ** brentq(miss, -18.0, 0.0, xtol=1e-12)


def fpn_percent(pixel, name, sigma, bits):
    """Code spread for a one-sigma change of one pixel quantity, in % of 2**bits."""
    value = getattr(pixel, name)
    high = code(replace(pixel, **{name: value + sigma}))
    low = code(replace(pixel, **{name: value - sigma}))
    return 100.0 * abs(high - low) / 2.0 / 2**bits


def worst_dark_fpn(pixel, at_27c, doubling, nonuniformity, temperatures, bits):
    terms = []
    for temperature in temperatures:
        idark = dark_current(at_27c, doubling, temperature)
        term = fpn_percent(replace(pixel, idark=idark), "idark", nonuniformity * idark, bits)
        terms.append((term, temperature, idark))
    return max(terms)


def total_fpn(terms):
    return float(np.sqrt(np.sum(np.square(terms))))


# Budget

def budget(inputs):
    def read(section, key, positive=True):
        return number(inputs, section, key, positive)

    bits = count(inputs, "conversion", "bits")
    half_scale = read("conversion", "half_scale_code")
    if half_scale >= 2**bits:
        raise BudgetError(f"[conversion] half_scale_code = {half_scale} is past the {bits}-bit full scale")

    mirror_scale = kit_vt_scale(
        read("mirror", "width_um"), read("mirror", "length_um"),
        numbers(inputs, "kit", "nfet_01v8_vt_scale_length", 3),
        numbers(inputs, "kit", "nfet_01v8_vt_scale_width", 3),
        numbers(inputs, "kit", "nfet_01v8_vt_scale_area", 3))
    pair_side = side_sigma(read("kit", "pfet_01v8_avt_mv_um"), read("input_pair", "width_um"),
                           read("input_pair", "length_um"), count(inputs, "input_pair", "instances_per_side"))
    mirror_side = side_sigma(read("kit", "nfet_01v8_avt_mv_um"), read("mirror", "width_um"),
                             read("mirror", "length_um"), count(inputs, "mirror", "instances_per_side"),
                             mirror_scale)
    gm_ratio = read("mirror", "gm_ratio", positive=False)
    vos_sigma = 1e-3 * offset_sigma(pair_side, mirror_side, gm_ratio)
    reset_sigma = 1e-3 * side_sigma(read("kit", "nfet_01v8_lvt_avt_mv_um"), read("reset_switch", "width_um"),
                                    read("reset_switch", "length_um"), 1)

    mim_shape = (read("kit", "mim_density_ff_um2"), read("integration_node", "mim_width_um"),
                 read("integration_node", "mim_length_um"), read("kit", "mim_edge_growth_um", positive=False))
    mim = 1e-15 * mim_capacitance(*mim_shape)
    cd_sigma = 1e-15 * mim_sigma(*mim_shape, 1e-2 * read("kit", "mim_area_mismatch_pct_um", positive=False))
    cd = 1e-15 * read("integration_node", "cd_total_ff")
    if mim > cd:
        raise BudgetError(f"the MIM alone ({mim * 1e15:.0f} fF) is larger than the total CD ({cd * 1e15:.0f} fF)")

    vrst = read("conversion", "vrst_v")
    vth_reset = read("reset_switch", "vth_v")
    vref = read("conversion", "vref_v")
    vdr = integration_swing(vrst, vth_reset, vref)

    at_27c = 1e-15 * read("dark_current", "at_27c_fa", positive=False)
    doubling = read("dark_current", "doubling_c")
    nonuniformity = read("dark_current", "nonuniformity", positive=False)
    temperatures = numbers(inputs, "dark_current", "temperatures_c")
    temperature = as_number(entry(inputs, "conversion", "temperature_c"), "[conversion] temperature_c")

    unlit = Pixel(fclk=read("conversion", "fclk_hz"), cd=cd, vd0=reset_level(vrst, vth_reset), vref=vref,
                  idark=dark_current(at_27c, doubling, temperature), iph=0.0)
    pixel = replace(unlit, iph=half_scale_photocurrent(unlit, half_scale))

    # Dark current is the one term that grows with temperature. We take it at the worst end of
    # the range against the budget-corner pixel to keep the sum on the safe side.
    dark_term, dark_temperature, idark_worst = worst_dark_fpn(
        pixel, at_27c, doubling, nonuniformity, temperatures, bits)

    terms = {
        "comparator offset": (fpn_percent(pixel, "vos", vos_sigma, bits), f"{vos_sigma * 1e3:.3f} mV"),
        "reset threshold": (fpn_percent(pixel, "vd0", reset_sigma, bits), f"{reset_sigma * 1e3:.3f} mV"),
        "CD": (fpn_percent(pixel, "cd", cd_sigma, bits), f"{cd_sigma * 1e15:.4f} fF"),
        "dark current": (dark_term, f"{nonuniformity * idark_worst * 1e15:.3g} fA at {dark_temperature:g} C"),
    }

    return {
        "temperature": temperature,
        "vrst": vrst,
        "vd0": pixel.vd0,
        "vdr": vdr,
        "pair_sigma": 1e-3 * pair_offset_sigma(pair_side),
        "mirror_sigma": 1e-3 * gm_ratio * pair_offset_sigma(mirror_side),
        "mirror_scale": mirror_scale,
        "vos_sigma": vos_sigma,
        "reset_sigma": reset_sigma,
        "mim": mim,
        "cd": cd,
        "cd_sigma": cd_sigma,
        "iph_half_scale": pixel.iph,
        "code_half_scale": code(pixel),
        "terms": terms,
        "total": total_fpn([term for term, _ in terms.values()]),
    }


def print_table(result, out=sys.stdout):
    rows = [
        ("VD0 = Vrst - VTHrst", f"{result['vd0']:.3f} V"),
        ("VDR = Vrst - VTHrst - Vref", f"{result['vdr']:.3f} V"),
        ("sigma(Vos), input pair", f"{result['pair_sigma'] * 1e3:.3f} mV"),
        ("sigma(Vos), mirror at the input", f"{result['mirror_sigma'] * 1e3:.3f} mV"),
        ("  nfet_01v8 kit VT scale", f"{result['mirror_scale']:.4f}"),
        ("sigma(Vos), comparator", f"{result['vos_sigma'] * 1e3:.3f} mV"),
        ("sigma(VT), reset switch", f"{result['reset_sigma'] * 1e3:.3f} mV"),
        ("MIM capacitance", f"{result['mim'] * 1e15:.1f} fF"),
        ("CD in total", f"{result['cd'] * 1e15:.1f} fF"),
        ("sigma(CD) from the MIM", f"{result['cd_sigma'] * 1e15:.4f} fF"),
        ("half-scale photocurrent", f"{result['iph_half_scale'] * 1e9:.4f} nA"),
        ("half-scale code", f"{result['code_half_scale']:.2f}"),
    ]
    print(f"Tomtick error budget at {result['temperature']:g} C, Vrst {result['vrst']:.2f} V", file=out)
    print(file=out)
    for name, value in rows:
        print(f"{name:<34}{value:>16}", file=out)

    print(file=out)
    print(f"{'FPN at half scale':<20}{'sigma':>26}{'% of full scale':>18}", file=out)
    for name, (term, sigma) in result["terms"].items():
        print(f"{name:<20}{sigma:>26}{term:>18.4f}", file=out)
    print(f"{'total (RSS)':<20}{'':>26}{result['total']:>18.4f}", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tomtick FPN budget")
    parser.add_argument("inputs", nargs="?", default=DEFAULT_INPUTS, help="budget TOML file")
    arguments = parser.parse_args(argv)
    try:
        result = budget(load_inputs(arguments.inputs))
    except BudgetError as error:
        print(f"budget: error: {error}", file=sys.stderr)
        return 1
    print_table(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
