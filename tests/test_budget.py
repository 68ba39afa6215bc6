import math
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "model" / "budget.py"
CASE = ROOT / "tests" / "cases" / "budget.toml"
sys.path.insert(0, str(SCRIPT.parent))

import budget  # noqa: E402
from budget import BudgetError, Pixel  # noqa: E402


def variant(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text, f"{old!r} is not in the case file"
    path = tmp_path / "budget.toml"
    path.write_text(text.replace(old, new))
    return path


def run(path):
    return budget.budget(budget.load_inputs(path))


def mid_pixel(cd=250e-15, vd0=1.0, vref=0.3):
    unlit = Pixel(fclk=1e6, cd=cd, vd0=vd0, vref=vref, idark=0.0, iph=0.0)
    return replace(unlit, iph=budget.half_scale_photocurrent(unlit, 128))


# Known answers

def test_code_of_known_photocurrent():
    pixel = Pixel(fclk=1e6, cd=250e-15, vd0=1.0, vref=0.3, idark=0.0, iph=1.9e-9)
    # 1 MHz * 250 fF * 0.7 V / 1.9 nA
    assert budget.code(pixel) == pytest.approx(92.105, rel=1e-4)


def test_code_counts_dark_current_and_offset():
    pixel = Pixel(fclk=1e6, cd=250e-15, vd0=1.0, vref=0.3, idark=0.1e-9, iph=1.9e-9, vos=0.1)
    # 1 MHz * 250 fF * 0.6 V / 2.0 nA
    assert budget.code(pixel) == pytest.approx(75.0, rel=1e-6)


def test_comparator_fpn_of_known_offset():
    pixel = mid_pixel(vd0=0.95, vref=0.3)
    assert budget.code(pixel) == pytest.approx(128.0, rel=1e-9)
    # 0.5 * 2 mV / 0.65 V
    assert budget.fpn_percent(pixel, "vos", 2e-3, 8) == pytest.approx(0.15385, rel=1e-4)


def test_budget_of_case_file():
    result = run(CASE)
    terms = {name: term for name, (term, _) in result["terms"].items()}
    assert result["vdr"] == pytest.approx(0.7, rel=1e-9)
    assert result["vos_sigma"] == pytest.approx(math.sqrt(5) * 1e-3, rel=1e-9)
    assert result["mim"] == pytest.approx(200e-15, rel=1e-9)
    assert result["cd_sigma"] == pytest.approx(0.1e-15, rel=1e-9)
    assert result["code_half_scale"] == pytest.approx(128.0, rel=1e-9)
    assert terms["comparator offset"] == pytest.approx(100 * 0.5 * math.sqrt(5) * 1e-3 / 0.7, rel=1e-6)
    assert terms["reset threshold"] == pytest.approx(100 * 0.5 * 2.5e-3 / 0.7, rel=1e-6)
    assert terms["CD"] == pytest.approx(100 * 0.5 * 0.1 / 250, rel=1e-6)

    # Dark current at 83 C is 7 doublings above 10 fA
    charge = 1e6 * 250e-15 * 0.7
    sigma = 0.2 * 1.28e-12
    current = charge / 128 + 1.28e-12 - 10e-15
    assert terms["dark current"] == pytest.approx(100 * charge * sigma / (current**2 - sigma**2) / 256, rel=1e-6)

    assert result["total"] == pytest.approx(math.sqrt(sum(term**2 for term in terms.values())), rel=1e-12)


def test_kit_scale_of_nfet_01v8_mirror():
    scale = budget.kit_vt_scale(2.5, 2.0, [0.008, 8, 0.992], [0.035, 7, 0.965], [0.001, 56, 0.999])
    # (0.032 + 0.992) * (0.098 + 0.965) * (0.0112 + 0.999)
    assert scale == pytest.approx(1.024 * 1.063 * 1.0102, rel=1e-9)


def test_project_budget_runs():
    completed = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, timeout=60)
    assert completed.returncode == 0, completed.stderr
    assert "total (RSS)" in completed.stdout


# Capacitance and ramp sign

def test_doubled_cd_doubles_code():
    pixel = Pixel(fclk=1e6, cd=250e-15, vd0=1.0, vref=0.3, idark=0.0, iph=1.9e-9)
    assert budget.code(replace(pixel, cd=500e-15)) == pytest.approx(2 * budget.code(pixel), rel=1e-12)


def test_doubled_cd_halves_cd_term(tmp_path):
    single = run(CASE)["terms"]
    double = run(variant(tmp_path, "cd_total_ff = 250.0", "cd_total_ff = 500.0"))["terms"]
    assert double["CD"][0] == pytest.approx(single["CD"][0] / 2, rel=1e-6)
    assert double["comparator offset"][0] == pytest.approx(single["comparator offset"][0], rel=1e-6)


def test_reversed_current_raises():
    pixel = Pixel(fclk=1e6, cd=250e-15, vd0=1.0, vref=0.3, idark=0.0, iph=-1.9e-9)
    with pytest.raises(BudgetError, match="discharge"):
        budget.code(pixel)


def test_vref_above_reset_level_raises():
    pixel = Pixel(fclk=1e6, cd=250e-15, vd0=0.3, vref=0.7, idark=0.0, iph=1.9e-9)
    with pytest.raises(BudgetError, match="threshold"):
        budget.code(pixel)


def test_no_integration_swing_raises(tmp_path):
    with pytest.raises(BudgetError, match="VDR"):
        run(variant(tmp_path, "vth_v = 0.62", "vth_v = 1.4"))


# Worst pick

@pytest.mark.parametrize("temperatures", [[-20.0, 85.0], [85.0, -20.0]])
def test_worst_dark_term_in_either_order(temperatures):
    pixel = mid_pixel()
    term, temperature, idark = budget.worst_dark_fpn(pixel, 10e-15, 8.0, 0.2, temperatures, 8)
    hot = budget.dark_current(10e-15, 8.0, 85.0)
    assert temperature == 85.0
    assert idark == pytest.approx(hot, rel=1e-12)
    assert term == pytest.approx(budget.fpn_percent(replace(pixel, idark=hot), "idark", 0.2 * hot, 8), rel=1e-12)


def test_worst_dark_term_from_file_in_either_order(tmp_path):
    forward = run(CASE)["terms"]["dark current"]
    backward = run(variant(tmp_path, "[27.0, 83.0]", "[83.0, 27.0]"))["terms"]["dark current"]
    assert backward == forward
    assert "83 C" in forward[1]


# Missing and garbled inputs

def test_missing_file_fails(tmp_path):
    with pytest.raises(BudgetError, match="not found"):
        budget.load_inputs(tmp_path / "absent.toml")


def test_missing_key_fails(tmp_path):
    with pytest.raises(BudgetError, match="gm_ratio"):
        run(variant(tmp_path, "gm_ratio = 0.5\n", ""))


def test_bad_toml_fails(tmp_path):
    with pytest.raises(BudgetError, match="not valid TOML"):
        run(variant(tmp_path, "vref_v = 0.3", "vref_v = = 0.3"))


def test_string_for_number_fails(tmp_path):
    with pytest.raises(BudgetError, match="must be a number"):
        run(variant(tmp_path, "vref_v = 0.3", 'vref_v = "0.3"'))


def test_negative_capacitance_fails(tmp_path):
    with pytest.raises(BudgetError, match="cd_total_ff"):
        run(variant(tmp_path, "cd_total_ff = 250.0", "cd_total_ff = -250.0"))


def test_mim_larger_than_total_fails(tmp_path):
    with pytest.raises(BudgetError, match="larger than the total CD"):
        run(variant(tmp_path, "cd_total_ff = 250.0", "cd_total_ff = 150.0"))


@pytest.mark.parametrize("arguments", [["absent.toml"], ["garbled.toml"]])
def test_script_fails_on_bad_input(tmp_path, arguments):
    (tmp_path / "garbled.toml").write_text("[conversion\nvref_v = 0.3\n")
    completed = subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=tmp_path,
                               capture_output=True, text=True, timeout=60)
    assert completed.returncode != 0
    assert "budget: error" in completed.stderr
