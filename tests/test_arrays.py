import json
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import arrays  # noqa: E402
from arrays import ArrayError, GroundTerms, LumpedReturn  # noqa: E402

CASES = ROOT / "tests" / "cases"
SPECIFIED = CASES / "arrays_test_specified_tt.json"
AUTO_ZERO = CASES / "arrays_test_auto_zero_tt.json"


def terms(**values):
    # The full-scale charge is tiny by default, so the photocurrents (aA) add
    # nothing to the ground at the sample, and the other terms can be read
    # alone. Tests of the photocurrent's return set it.
    base = dict(mode="auto_zero", corner="tt", fclk_hz=1e6, qfs_c=2.8e-22, static_lsb_per_mv=0.0,
                dynamic_lsb_per_mv=0.0, current_reset_a=2.5e-6, current_awake_a=2.5e-6,
                current_asleep_a=0.0, code_mid=128.0)
    base.update(values)
    return GroundTerms(**base)


def currents_for(subject, codes):
    """Photocurrents whose ideal crossings are the given codes, 0 for dark."""
    codes = np.asarray(codes, dtype=float)
    return np.where(np.isfinite(codes), subject.qfs_c * subject.fclk_hz / np.where(np.isfinite(codes), codes, 1.0), 0.0)


# Kit resistances

def test_metal_sheet_at_each_corner():
    # 28.5 mOhm/sq at 30 C, 3.5e-3 and -7.5e-7 per degree
    assert arrays.metal_sheet("tt") == pytest.approx(0.0285 * (1 - 3.5e-3 * 3 - 7.5e-7 * 9), rel=1e-12)
    assert arrays.metal_sheet("tt") == pytest.approx(0.02820, abs=1e-5)
    assert arrays.metal_sheet("ss_cold") == pytest.approx(0.02767, abs=1e-5)
    assert arrays.metal_sheet("ff_hot_rc_high") == pytest.approx(0.04000, abs=1e-5)
    assert arrays.metal_sheet("ff_hot_rc_high") > arrays.metal_sheet("ff_hot")


# Networks

def test_bus_fed_from_both_ends_is_parabolic():
    # Taps of I at pitch p with the ends half a pitch beyond the outer ones:
    # V_j = (I r / 2) (j (N + 1 - j) - N / 2) with r = sheet p / W.
    count, current, width, sheet = 1024, 2.5e-6, 10e-6, 0.0285
    bus = arrays.bus_network(width, sheet, count)
    grounds = bus.grounds(np.full(count, current))
    step = sheet * arrays.PITCH_WIDE / width
    place = np.arange(1, count + 1)
    expected = current * step / 2 * (place * (count + 1 - place) - count / 2)
    assert grounds == pytest.approx(expected, rel=1e-9)
    assert np.max(grounds) == pytest.approx(41.371e-3, rel=1e-4)


def test_odd_bus_is_parabolic():
    count, current, width, sheet = 7, 1e-3, 1e-6, 0.1
    grounds = arrays.bus_network(width, sheet, count).grounds(np.full(count, current))
    step = sheet * arrays.PITCH_WIDE / width
    place = np.arange(1, count + 1)
    assert grounds == pytest.approx(current * step / 2 * (place * (count + 1 - place) - count / 2), rel=1e-9)


@pytest.mark.parametrize("rows, columns, row_feeds, column_feeds", [
    (1, 1, 2, 2),   # one channel: both sides and top and bottom
    (2, 2, 1, 1),   # four channels at one level, each on a side and an end
    (1, 2, 1, 2),   # one row of two: a side each, top and bottom each
    (2, 1, 2, 1),   # one column of two: both sides each, an end each
])
def test_small_grids_known_answers(rows, columns, row_feeds, column_feeds):
    width, sheet, current = 2e-6, 0.03, 1e-3
    grid = arrays.grid_network(width, sheet, rows, columns)
    along_row = width / (sheet * arrays.PITCH_WIDE)
    along_column = width / (sheet * arrays.PITCH_TALL)
    expected = current / (row_feeds * 2 * along_row + column_feeds * 2 * along_column)
    assert grid.grounds(np.full((rows, columns), current)) == pytest.approx(np.full((rows, columns), expected),
                                                                            rel=1e-9)


def test_grid_returns_every_current_through_its_edges():
    width, sheet = 3e-6, 0.0285
    grid = arrays.grid_network(width, sheet)
    load = np.random.default_rng(1).uniform(0, 3e-6, (arrays.MATRIX, arrays.MATRIX))
    grounds = grid.grounds(load)
    along_row = width / (sheet * arrays.PITCH_WIDE)
    along_column = width / (sheet * arrays.PITCH_TALL)
    returned = (2 * along_row * (grounds[:, 0].sum() + grounds[:, -1].sum())
                + 2 * along_column * (grounds[0, :].sum() + grounds[-1, :].sum()))
    assert returned == pytest.approx(load.sum(), rel=1e-9)


def test_grid_is_symmetric_and_highest_in_the_middle():
    grounds = arrays.grid_network(1.6e-6, 0.0285).grounds(np.full((arrays.MATRIX, arrays.MATRIX), 2.5e-6))
    assert grounds == pytest.approx(grounds[::-1, :], rel=1e-9)
    assert grounds == pytest.approx(grounds[:, ::-1], rel=1e-9)
    assert np.argmax(grounds[:, 0]) in (10, 11)
    assert grounds[10, 10] > grounds[10, 0] > 0


def test_lumped_return():
    network = LumpedReturn(3, 1000.0)
    assert network.grounds([1e-6, 2e-6, 0.0]) == pytest.approx([3e-3] * 3)


# Frames

def test_single_channel_on_a_lumped_return():
    # 3 mV at the sample, 2 mV while it integrates: -0.2 x 3 - 0.1 x 1 = -0.7
    subject = terms(static_lsb_per_mv=-0.2, dynamic_lsb_per_mv=0.1, current_reset_a=3e-6, current_awake_a=2e-6)
    frame = arrays.simulate_frame(LumpedReturn(1, 1000.0), subject, currents_for(subject, [128.0]))
    assert frame.sample[0] == pytest.approx(3e-3)
    assert frame.static[0] == pytest.approx(-0.6, abs=1e-9)
    assert frame.dynamic[0] == pytest.approx(-0.1, abs=1e-9)
    assert frame.codes[0] == pytest.approx(127.3, abs=1e-9)


def test_photocurrent_returns_through_the_ground_until_the_sample():
    # 280 fC at code 8 is 35 nA, 0.35 mV on 10 kOhm beside the 25 mV of the
    # reset current, and it is gone once the channel integrates.
    subject = terms(qfs_c=2.8e-13, static_lsb_per_mv=-0.2)
    frame = arrays.simulate_frame(LumpedReturn(1, 10e3), subject, currents_for(subject, [8.0]))
    assert frame.sample[0] == pytest.approx(25.35e-3, rel=1e-9)
    assert frame.grounds[0][0] == pytest.approx(25e-3, rel=1e-9)
    assert frame.static[0] == pytest.approx(-0.2 * 25.35 * 8 / 128, rel=1e-9)


def test_static_term_sign():
    # A ground held above the bench raises the code when the sensitivity is positive
    raising = terms(static_lsb_per_mv=0.2, current_reset_a=1e-6, current_awake_a=1e-6)
    lowering = replace(raising, static_lsb_per_mv=-0.2)
    network = LumpedReturn(1, 5000.0)
    assert arrays.simulate_frame(network, raising, currents_for(raising, [128.0])).codes[0] == pytest.approx(129.0)
    assert arrays.simulate_frame(network, lowering, currents_for(lowering, [128.0])).codes[0] == pytest.approx(127.0)


def test_terms_grow_with_the_code():
    subject = terms(static_lsb_per_mv=-0.2, dynamic_lsb_per_mv=0.1, current_reset_a=3e-6, current_awake_a=2e-6)
    frame = arrays.simulate_frame(LumpedReturn(1, 1000.0), subject, currents_for(subject, [64.0]))
    assert frame.codes[0] == pytest.approx(64 - 0.35, abs=1e-9)


def test_dark_channels_saturate_and_stay_awake():
    subject = terms(static_lsb_per_mv=-0.2, dynamic_lsb_per_mv=0.1)
    frame = arrays.simulate_frame(LumpedReturn(2, 1000.0), subject, np.zeros(2))
    assert list(frame.codes) == [255, 255]
    assert frame.grounds[-1] == pytest.approx([5e-3, 5e-3])


def test_a_channel_sleeps_from_the_period_after_its_crossing():
    subject = terms(current_awake_a=1e-6)
    frame = arrays.simulate_frame(LumpedReturn(2, 1000.0), subject, currents_for(subject, [5.2, np.inf]))
    assert frame.codes[0] == pytest.approx(5.2)
    assert frame.grounds[5] == pytest.approx([2e-3, 2e-3])
    assert frame.grounds[6] == pytest.approx([1e-3, 1e-3])


def test_crossings_moved_by_a_period_are_seen():
    # 16 LSB/mV at code 128 is 1 LSB/mV at code 8. A sleeps from period 6, so
    # B (7.2) sees 1 mV less in period 6 and moves there (7.2 - 0.9 = 6.3).
    # C then sees 2 mV less in period 7 and crosses at 9.5 - 2 x 9.5 / 8 =
    # 7.125; with B still awake it would see only 1 mV.
    subject = terms(dynamic_lsb_per_mv=16.0, current_reset_a=1e-6, current_awake_a=1e-6)
    frame = arrays.simulate_frame(LumpedReturn(3, 1000.0), subject, currents_for(subject, [5.2, 7.2, 9.5]))
    assert frame.codes == pytest.approx([5.2, 6.3, 7.125], abs=1e-9)


def test_a_crossing_pulled_into_the_past_lands_on_the_present_period():
    # In period 6 D is due at 6.1 - 6.1 / 8 = 5.34, so it decides in period 6
    subject = terms(dynamic_lsb_per_mv=16.0, current_reset_a=1e-6, current_awake_a=1e-6)
    frame = arrays.simulate_frame(LumpedReturn(2, 1000.0), subject, currents_for(subject, [5.2, 6.1]))
    assert frame.codes == pytest.approx([5.2, 6.0], abs=1e-9)


def test_frame_and_network_must_agree():
    subject = terms()
    with pytest.raises(ArrayError):
        arrays.simulate_frame(LumpedReturn(3, 1000.0), subject, currents_for(subject, [128.0, 128.0]))


# Fields and figures

def test_bar_is_a_centred_quarter():
    assert arrays.bar_band(22) == slice(8, 14)
    assert arrays.bar_band(1024) == slice(384, 640)
    subject = terms()
    field = arrays.bar_field(subject, (arrays.MATRIX, arrays.MATRIX))
    assert np.sum(field == subject.photocurrent(8)) == 6 * 22
    assert np.sum(field == subject.photocurrent(128)) == 16 * 22


@pytest.mark.parametrize("before, after, index, value", [
    ([128.0, 128.0, 128.0], [128.3, 127.5, 8.0], (1,), -0.5),
    ([128.0, 128.0, 128.0], [127.5, 128.3, 8.0], (0,), -0.5),
    ([128.0, 128.0, 128.0], [127.7, 128.6, 8.0], (1,), 0.6),
    ([128.0, 128.0, 128.0], [128.6, 127.7, 8.0], (0,), 0.6),
])
def test_largest_change_among_half_scale_channels(before, after, index, value):
    among = np.array([True, True, False])
    assert arrays.largest_change(before, after, among) == (index, pytest.approx(value))


@pytest.mark.parametrize("static", [[-0.5, 0.8, 0.1], [0.8, 0.1, -0.5]])
def test_static_shading_is_the_full_spread(static):
    frame = arrays.Frame(ideal=np.full(3, 128.0), sample=np.zeros(3), static=np.array(static),
                         dynamic=np.zeros(3), codes=np.zeros(3), grounds=np.zeros((1, 3)))
    assert arrays.static_shading_pct(frame) == pytest.approx(100 * 1.3 / 128)


def test_row_shading_known_answer():
    # Static term alone on a 10 um bus: the parabola from its ends to its middle
    subject = terms(static_lsb_per_mv=-0.22, current_reset_a=2.6e-6, current_awake_a=2.6e-6, code_mid=127.0)
    figures = arrays.row_figures(subject, 10e-6)
    step = arrays.metal_sheet("tt") * arrays.PITCH_WIDE / 10e-6
    spread = 2.6e-6 * step / 2 * (512 * 513 - 512 - 512)
    # The term is measured at ideal code 128, whatever code_mid says
    assert figures.shading_pct == pytest.approx(100 * 0.22 * spread * 1e3 / 128.0, rel=1e-6)
    assert figures.droop_lsb == pytest.approx(0.0, abs=1e-9)


def test_bar_droop_sign_and_place():
    # Bright channels sleep early, so the ground under the rest falls, and a
    # positive sensitivity lowers their codes, most beside the bar.
    subject = terms(dynamic_lsb_per_mv=0.075)
    figures = arrays.row_figures(subject, 20e-6)
    assert figures.droop_lsb < -0.1
    assert figures.droop_at in ((383,), (640,))
    assert abs(figures.droop_lsb) < 5
    flipped = arrays.row_figures(replace(subject, dynamic_lsb_per_mv=-0.075), 20e-6)
    assert flipped.droop_lsb == pytest.approx(-figures.droop_lsb, rel=1e-3)


@pytest.mark.parametrize("shading, droop, binds", [
    (0.9, 0.2, "static shading"),
    (0.2, 0.45, "dynamic droop"),
    (0.4, -0.45, "dynamic droop"),
])
def test_binding_limit(shading, droop, binds):
    figures = arrays.ArrayFigures(width=1e-6, shading_pct=shading, droop_lsb=droop, droop_at=(0,), flat=None, bar=None)
    assert figures.binding() == binds
    assert figures.meets()


@pytest.mark.parametrize("shading_scale, droop_scale, expected", [
    (3e-6, 1e-6, 3e-6),
    (1e-6, 3e-6, 6e-6),
])
def test_smallest_width_takes_the_harder_limit(shading_scale, droop_scale, expected):
    # Shading in % and droop in LSB both fall as 1 / W
    def meets(width):
        return shading_scale / width <= 1.0 and droop_scale / width <= 0.5
    assert arrays.smallest_width(meets) == pytest.approx(expected, rel=2e-3)


def test_smallest_width_fails_when_nothing_meets():
    with pytest.raises(ArrayError, match="no width"):
        arrays.smallest_width(lambda width: False)


def test_lumped_column_known_answer():
    # 20 mV with all eight awake, 2.5 mV once the seven bright ones sleep
    subject = terms(dynamic_lsb_per_mv=0.1)
    column = arrays.lumped_column(subject, 1000.0, 8)
    assert column.swing == pytest.approx(20e-3)
    assert column.dark.codes[0] == pytest.approx(128.0)
    assert column.droop_lsb == pytest.approx(-1.75, abs=1e-9)
    assert column.bright.codes[1:] == pytest.approx(np.full(7, 8.0))


# Parameter files

def test_case_files_read():
    specified = arrays.read_terms(SPECIFIED)
    auto_zero = arrays.read_terms(AUTO_ZERO)
    assert (specified.mode, auto_zero.mode) == ("specified", "auto_zero")
    assert specified.photocurrent(128) == pytest.approx(2.8e-13 * 1e6 / 128)


def write(tmp_path, data):
    path = tmp_path / "ground.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


@pytest.mark.parametrize("damage, message", [
    (lambda data: data.pop("dynamic_lsb_per_mv"), "missing dynamic_lsb_per_mv"),
    (lambda data: data.pop("current_asleep_a"), "missing current_asleep_a"),
    (lambda data: data.pop("mode"), "missing mode"),
    (lambda data: data.update(corner=["tt"]), "corner"),
    (lambda data: data.update(static_lsb_per_mv="high"), "not a finite number"),
    (lambda data: data.update(code_mid=True), "not a finite number"),
    (lambda data: data.update(qfs_c=float("nan")), "not a finite number"),
    (lambda data: data.update(fclk_hz=0), "above zero"),
    (lambda data: data.update(current_asleep_a=-1e-9), "negative"),
    (lambda data: data.update(mode="auto-zero"), "mode"),
    (lambda data: data.update(corner="sf"), "corner"),
])
def test_damaged_terms_fail(tmp_path, damage, message):
    data = json.loads(AUTO_ZERO.read_text())
    damage(data)
    with pytest.raises(ArrayError, match=message):
        arrays.read_terms(write(tmp_path, data))


def test_garbled_and_missing_files_fail(tmp_path):
    with pytest.raises(ArrayError, match="not JSON"):
        arrays.read_terms(CASES / "arrays_garbled.json")
    with pytest.raises(ArrayError, match="not found"):
        arrays.read_terms(tmp_path / "absent.json")
    with pytest.raises(ArrayError, match="not a table"):
        arrays.read_terms(write(tmp_path, "[1, 2]"))


@pytest.mark.parametrize("name", ["arrays_garbled.json", "absent.json"])
def test_command_fails_in_one_line(name, capsys):
    assert arrays.main(["--params", str(AUTO_ZERO), str(CASES / name)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("arrays: error: ")
    assert captured.err.count("\n") == 1


def test_command_prints_every_figure_and_draws(tmp_path, capsys):
    assert arrays.main(["--params", str(SPECIFIED), str(AUTO_ZERO), "--pictures", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    for mode in ("specified mode, tt", "auto_zero mode, tt"):
        assert mode in output
    assert output.count("% of gain") == 4
    assert output.count("smallest width") == 4
    names = sorted(path.name for path in tmp_path.iterdir())
    assert names == sorted(f"{kind}_{mode}_tt{field}.png" for mode in ("specified", "auto_zero")
                           for kind, field in (("grid", "_flat"), ("grid", "_bar"), ("row", "")))
