import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
import ground  # noqa: E402
import noise  # noqa: E402
from blocks import BlockRunError  # noqa: E402
from pixel import Node, Pixel, PixelError, SoftReset  # noqa: E402

KT_300 = 1.380649e-23 * 300.0


def ground_figures(**changes):
    figures = {
        "gate_fall_s": 9e-6,
        "t_zero_s": 137e-6,
        "t_held_s": 131e-6,
        "t_step_s": 131.03e-6,
        "current_reset_a": 6e-6,
        "current_awake_a": 3e-6,
        "current_asleep_a": 2e-9,
    }
    figures.update(changes)
    return figures


# Ground sensitivities

def test_static_and_dynamic_from_known_crossings():
    # Held 30 mV high the crossing comes 6 us early, and the step back to 0
    # moves it 30 ns later: -0.2 and -0.001 LSB per mV.
    static, dynamic = ground.sensitivities(137e-6, 131e-6, 131.03e-6)
    assert static == pytest.approx(-0.2, rel=1e-9)
    assert dynamic == pytest.approx(-0.001, rel=1e-6)


def test_sensitivity_signs_follow_the_order_of_the_crossings():
    # A held ground that delays the crossing raises the code, and a step back
    # to 0 that brings the crossing forward means the code rose with the ground.
    static, dynamic = ground.sensitivities(131e-6, 137e-6, 133.7e-6)
    assert static == pytest.approx(0.2, rel=1e-9)
    assert dynamic == pytest.approx(0.11, rel=1e-9)
    static, dynamic = ground.sensitivities(137e-6, 131e-6, 133.7e-6)
    assert static == pytest.approx(-0.2, rel=1e-9)
    assert dynamic == pytest.approx(-0.09, rel=1e-9)


def test_sensitivities_scale_with_clock_and_offset():
    static, dynamic = ground.sensitivities(137e-6, 131e-6, 131.03e-6, fclk=2e6, offset_mv=60.0)
    assert static == pytest.approx(-0.2, rel=1e-9)
    assert dynamic == pytest.approx(-0.001, rel=1e-6)


def test_ground_terms_give_the_mid_scale_code_and_currents():
    terms = ground.ground_terms(ground_figures())
    # 128 us from the gate's fall, plus the count's 1.5
    assert terms["code_mid"] == pytest.approx(129.5, abs=1e-9)
    assert terms["static_lsb_per_mv"] == pytest.approx(-0.2, rel=1e-9)
    assert terms["current_awake_a"] == 3e-6
    assert terms["current_asleep_a"] == 2e-9


@pytest.mark.parametrize("name", ground.NAMES)
def test_ground_terms_fail_on_a_missing_figure(name):
    figures = ground_figures()
    del figures[name]
    with pytest.raises(BlockRunError, match=name):
        ground.ground_terms(figures)


@pytest.mark.parametrize("value", [math.nan, math.inf, "0.1", None])
def test_ground_terms_fail_on_a_garbled_figure(value):
    with pytest.raises(BlockRunError, match="t_held_s"):
        ground.ground_terms(ground_figures(t_held_s=value))


def test_ground_terms_fail_on_a_crossing_before_the_gate_fall():
    with pytest.raises(BlockRunError, match="t_zero_s"):
        ground.ground_terms(ground_figures(t_zero_s=8e-6))


def test_ground_terms_fail_on_a_crossing_before_the_step():
    with pytest.raises(BlockRunError, match="before the ground step"):
        ground.ground_terms(ground_figures(t_step_s=40e-6))


def test_garbled_ground_output_fails_in_the_parser():
    text = "\n".join(f"{name} = 1e-6" for name in ground.NAMES if name != "t_step_s")
    with pytest.raises(BlockRunError, match="t_step_s"):
        blocks.parse_figures(text + "\nt_step_s = 1.3E-04x\n", ground.NAMES)
    with pytest.raises(BlockRunError, match="missing"):
        blocks.parse_figures(text, ground.NAMES)


def test_measure_passes_the_mode_photocurrent(monkeypatch, tmp_path):
    seen = {}

    def write_deck(template, folder, header, netlist, params, channel="channel", logic=False):
        seen.update(template=template, params=params, channel=channel)
        return Path(folder) / template

    monkeypatch.setattr(blocks, "write_deck", write_deck)
    monkeypatch.setattr(blocks, "run_deck", lambda path, names: ground_figures())
    ground.measure("header", "netlist", tmp_path, "auto_zero")
    assert seen["template"] == "ground_az.spice"
    assert seen["channel"] == "channel_az"
    assert seen["params"]["photocurrent"] == pytest.approx(273e-15 * 1e6 / 128, rel=1e-12)
    ground.measure("header", "netlist", tmp_path, "specified")
    assert seen["channel"] == "channel"
    assert seen["params"]["photocurrent"] == pytest.approx(2.1875e-9, rel=1e-12)
    with pytest.raises(BlockRunError, match="unknown mode"):
        ground.measure("header", "netlist", tmp_path, "hard_reset")


def test_terms_fails_outside_signoff(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "model" / "terms.py")],
                            cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "terms: error: SIGNOFF_HEADER" in result.stderr


# kT/C

def test_ktc_of_a_known_capacitor():
    # kT/C at 300 K on 100 fF is 203.5 uV rms, and a soft reset leaves half the power.
    assert noise.ktc_volts(300.0, 100e-15) == pytest.approx(203.52e-6, rel=1e-4)
    assert noise.ktc_volts(300.0, 100e-15, noise.SOFT_RESET_SHARE) == pytest.approx(
        203.52e-6 / math.sqrt(2), rel=1e-4)
    assert noise.ktc_volts(300.0, 400e-15) == pytest.approx(noise.ktc_volts(300.0, 100e-15) / 2, rel=1e-12)


def test_ktc_ratio_is_one_for_plain_kt_over_c():
    volts = math.sqrt(KT_300 / 250e-15)
    assert noise.ktc_ratio(volts, 300.0, 250e-15) == pytest.approx(1.0, rel=1e-12)
    assert noise.ktc_ratio(2 * volts, 300.0, 250e-15) == pytest.approx(4.0, rel=1e-12)


@pytest.mark.parametrize("temperature, capacitance", [(0.0, 1e-13), (300.0, 0.0), (300.0, -1e-13)])
def test_ktc_fails_off_physical_values(temperature, capacitance):
    with pytest.raises(PixelError):
        noise.ktc_volts(temperature, capacitance)


def test_header_temperature():
    assert noise.header_temperature("* ss_cold\n.option seed=1\n.temp -20\n.param vdd=1.62\n") == pytest.approx(253.15)
    with pytest.raises(BlockRunError, match="0 times"):
        noise.header_temperature(".param vdd=1.8\n")
    with pytest.raises(BlockRunError, match="2 times"):
        noise.header_temperature(".temp 27\n.temp 85\n")
    with pytest.raises(BlockRunError, match="not a number"):
        noise.header_temperature(".temp hot\n")


def test_terms_on_vd_add_in_quadrature():
    figures = noise.on_vd({"reset": 0.3e-3, "comparator": 0.4e-3}, 5e-3)
    assert figures["lsb_mv"] == pytest.approx(5.0)
    assert figures["reset_lsb"] == pytest.approx(0.06)
    assert figures["total_mv"] == pytest.approx(0.5)
    assert figures["total_lsb"] == pytest.approx(0.1)
    with pytest.raises(PixelError):
        noise.on_vd({"reset": 0.3e-3}, 0.0)


# Specified mode

def flat_pixel(cd=250e-15, vd0=1.0, threshold=0.3, delay=0.0):
    reset = SoftReset(end_dark=vd0, slope=0.0, knee=1e-9, feedthrough=0.0)
    node = Node(levels=(0.2, 1.5), capacitance=(cd, cd), leakage_levels=(0.2, 1.5), leakage=(0.0, 0.0))
    return Pixel(reset=reset, node=node, threshold=threshold, delay=delay, fclk=1e6)


def test_specified_terms_of_a_flat_pixel():
    figures = noise.specified_terms(flat_pixel(), 0.2e-3, 300.0, 2e-9)
    # 0.7 V over 128 codes, and kT / 2CD on 250 fF
    assert figures["lsb_mv"] == pytest.approx(700 / 128, rel=1e-9)
    assert figures["reset_mv"] == pytest.approx(math.sqrt(KT_300 / 500e-15) * 1e3, rel=1e-9)
    assert figures["comparator_mv"] == pytest.approx(0.2)
    assert figures["cd_ff"] == pytest.approx(250.0)
    assert figures["total_mv"] == pytest.approx(math.hypot(figures["reset_mv"], 0.2), rel=1e-9)


def test_specified_fall_runs_on_for_the_delay():
    # 2 nA for 200 ns on 250 fF is 1.6 mV more fall.
    figures = noise.specified_terms(flat_pixel(delay=200e-9), 0.2e-3, 300.0, 2e-9)
    assert figures["lsb_mv"] == pytest.approx(701.6 / 128, rel=1e-9)


# Auto-zero mode

def referral_figures(**changes):
    figures = {
        "gate_fall_s": 9e-6, "az_fall_s": 9.5e-6, "ref_fall_s": 10e-6, "cross_s": 137e-6,
        "vd_sampled_v": 1.27, "vd_crossed_v": 0.67, "vd_slope_v_per_s": 4.4e3,
        "p2_before_v": 0.6, "p2_after_v": 0.0, "g2_before_v": 0.6, "g2_after_v": 0.225,
        "vd_probe_v": 1.144, "g1_probe_v": 0.504, "held_probe_v": 0.875,
        # 4 mV on vd gives 2.4 mV on g1 and a crossing 4.4 mV of vd later
        "cross_vd_pulse_s": 138e-6, "vd_probe_vd_pulse_v": 1.148, "g1_probe_vd_pulse_v": 0.5064,
        # 4 mV on the stored gate moves the crossing 2.2 mV of vd later
        "cross_held_pulse_s": 137.5e-6, "held_probe_held_pulse_v": 0.879,
    }
    figures.update(changes)
    return figures


def sampled_figures(**changes):
    figures = {
        "noise_pair_v": math.sqrt(KT_300 / 500e-15 + KT_300 / 400e-15),
        "noise_p2_v": math.sqrt(KT_300 / 250e-15),
        "noise_held_v": 1e-3, "noise_gates_v": 0.1e-3, "noise_sampled_v": 0.55e-3,
        "c_g1_f": 500e-15, "c_g2_f": 400e-15, "c_p2_f": 250e-15, "c_held_f": 65e-15,
    }
    figures.update(changes)
    return figures


def test_auto_zero_gains_from_known_runs():
    gains = noise.auto_zero_gains(referral_figures())
    assert gains["lsb"] == pytest.approx(0.6 / 128, rel=1e-9)
    assert gains["k1"] == pytest.approx(0.6, rel=1e-6)
    assert gains["k2"] == pytest.approx(0.625, rel=1e-9)
    assert gains["held_gain"] == pytest.approx(0.55, rel=1e-6)
    assert gains["vd_gain"] == pytest.approx(1.1, rel=1e-6)
    assert gains["gate_level"] == 0.225
    assert gains["vd_level"] == 1.27


def test_held_gain_takes_the_sign_of_the_crossing_move():
    earlier = noise.auto_zero_gains(referral_figures(cross_held_pulse_s=136.5e-6))
    assert earlier["held_gain"] == pytest.approx(-0.55, rel=1e-6)
    falling = noise.auto_zero_gains(referral_figures(cross_held_pulse_s=136.5e-6, held_probe_held_pulse_v=0.871))
    assert falling["held_gain"] == pytest.approx(0.55, rel=1e-6)


@pytest.mark.parametrize("name", noise.REFERRAL_NAMES)
def test_auto_zero_gains_fail_on_a_missing_figure(name):
    figures = referral_figures()
    del figures[name]
    with pytest.raises(BlockRunError, match=name):
        noise.auto_zero_gains(figures)


def test_auto_zero_gains_fail_on_garbled_or_void_runs():
    with pytest.raises(BlockRunError, match="k1|g1_probe_v"):
        noise.auto_zero_gains(referral_figures(g1_probe_v=math.nan))
    with pytest.raises(PixelError, match="out of order"):
        noise.auto_zero_gains(referral_figures(az_fall_s=8e-6))
    with pytest.raises(PixelError, match="k1"):
        noise.auto_zero_gains(referral_figures(vd_probe_vd_pulse_v=1.144))
    with pytest.raises(PixelError, match="fell"):
        noise.auto_zero_gains(referral_figures(vd_crossed_v=1.3))


def test_auto_zero_terms_refer_each_level_to_vd():
    gains = noise.auto_zero_gains(referral_figures(cross_held_pulse_s=136.5e-6))
    figures = noise.auto_zero_terms(gains, sampled_figures(), 0.5e-3, 300.0)
    assert figures["reset_mv"] == 0.0
    # 0.1 mV across the gates over k1 = 0.6, 1 mV on the stored gate times 0.55
    assert figures["sampled_gates_mv"] == pytest.approx(0.1 / 0.6, rel=1e-6)
    assert figures["sampled_held_mv"] == pytest.approx(0.55, rel=1e-6)
    assert figures["comparator_mv"] == pytest.approx(0.5)
    assert figures["total_mv"] == pytest.approx(math.sqrt((0.1 / 0.6) ** 2 + 0.55**2 + 0.5**2), rel=1e-6)
    assert figures["total_lsb"] == pytest.approx(figures["total_mv"] / (600 / 128), rel=1e-9)
    assert figures["ktc_ratio_pair"] == pytest.approx(1.0, rel=1e-9)
    assert figures["ktc_ratio_p2"] == pytest.approx(1.0, rel=1e-9)
    assert figures["c_g1_ff"] == pytest.approx(500.0)


def test_auto_zero_terms_fail_on_a_garbled_noise_figure():
    gains = noise.auto_zero_gains(referral_figures())
    with pytest.raises(BlockRunError, match="noise_held_v"):
        noise.auto_zero_terms(gains, sampled_figures(noise_held_v=math.nan), 0.5e-3, 300.0)
    figures = sampled_figures()
    del figures["c_p2_f"]
    with pytest.raises(BlockRunError, match="c_p2_f"):
        noise.auto_zero_terms(gains, figures, 0.5e-3, 300.0)
    with pytest.raises(PixelError, match="k1"):
        noise.auto_zero_terms({**gains, "k1": 1.5}, sampled_figures(), 0.5e-3, 300.0)


@pytest.mark.parametrize("change", [{"noise_pair_v": 1e-6}, {"noise_p2_v": 1e-3}])
def test_auto_zero_terms_fail_far_from_ktc(change):
    gains = noise.auto_zero_gains(referral_figures())
    with pytest.raises(PixelError, match="kT/C"):
        noise.auto_zero_terms(gains, sampled_figures(**change), 0.5e-3, 300.0)
