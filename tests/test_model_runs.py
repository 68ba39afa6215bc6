import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
import frames  # noqa: E402
import pixel  # noqa: E402
from blocks import BlockRunError  # noqa: E402
from frames import MismatchFileError  # noqa: E402
from test_pixel import flat_pixel  # noqa: E402

# ngspice output

OUTPUT = """Circuit: block run
end_dark            =  1.106299e+00
end_dark_v = 1.1063
delay_s = 1.98131E-07
"""


def test_figures_are_read():
    figures = blocks.parse_figures(OUTPUT, ["end_dark_v", "delay_s"])
    assert figures == {"end_dark_v": 1.1063, "delay_s": pytest.approx(198.131e-9)}


@pytest.mark.parametrize("text, message", [
    ("delay_s = 1e-7\n", "missing"),
    ("end_dark_v = \ndelay_s = 1e-7\n", "missing"),
    ("end_dark_v = 1.1V\ndelay_s = 1e-7\n", "not a number"),
    ("end_dark_v = nan\ndelay_s = 1e-7\n", "not finite"),
    ("end_dark_v = 1.1\nend_dark_v = 1.2\ndelay_s = 1e-7\n", "twice"),
    ("", "missing"),
])
def test_garbled_output_fails(text, message):
    with pytest.raises(BlockRunError, match=message):
        blocks.parse_figures(text, ["end_dark_v", "delay_s"])


def test_figures_are_printed_as_signoff_reads_them(capsys):
    blocks.print_figures({"code_error": 1, "qfs_fc": 276.41234, "delay_ns": -0.00012345678})
    assert capsys.readouterr().out == "code_error = 1\nqfs_fc = 276.412\ndelay_ns = -0.000123457\n"


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), float("-inf")])
def test_a_figure_that_is_not_finite_prints_nothing(capsys, bad):
    with pytest.raises(pixel.PixelError, match="model_code = .* is not finite"):
        blocks.print_figures({"code_error": 0, "model_code": bad})
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("error", [BlockRunError("no vector"), pixel.PixelError("no crossing"),
                                   OSError("no deck"), KeyError("vd0")])
def test_a_failed_command_ends_with_status_1(capsys, error):
    def main():
        raise error
    with pytest.raises(SystemExit) as ended:
        blocks.run_command("model_az", main)
    assert ended.value.code == 1
    assert capsys.readouterr().err.startswith("model_az: error: ")


def test_photodiode_dark_current_removes_gmin():
    # 1 pS of gmin plus 0.2 fA, at 0.35 V and 1.1 V; the source current is negative.
    figures = {"open_dark_v": 1.1, "dark_high_a": -(1.1e-12 + 0.2e-15), "dark_low_a": -(0.35e-12 + 0.2e-15)}
    assert blocks.photodiode_dark_current(figures) == pytest.approx(0.2e-15, rel=1e-6)


def test_nominal_header_turns_mismatch_off(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n.option seed=3\n")
    path, switched = blocks.nominal_header(header, tmp_path)
    assert switched
    assert ".param MC_MM_SWITCH=0" in path.read_text()
    header.write_text(".param MC_MM_SWITCH=0\n")
    _, switched = blocks.nominal_header(header, tmp_path)
    assert not switched


# Mismatch files of the frames

def write_run(folder, count=3, values=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "values.csv").write_text(values if values is not None else
                                       "row,where,value,unit,netlist\n"
                                       f'fpn_comparator,"ss_cold, sigma of {count} samples",0.15,%,layout\n')
    nominal = flat_pixel()
    for number in range(1, count + 1):
        sample = flat_pixel(threshold=0.3 + 0.001 * number)
        sample_folder = folder / "model" / f"ss_cold_sample_{number}"
        sample_folder.mkdir(parents=True, exist_ok=True)
        (sample_folder / "pixel.json").write_text(json.dumps({
            "sample": pixel.pixel_to_dict(sample), "nominal": pixel.pixel_to_dict(nominal),
            "dark_offset": 0.0}))
    return folder


def test_run_is_read(tmp_path):
    run = write_run(tmp_path / "run")
    assert frames.row_sigma(run / "values.csv") == (0.15, 3)
    nominal, samples, dark = frames.read_samples(run / "model", 3)
    sigmas = frames.spreads(nominal, samples, dark)
    assert sigmas["threshold"] == pytest.approx(1e-3)
    assert sigmas["reset"] == 0.0


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(MismatchFileError, match="not found"):
        frames.row_sigma(tmp_path / "values.csv")


@pytest.mark.parametrize("values", [
    "row,where,value,unit,netlist\n",
    "row,where,value,unit,netlist\nfpn_comparator,\"tt, sigma of 3 samples\",0.1,%,layout\n",
    "row,where,value,unit,netlist\nfpn_comparator,\"ss_cold, sigma of 3 samples\",low,%,layout\n",
    "row,where,value,unit,netlist\nfpn_comparator,ss_cold,0.1,%,layout\n",
])
def test_garbled_values_file_fails(tmp_path, values):
    run = write_run(tmp_path / "run", values=values)
    with pytest.raises(MismatchFileError):
        frames.row_sigma(run / "values.csv")


def test_missing_sample_fails(tmp_path):
    run = write_run(tmp_path / "run", count=3)
    (run / "model" / "ss_cold_sample_2" / "pixel.json").unlink()
    with pytest.raises(MismatchFileError, match="sample_2.*not found"):
        frames.read_samples(run / "model", 3)


@pytest.mark.parametrize("text", ["", "{", '{"sample": {}}', '{"sample": 1, "nominal": 2, "dark_offset": 0}'])
def test_garbled_sample_fails(tmp_path, text):
    run = write_run(tmp_path / "run", count=2)
    (run / "model" / "ss_cold_sample_1" / "pixel.json").write_text(text)
    with pytest.raises(MismatchFileError, match="garbled"):
        frames.read_samples(run / "model", 2)


def test_frames_command_fails_on_a_missing_run(tmp_path, capsys):
    assert frames.main(["--run", str(tmp_path / "nothing")]) == 1
    assert "not found" in capsys.readouterr().err


# Worst pixel and FPN

@pytest.mark.parametrize("codes, expected", [
    ([[128.0, 131.0], [127.0, 126.0]], (0, 1, 3.0)),
    ([[126.0, 127.0], [131.0, 128.0]], (1, 0, 3.0)),
    ([[130.0, 128.0], [128.0, 122.0]], (1, 1, -5.0)),
    ([[122.0, 128.0], [128.0, 130.0]], (0, 0, -5.0)),
])
def test_worst_pixel_either_order(codes, expected):
    assert frames.worst_pixel(codes) == expected


def test_fpn_of_a_known_spread():
    codes = np.array([127.0, 129.0] * 50)
    assert frames.fpn_pct(codes) == pytest.approx(100 * np.std(codes, ddof=1) / 256)
    assert frames.fpn_pct(codes) == pytest.approx(0.3922, abs=1e-3)


def test_comparator_frame_follows_the_threshold_sigma():
    # 1 mV of threshold at 250 fF and about 1.4 nA is 0.18 codes, 0.07 % of 2^8.
    nominal = flat_pixel()
    sigmas = {"threshold": 1e-3, "delay": 0.0, "reset": 0.0, "cd": 0.0, "dark": 0.0}
    pixels = frames.draw_pixels(nominal, sigmas, frames.COMPARATOR_TERMS)
    current = pixel.photocurrent_for(nominal, 128)
    continuous, held = frames.render(pixels, current)
    expected = 100 * 1e-3 * 250e-15 / current * 1e6 / 256
    assert frames.fpn_pct(continuous) == pytest.approx(expected, rel=0.15)


# Auto-zero block runs

SLOPE = 0.6 * 1e6 / 128


def auto_zero_figures(drop=0.6, delay=200e-9, ratio_input=0.6, ratio_reference=0.63, drift=0.0):
    figures = {"end_dark_v": 1.3, "open_dark_v": 1.295, "end_low_v": 1.28, "end_high_v": 1.2,
               "sampled_dark_v": 1.293, "kick_v": -0.029, "clamp_v": 0.7,
               "node_high_a": -1e-15, "dark_high_a": -1e-16, "node_low_a": -5e-16, "dark_low_a": -5e-17,
               "slope_v_per_s": SLOPE, "coupling_input": ratio_input, "coupling_reference": ratio_reference,
               "gate_kick_v": -0.023, "gate_drift_v_per_s": drift}
    for index in range(blocks.RAMP_LEVELS):
        figures[f"ramp_level_{index}"] = 1.25 - 0.08 * index
        figures[f"ramp_time_{index}"] = 10.3e-6 + index * 0.08 * 480e-15 / blocks.RAMP_CURRENT
    for name, slope, seconds in (("", SLOPE, 128e-6), ("_fast", 2 * SLOPE, 64e-6)):
        figures[f"sampled{name}_v"] = 1.29
        figures[f"trip{name}_v"] = 1.29 - drop - slope * delay
        figures[f"trip_seconds{name}"] = seconds
    return figures


def test_trip_and_delay_are_parted():
    drop, delay = blocks.trip_and_delay(auto_zero_figures(), 0.0)
    assert drop == pytest.approx(0.6, abs=1e-9)
    assert delay == pytest.approx(200e-9, rel=1e-6)


def test_swapped_trips_fail():
    figures = auto_zero_figures()
    figures["trip_v"], figures["trip_fast_v"] = figures["trip_fast_v"], figures["trip_v"]
    with pytest.raises(BlockRunError, match="delay"):
        blocks.trip_and_delay(figures, 0.0)


def test_auto_zero_pixel_from_figures():
    subject = blocks.auto_zero_pixel(auto_zero_figures())
    # k2 / k1 = 1.05, and the gate kick of 23 mV on g1 is 38.3 mV on vd.
    assert subject.coupling_ratio == pytest.approx(1.05, rel=1e-9)
    assert subject.gate_kick == pytest.approx(-0.023 / 0.6, rel=1e-9)
    assert subject.drop == pytest.approx(0.6, abs=1e-9)
    assert subject.offset == pytest.approx(0.6 - 0.63 + 0.023 / 0.6, abs=1e-9)
    assert subject.node.cd(1.0) == pytest.approx(480e-15, rel=1e-6)
    # A doubled C1 shows as a doubled k1 and half the ratio.
    doubled = blocks.auto_zero_pixel(auto_zero_figures(ratio_input=0.3))
    assert doubled.coupling_ratio == pytest.approx(2 * subject.coupling_ratio, rel=1e-9)


def test_drift_is_taken_out_of_the_trips():
    # A drift of g1 - g2 of 6 V/s on g1 is 10 V/s on vd, which the trips
    # carry as drift times their time after the step.
    figures = auto_zero_figures(drift=6.0)
    figures["trip_v"] -= 10.0 * 128e-6
    figures["trip_fast_v"] -= 10.0 * 64e-6
    subject = blocks.auto_zero_pixel(figures)
    assert subject.drift == pytest.approx(10.0, rel=1e-9)
    assert subject.drop == pytest.approx(0.6, abs=1e-9)
    assert subject.delay == pytest.approx(200e-9, rel=1e-6)


@pytest.mark.parametrize("name, value", [("coupling_input", 1.4), ("coupling_reference", -0.6)])
def test_garbled_couplings_fail(name, value):
    figures = auto_zero_figures()
    figures[name] = value
    with pytest.raises(BlockRunError, match="between 0 and 1"):
        blocks.auto_zero_pixel(figures)


def test_missing_auto_zero_figure_fails():
    figures = auto_zero_figures()
    del figures["kick_v"]
    with pytest.raises(KeyError):
        blocks.auto_zero_pixel(figures)


def test_flat_extraction_names_the_preamplifier():
    assert blocks.preamp_prefix(ROOT / "cells" / "comparator_az.spice") == "xpre."


def test_extracted_preamplifier_nets(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt comparator_az vdd vss inp\nX0 xpre_g1 xpre_tail vdd vdd pfet\n.ends\n")
    assert blocks.preamp_prefix(netlist) == "xpre_"


# Model against the whole channel, over the same samples

def test_fpn_agreement_of_a_known_spread():
    import fpn_agreement_az
    from test_pixel import flat_auto_zero
    nominal = flat_auto_zero()
    pixels = [flat_auto_zero(offset=offset) for offset in (-2e-3, 0.0, 2e-3)]
    model = [pixel.crossing_time(subject, 2e-9) * 1e6 for subject in pixels]
    # The same crossings give 0 %, and twice their spread 100 %.
    same = fpn_agreement_az.compare(nominal, pixels, model, 2e-9)
    assert same["fpn_agreement_pct"] == pytest.approx(0.0, abs=1e-6)
    # 2 mV of offset is 0.25 cycles at 125 us/V.
    assert same["model_fpn_pct"] == pytest.approx(100 * 0.25 / 256, rel=1e-3)
    spread = [2 * value - model[1] for value in model]
    assert fpn_agreement_az.compare(nominal, pixels, spread, 2e-9)["fpn_agreement_pct"] == pytest.approx(50, rel=1e-3)


@pytest.mark.parametrize("crossings", [[10.0, 10.5, 12.0], [12.0, 10.5, 10.0]])
def test_fpn_agreement_worst_in_either_order(crossings):
    import fpn_agreement_az
    from test_pixel import flat_auto_zero
    pixels = [flat_auto_zero()] * 3
    result = fpn_agreement_az.compare(flat_auto_zero(), pixels, crossings, 2e-9)
    # The model's three crossings are equal, so the worst is the channel's
    # furthest from its mean of 10.833.
    assert result["largest_difference_cycles"] == pytest.approx(12.0 - 32.5 / 3, rel=1e-6)


def test_flat_channel_spread_fails():
    import fpn_agreement_az
    from test_pixel import flat_auto_zero
    with pytest.raises(pixel.PixelError, match="do not spread"):
        fpn_agreement_az.compare(flat_auto_zero(), [flat_auto_zero()] * 2, [10.0, 10.0], 2e-9)


def test_sample_header_sets_seed_and_mismatch(tmp_path):
    import fpn_agreement_az
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.option seed=1 \n.temp 27\n")
    text = fpn_agreement_az.sample_header(header, tmp_path, 7).read_text()
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=7" in text
    header.write_text(".param MC_MM_SWITCH=0\n.temp 27\n")
    with pytest.raises(BlockRunError, match="seed"):
        fpn_agreement_az.sample_header(header, tmp_path, 7)
