import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "model" / "offset_stats.py"
sys.path.insert(0, str(SCRIPT.parent))

import offset_stats  # noqa: E402
from offset_stats import OffsetDataError  # noqa: E402


def write_run(folder, corners, table=None):
    """A run folder as signoff sim leaves it: one log a sample and the sigma table."""
    runs = folder / "spec" / "offset"
    lines = ["row,where,value,unit,netlist"]
    for corner, values in corners.items():
        for sample, value in enumerate(values, start=1):
            run = runs / f"{corner}_sample_{sample}"
            run.mkdir(parents=True)
            (run / "run.log").write_text(
                f"Circuit: offset\nvtrip               =  {0.3 + value / 1000:.6e}\n"
                f"vos_mv              =  {value:.5e}\n")
        sigma = offset_stats.sample_sigma(values)
        for row in ("offset_sigma", "offset_sigma_stretch"):
            lines.append(f'{row},"{corner}, sigma of {len(values)} samples",{sigma!r},mV,extracted')
    (folder / "spec" / "values.csv").write_text("\n".join(table or lines) + "\n")
    return folder


# Known answers

def test_sigma_of_known_set():
    # squares of the deviations add to 10 over 4 degrees of freedom
    assert offset_stats.sample_sigma([-2.0, -1.0, 0.0, 1.0, 2.0]) == pytest.approx(1.58114, rel=1e-5)


def test_sigma_interval_of_thirty_samples():
    # chi-square table, 29 degrees of freedom: 16.047 and 45.722
    low, high = offset_stats.sigma_interval(2.0, 30)
    assert low == pytest.approx(2.0 * 0.79641, rel=1e-4)
    assert high == pytest.approx(2.0 * 1.34434, rel=1e-4)


def test_sigma_interval_of_three_hundred_samples():
    # large-sample form, sigma / (1 +- 1.96 / sqrt(2 * 299))
    low, high = offset_stats.sigma_interval(1.0, 300)
    assert low == pytest.approx(0.92580, rel=5e-4)
    assert high == pytest.approx(1.08714, rel=5e-4)


def test_run_folder_of_known_offsets(tmp_path):
    write_run(tmp_path, {"tt": [-3.0, -1.0, 1.0, 3.0], "ss_cold": [0.5, 1.5, 2.5]})
    summary = {entry["corner"]: entry for entry in offset_stats.summarize(tmp_path)}

    assert summary["tt"]["samples"] == 4
    assert summary["tt"]["mean"] == pytest.approx(0.0, abs=1e-9)
    # squares of the deviations add to 20 over 3 degrees of freedom
    assert summary["tt"]["sigma"] == pytest.approx(2.58199, rel=1e-5)
    assert summary["ss_cold"]["mean"] == pytest.approx(1.5, rel=1e-9)
    assert summary["ss_cold"]["sigma"] == pytest.approx(1.0, rel=1e-9)


# Worst sample

@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_largest_magnitude_either_order(order):
    values = dict(list({1: 0.4, 2: -2.6, 3: 2.5, 4: -0.1}.items())[::order])
    assert offset_stats.worst_sample(values) == (2, -2.6)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_keeps_positive_sign_either_order(order):
    values = dict(list({1: -1.9, 2: 2.0, 3: 0.3}.items())[::order])
    assert offset_stats.worst_sample(values) == (2, 2.0)


@pytest.mark.parametrize("values", [[-0.7, 4.2, -4.1], [-4.1, 4.2, -0.7]])
def test_worst_of_run_folder_either_order(tmp_path, values):
    write_run(tmp_path, {"tt": values})
    entry = offset_stats.summarize(tmp_path)[0]
    assert entry["worst"] == pytest.approx(4.2)
    assert entry["worst_sample"] == values.index(4.2) + 1


# Missing or garbled input

def test_missing_table_fails(tmp_path):
    with pytest.raises(OffsetDataError, match="values.csv: not found"):
        offset_stats.summarize(tmp_path)


def test_table_without_mismatch_row_fails(tmp_path):
    write_run(tmp_path, {"tt": [1.0, 2.0]}, table=["row,where,value,unit,netlist",
                                                   "integration_swing,tt,0.8,V,schematic"])
    with pytest.raises(OffsetDataError, match="no offset_sigma row"):
        offset_stats.summarize(tmp_path)


def test_garbled_table_fails(tmp_path):
    write_run(tmp_path, {"tt": [1.0, 2.0]}, table=["row,where,value,unit,netlist",
                                                   'offset_sigma,"tt, sigma of 2 samples",n/a,mV,schematic'])
    with pytest.raises(OffsetDataError, match="is not a number"):
        offset_stats.summarize(tmp_path)


@pytest.mark.parametrize("sample, text, message", [
    (2, "vos_mv = failed\n", "tt_sample_2.*is not a number"),
    (3, "Error: no such vector\n", "expected one vos_mv line, found 0"),
    (3, "vos_mv = 6.0\n", "sigma from the logs"),
])
def test_bad_sample_log_fails(tmp_path, sample, text, message):
    write_run(tmp_path, {"tt": [1.0, 2.0, 3.0]})
    (tmp_path / "spec" / "offset" / f"tt_sample_{sample}" / "run.log").write_text(text)
    with pytest.raises(OffsetDataError, match=message):
        offset_stats.summarize(tmp_path)


def test_missing_sample_log_fails(tmp_path):
    write_run(tmp_path, {"tt": [1.0, 2.0, 3.0]})
    (tmp_path / "spec" / "offset" / "tt_sample_1" / "run.log").unlink()
    with pytest.raises(OffsetDataError, match="run.log: not found"):
        offset_stats.summarize(tmp_path)


def test_logs_of_another_run_fail(tmp_path):
    write_run(tmp_path, {"tt": [1.0, 2.0, 3.0]})
    (tmp_path / "spec" / "offset" / "tt_sample_3" / "run.log").write_text("vos_mv = 6.0\n")
    with pytest.raises(OffsetDataError, match="sigma from the logs"):
        offset_stats.summarize(tmp_path)


def test_command_line_reports_error(tmp_path, capsys):
    assert offset_stats.main([str(tmp_path / "absent")]) == 1
    assert "not found" in capsys.readouterr().err
