import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import datasheet_plots  # noqa: E402
from datasheet_plots import DatasheetError  # noqa: E402

FRAMES_LOG = """Circuit: tomtick frames
frames_found = 5
code1 = 255
code2 = 199
code3 = 132
code4 = 33
code5 = 5
code_mid = 132
"""

DECK = """Tomtick frames
.param qfs=240f
.param fclk=2meg light_sensitivity=1p
.param light_64={qfs * fclk / 64 / light_sensitivity}
xsource clk rst_n start done light vlogic 0 frame_source
+ light1=0 light2={light_192} light3={light_128} light4={light_32} light5={light_4}
"""


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# Run logs

def test_codes_of_a_frames_log(tmp_path):
    write(tmp_path / "run.log", FRAMES_LOG)
    codes = datasheet_plots.run_figures(tmp_path, ["code1", "code3", "code5"])
    assert codes == {"code1": 255, "code3": 132, "code5": 5}


def test_command_log_when_there_is_no_run_log(tmp_path):
    write(tmp_path / "command.log", "code_error = 1\nmodel_code = 131\n")
    assert datasheet_plots.run_figures(tmp_path, ["model_code"]) == {"model_code": 131}


def test_missing_log_fails(tmp_path):
    with pytest.raises(DatasheetError, match="not found"):
        datasheet_plots.run_figures(tmp_path, ["code1"])


def test_missing_figure_fails(tmp_path):
    write(tmp_path / "run.log", FRAMES_LOG.replace("code4 = 33\n", ""))
    with pytest.raises(DatasheetError, match="code4"):
        datasheet_plots.run_figures(tmp_path, ["code4"])


def test_garbled_figure_fails(tmp_path):
    write(tmp_path / "run.log", FRAMES_LOG.replace("code2 = 199", "code2 = 1#9"))
    with pytest.raises(DatasheetError, match="code2"):
        datasheet_plots.run_figures(tmp_path, ["code2"])


def test_figure_printed_twice_fails(tmp_path):
    write(tmp_path / "run.log", FRAMES_LOG + "code3 = 131\n")
    with pytest.raises(DatasheetError, match="twice"):
        datasheet_plots.run_figures(tmp_path, ["code3"])


def test_supply_of_a_deck_run(tmp_path):
    write(tmp_path / "run.sp", "* run at ss_cold, 1.62 V, -20 C\n.temp -20\n.param vdd=1.62\nvdd vdd 0 {vdd}\n"
          ".param vdd=1.62\n")
    assert datasheet_plots.run_conditions(tmp_path) == (1.62, -20)


def test_supply_of_a_command_run(tmp_path):
    write(tmp_path / "header.spice", "* tt vdd=1.71\n.temp 27\n.param vdd=1.71\n")
    assert datasheet_plots.run_conditions(tmp_path) == (1.71, 27)


def test_run_without_supply_fails(tmp_path):
    write(tmp_path / "run.sp", "* run at ss_cold, 1.62 V, -20 C\n.temp -20\n")
    with pytest.raises(DatasheetError, match="vdd"):
        datasheet_plots.run_conditions(tmp_path)


def test_run_without_header_fails(tmp_path):
    with pytest.raises(DatasheetError, match="header.spice: not found"):
        datasheet_plots.run_conditions(tmp_path)


def test_run_with_two_supplies_fails(tmp_path):
    write(tmp_path / "run.sp", ".temp 27\n.param vdd=1.62\n.param vdd=1.8\n")
    with pytest.raises(DatasheetError, match="vdd"):
        datasheet_plots.run_conditions(tmp_path)


def test_extracted_cells(tmp_path):
    write(tmp_path / "cells.spice", "* The cells of bench frames\n* reset_switch, extracted by Magic\n"
          ".subckt reset_switch vrst rst vd vss\n* comparator, extracted by Magic\n* integration_cap\n")
    assert datasheet_plots.extracted_cells(tmp_path) == ["reset_switch", "comparator"]
    assert datasheet_plots.netlist_words(tmp_path) == "reset_switch and comparator extracted, the rest schematic"


# Bench parameters

@pytest.mark.parametrize("text, value", [("280f", 280e-15), ("1meg", 1e6), ("1m", 1e-3), ("2.5e-9", 2.5e-9),
                                         ("10k", 1e4), ("3pF", 3e-12)])
def test_spice_numbers(text, value):
    assert datasheet_plots.spice_number(text) == pytest.approx(value)


def test_garbled_spice_number_fails():
    with pytest.raises(DatasheetError):
        datasheet_plots.spice_number("{qfs}")


def test_photocurrents_of_a_deck(tmp_path):
    frames = datasheet_plots.frame_photocurrents(write(tmp_path / "frames.spice", DECK))
    assert [divisor for divisor, _ in frames] == [None, 192, 128, 32, 4]
    assert frames[0][1] == 0.0
    assert frames[2][1] == pytest.approx(240e-15 * 2e6 / 128)


def test_photocurrents_of_the_bench():
    _, current = datasheet_plots.frame_photocurrents()[2]
    assert current == pytest.approx(280e-15 * 1e6 / 128)


def test_deck_without_qfs_fails(tmp_path):
    with pytest.raises(DatasheetError, match="qfs"):
        datasheet_plots.frame_photocurrents(write(tmp_path / "frames.spice", DECK.replace(".param qfs=240f\n", "")))


def test_deck_with_a_garbled_frame_fails(tmp_path):
    with pytest.raises(DatasheetError, match="light3"):
        datasheet_plots.frame_photocurrents(write(tmp_path / "frames.spice", DECK.replace("{light_128}", "2n")))


# Pixels

def test_missing_pixel_fails(tmp_path):
    with pytest.raises(DatasheetError, match="not found"):
        datasheet_plots.nominal_pixel(tmp_path / "pixel.json")


def test_pixel_without_nominal_fails(tmp_path):
    path = write(tmp_path / "pixel.json", json.dumps({"sample": {}}))
    with pytest.raises(DatasheetError, match="garbled"):
        datasheet_plots.nominal_pixel(path)


def test_first_sample_is_the_lowest_number(tmp_path):
    for number in (10, 2, 11):
        (tmp_path / f"ss_cold_sample_{number}").mkdir()
    assert datasheet_plots.first_sample(tmp_path, "ss_cold").name == "ss_cold_sample_2"


def test_no_sample_folder_fails(tmp_path):
    (tmp_path / "tt_sample_1").mkdir()
    with pytest.raises(DatasheetError, match="ss_cold_sample_N"):
        datasheet_plots.first_sample(tmp_path, "ss_cold")


# Offsets

def write_offsets(spec, corners, sigmas=None):
    lines = ["row,where,value,unit,netlist"]
    for corner, values in corners.items():
        for sample, value in enumerate(values, start=1):
            write(spec / "offset" / f"{corner}_sample_{sample}" / "run.log", f"vos_mv              =  {value:.5e}\n")
        sigma = (sigmas or {}).get(corner, datasheet_plots.offset_stats.sample_sigma(values))
        lines.append(f'offset_sigma,"{corner}, sigma of {len(values)} samples",{sigma!r},mV,configured')
    write(spec / "values.csv", "\n".join(lines) + "\n")
    return spec


@pytest.mark.parametrize("order", [1, -1])
def test_offset_sigma_in_either_order(tmp_path, order):
    corners = {"tt": [1.0, 2.0, 4.0][::order], "ss_cold": [-3.0, 0.0, 3.0, 6.0][::order],
               "ff_hot": [0.5, 0.5, 2.0][::order]}
    found = datasheet_plots.offset_samples(write_offsets(tmp_path / "spec", corners))
    # squares of the deviations: 14/3 over 2, 45 over 3, 1.5 over 2
    assert found["tt"][1] == pytest.approx(1.52753, rel=1e-5)
    assert found["ss_cold"][1] == pytest.approx(3.87298, rel=1e-5)
    assert found["ff_hot"][1] == pytest.approx(0.86603, rel=1e-5)
    assert sorted(found["ss_cold"][0]) == [-3.0, 0.0, 3.0, 6.0]


def test_offset_corner_missing_fails(tmp_path):
    spec = write_offsets(tmp_path / "spec", {"tt": [1.0, 2.0], "ss_cold": [1.0, 3.0]})
    with pytest.raises(DatasheetError, match="ff_hot"):
        datasheet_plots.offset_samples(spec)


def test_offset_table_that_disagrees_fails(tmp_path):
    spec = write_offsets(tmp_path / "spec", {"tt": [1.0, 2.0], "ss_cold": [1.0, 3.0], "ff_hot": [0.0, 1.0]},
                         sigmas={"ss_cold": 2.5})
    with pytest.raises(DatasheetError, match="ss_cold sigma"):
        datasheet_plots.offset_samples(spec)


def test_garbled_offset_log_fails(tmp_path):
    spec = write_offsets(tmp_path / "spec", {"tt": [1.0, 2.0], "ss_cold": [1.0, 3.0], "ff_hot": [0.0, 1.0]})
    write(spec / "offset" / "tt_sample_2" / "run.log", "vos_mv = nan(\n")
    with pytest.raises(DatasheetError, match="tt_sample_2"):
        datasheet_plots.offset_samples(spec)


# Waveform

def test_wave_of_known_rows(tmp_path):
    rows = "\n".join(f" {index * 1e-9:e} {0.3 - index * 1e-4:e} {0.0:e}" for index in range(20))
    time, inp, cross = datasheet_plots.read_wave(write(tmp_path / "wave.txt", f" time v(inp) v(cross)\n{rows}\n"))
    assert time[3] == pytest.approx(3e-9)
    assert inp[10] == pytest.approx(0.299)
    assert len(cross) == 20


def test_garbled_wave_fails(tmp_path):
    rows = "\n".join(f" {index * 1e-9:e} 0.3 garbled" for index in range(20))
    with pytest.raises(DatasheetError, match="garbled"):
        datasheet_plots.read_wave(write(tmp_path / "wave.txt", f" time v(inp) v(cross)\n{rows}\n"))


def test_wave_with_other_vectors_fails(tmp_path):
    with pytest.raises(DatasheetError, match="header"):
        datasheet_plots.read_wave(write(tmp_path / "wave.txt", " time v(out)\n 0 1\n"))
