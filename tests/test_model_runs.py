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
