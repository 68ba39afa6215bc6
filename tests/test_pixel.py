import math
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import pixel  # noqa: E402
from pixel import Node, Pixel, PixelError, SoftReset  # noqa: E402

FCLK = 1e6


def flat_node(cd=250e-15, leakage=0.0):
    return Node(levels=(0.2, 1.5), capacitance=(cd, cd), leakage_levels=(0.2, 1.5), leakage=(leakage, leakage))


def flat_pixel(cd=250e-15, vd0=1.0, threshold=0.3, delay=0.0, leakage=0.0):
    reset = SoftReset(end_dark=vd0, slope=0.0, knee=1e-9, feedthrough=0.0)
    return Pixel(reset=reset, node=flat_node(cd, leakage), threshold=threshold, delay=delay, fclk=FCLK)


# Pixel equation

def test_known_code():
    # 250 fF over 0.7 V at 2 nA takes 87.5 us: the count stops at 87 + 2.
    subject = flat_pixel()
    assert pixel.crossing_time(subject, 2e-9) == pytest.approx(87.5e-6, rel=1e-9)
    assert pixel.continuous_code(subject, 2e-9) == pytest.approx(89.0, abs=1e-6)
    assert pixel.code(subject, 2e-9) == 89


def test_doubled_cd_doubles_the_fall():
    single = pixel.crossing_time(flat_pixel(cd=250e-15), 2e-9)
    double = pixel.crossing_time(flat_pixel(cd=500e-15), 2e-9)
    assert double == pytest.approx(2 * single, rel=1e-9)
    assert pixel.code(flat_pixel(cd=500e-15), 2e-9) == 177


def test_delay_and_leakage_lengthen_and_shorten():
    base = pixel.continuous_code(flat_pixel(), 2e-9)
    assert pixel.continuous_code(flat_pixel(delay=1e-6), 2e-9) == pytest.approx(base + 1.0, abs=1e-6)
    # 2 nA of leakage doubles the current, so the fall halves.
    assert pixel.crossing_time(flat_pixel(leakage=2e-9), 2e-9) == pytest.approx(43.75e-6, rel=1e-9)


def test_lower_threshold_gives_a_higher_code():
    # 1 mV more swing at 250 fF and 2 nA is 0.125 us, 0.125 codes.
    change = pixel.continuous_code(flat_pixel(threshold=0.299), 2e-9) - pixel.continuous_code(flat_pixel(), 2e-9)
    assert change == pytest.approx(0.125, abs=1e-6)


def test_codes_saturate_and_reach_zero_current():
    assert pixel.code(flat_pixel(), 1e-12) == 255
    assert pixel.code(flat_pixel(), 1e-6) == 2


def test_threshold_above_reset_level_fails():
    with pytest.raises(PixelError, match="below the threshold"):
        pixel.crossing_time(flat_pixel(vd0=0.29), 2e-9)


def test_photocurrent_and_full_scale_charge():
    subject = flat_pixel()
    current = pixel.photocurrent_for(subject, 128)
    # 128 - 1.5 cycles of 1 us for 175 fC
    assert current == pytest.approx(175e-15 / 126.5e-6, rel=1e-9)
    assert pixel.full_scale_charge(subject) == pytest.approx(current * 128 / FCLK, rel=1e-12)


def test_code_change_sign():
    subject = flat_pixel()
    lower = replace(subject, threshold=0.298)
    assert pixel.code_change_pct(subject, lower, 2e-9) == pytest.approx(100 * 0.25 / 256, rel=1e-6)
    assert pixel.code_change_pct(lower, subject, 2e-9) == pytest.approx(-100 * 0.25 / 256, rel=1e-6)


# CD from the ramp

def test_ramp_gives_cd():
    # 60 nA through 300 fF falls 0.2 V/us.
    levels = [1.0, 0.8, 0.6, 0.4]
    times = [10e-6, 11e-6, 12e-6, 13e-6]
    node = pixel.node_from_ramp(levels, times, 60e-9, [0.35, 1.0], [1e-12, 2e-12])
    assert node.cd(0.7) == pytest.approx(300e-15, rel=1e-9)
    assert node.charge(0.4, 1.0) == pytest.approx(180e-15, rel=1e-6)
    assert node.dark_current(0.35) == pytest.approx(1e-12)


def test_reversed_ramp_fails():
    with pytest.raises(PixelError, match="rise in order"):
        pixel.node_from_ramp([1.0, 0.8, 0.6], [12e-6, 11e-6, 10e-6], 60e-9, [0.35], [0.0])
    with pytest.raises(PixelError, match="fall in order"):
        pixel.node_from_ramp([0.6, 0.8, 1.0], [10e-6, 11e-6, 12e-6], 60e-9, [0.35], [0.0])
    with pytest.raises(PixelError, match="discharge"):
        pixel.node_from_ramp([1.0, 0.8], [10e-6, 11e-6], -60e-9, [0.35], [0.0])


def test_uneven_cd_is_integrated():
    node = pixel.node_from_ramp([1.0, 0.6, 0.2], [0.0, 1e-6, 3e-6], 40e-9, [0.2], [0.0])
    # 100 fF at 0.8 V and 200 fF at 0.4 V, straight between them and flat outside
    assert node.cd(0.6) == pytest.approx(150e-15, rel=1e-9)
    assert node.charge(0.4, 0.8) == pytest.approx(60e-15, rel=1e-9)
    assert node.charge(0.2, 1.0) == pytest.approx(40e-9 * 3e-6, rel=1e-9)


# Soft reset

def test_soft_reset_law_known_answer():
    law = SoftReset(end_dark=1.1, slope=0.03, knee=1e-9, feedthrough=0.005)
    assert law.level(0.0) == pytest.approx(1.095)
    assert law.level(5e-9) == pytest.approx(1.1 - 0.03 * math.log(6) - 0.005, abs=1e-12)

    low = (2e-9, 1.1 - 0.03 * math.log(3))
    high = (20e-9, 1.1 - 0.03 * math.log(21))
    fitted = pixel.fit_soft_reset(1.1, low, high, 0.005)
    assert fitted.knee == pytest.approx(1e-9, rel=1e-6)
    assert fitted.slope == pytest.approx(0.03, rel=1e-6)
    assert fitted.level(5e-9) == pytest.approx(law.level(5e-9), abs=1e-9)


def test_soft_reset_lowers_vd0_and_raises_current_code():
    subject = replace(flat_pixel(), reset=SoftReset(end_dark=1.0, slope=0.03, knee=1e-9, feedthrough=0.0))
    # At 2 nA VD0 falls by 30 mV ln 3, which is 33 mV, so the code falls by 4.1.
    drop = 0.03 * math.log(3)
    expected = 89.0 - drop * 250e-15 / 2e-9 * FCLK
    assert pixel.continuous_code(subject, 2e-9) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("low, high", [
    ((2e-9, 1.09), (20e-9, 1.095)),    # the brighter reset ends higher
    ((2e-9, 1.09), (20e-9, 1.09)),     # no drop between them
    ((2e-9, 1.09), (20e-9, 0.9)),      # drop ratio beyond the current ratio
    ((20e-9, 1.05), (2e-9, 1.09)),     # currents in the wrong order
])
def test_soft_reset_fit_rejects_unphysical_levels(low, high):
    with pytest.raises(PixelError):
        pixel.fit_soft_reset(1.1, low, high, 0.005)


# Stored pixels

def test_pixel_round_trip():
    subject = replace(flat_pixel(delay=2e-7), dark_offset=1e-15, cd_scale=1.01)
    assert pixel.pixel_from_dict(pixel.pixel_to_dict(subject)) == subject


@pytest.mark.parametrize("damage", [
    lambda data: data.pop("threshold"),
    lambda data: data["reset"].pop("knee"),
    lambda data: data.update(delay="fast"),
    lambda data: data["node"].update(levels=[0.2]),
    lambda data: data["node"].update(capacitance=[]),
    lambda data: data.update(fclk=float("nan")),
])
def test_garbled_pixel_fails(damage):
    data = pixel.pixel_to_dict(flat_pixel())
    damage(data)
    with pytest.raises(PixelError):
        pixel.pixel_from_dict(data)


# Auto-zero pixel

def flat_auto_zero(cd=250e-15, ratio=1.0, vstep=0.6, offset=0.0, gate_kick=0.0, kick=0.0, drift=0.0,
                   delay=0.0, clamp=0.0):
    reset = SoftReset(end_dark=1.0, slope=0.0, knee=1e-9, feedthrough=0.0)
    return pixel.AutoZeroPixel(reset=reset, node=flat_node(cd), fclk=FCLK, coupling_ratio=ratio, vstep=vstep,
                               offset=offset, gate_kick=gate_kick, kick=kick, drift=drift, delay=delay,
                               clamp=clamp, sample_time=0.5e-6, step_time=1e-6)


def test_auto_zero_known_code():
    # Sampled at 0.996 V, trips at 0.396 V, and falls 0.596 V from the step
    # at 1 us: 74.5 us more at 250 fF and 2 nA.
    subject = flat_auto_zero()
    assert pixel.crossing_time(subject, 2e-9) == pytest.approx(75.5e-6, rel=1e-6)
    assert pixel.code(subject, 2e-9) == 77


def test_doubled_input_coupling_halves_the_drop():
    # Twice C1 against the same parasitics takes k1 from 0.4 to 0.8 here.
    single = flat_auto_zero(ratio=0.5 / 0.4)
    double = flat_auto_zero(ratio=0.5 / 0.8)
    assert single.drop == pytest.approx(2 * double.drop, rel=1e-12)
    # 0.75 V and 0.375 V of drop, less the 4 mV between sample and step
    assert pixel.crossing_time(single, 2e-9) == pytest.approx(1e-6 + 0.746 * 125e-6, rel=1e-6)
    assert pixel.crossing_time(double, 2e-9) == pytest.approx(1e-6 + 0.371 * 125e-6, rel=1e-6)


def test_reversed_step_fails():
    with pytest.raises(PixelError, match="never brings"):
        pixel.crossing_time(flat_auto_zero(vstep=-0.6), 2e-9)
    with pytest.raises(PixelError, match="trips at the step"):
        pixel.crossing_time(flat_auto_zero(offset=-0.7), 2e-9)


def test_reversed_drift_moves_the_other_way():
    # 1 V/s of drift over about 75 us is 75 uV, 0.0094 codes at 125 us/V.
    base = pixel.continuous_code(flat_auto_zero(), 2e-9)
    rising = pixel.continuous_code(flat_auto_zero(drift=1.0), 2e-9) - base
    falling = pixel.continuous_code(flat_auto_zero(drift=-1.0), 2e-9) - base
    assert rising == pytest.approx(74.5e-6 * 125, rel=0.02)
    assert falling == pytest.approx(-74.5e-6 * 125, rel=0.02)


def test_kicks_shorten_the_fall():
    base = pixel.crossing_time(flat_auto_zero(), 2e-9)
    # 29 mV of kick into vd is 3.625 us at 125 us/V.
    assert pixel.crossing_time(flat_auto_zero(kick=-0.029), 2e-9) == pytest.approx(base - 3.625e-6, rel=1e-6)
    # A gate kick of 38 mV on vd's scale lowers the drop by as much.
    assert pixel.crossing_time(flat_auto_zero(gate_kick=-0.038), 2e-9) == pytest.approx(base - 4.75e-6, rel=1e-6)


def test_ground_at_the_sample_scales_the_code():
    # A 30 mV higher ground takes the step to 0.57 V, 3.75 us less.
    base = pixel.crossing_time(flat_auto_zero(), 2e-9)
    assert pixel.crossing_time(flat_auto_zero(vstep=0.57), 2e-9) == pytest.approx(base - 3.75e-6, rel=1e-6)


def test_auto_zero_floor_and_clamp():
    # A bright pixel is sampled on the clamp and falls its 0.6 V from there
    # in 0.15 us, so the control's floor of 3 holds, where the specified mode
    # reads 2.
    bright = flat_auto_zero(clamp=0.3, delay=100e-9)
    assert pixel.crossing_time(bright, 1e-6) == pytest.approx(1.25e-6, rel=1e-6)
    assert pixel.code(bright, 1e-6) == 3
    assert pixel.code(flat_pixel(), 1e-6) == 2


def test_auto_zero_round_trip():
    subject = flat_auto_zero(offset=1e-3, kick=-0.03, drift=2.0, delay=1.5e-7, clamp=0.3)
    again = pixel.pixel_from_dict(pixel.pixel_to_dict(subject))
    assert isinstance(again, pixel.AutoZeroPixel)
    assert again == subject
    data = pixel.pixel_to_dict(subject)
    data["law"] = "nokit"
    with pytest.raises(PixelError, match="unknown law"):
        pixel.pixel_from_dict(data)
    del data["law"]
    with pytest.raises(PixelError, match="missing threshold"):
        pixel.pixel_from_dict(data)
