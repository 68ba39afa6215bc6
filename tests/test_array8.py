import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import array8  # noqa: E402
import arrays  # noqa: E402

LOG = """Circuit: tomtick eight-channel column array
ground_swing_mv     =  6.500000e+01
sequence_faults = 0
swing_spec_mv = 64.4
swing_az_mv = 71.8
droop_spec_lsb = 5.58
droop_az_lsb = 0.25
"""


def write_log(folder, text=LOG):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(text)
    return folder


def test_bench_figures_are_read(tmp_path):
    figures = array8.bench_figures(write_log(tmp_path / "tt"))
    assert figures["droop_spec_lsb"] == 5.58
    assert figures["droop_az_lsb"] == 0.25
    assert figures["swing_az_mv"] == 71.8


@pytest.mark.parametrize("text, message", [
    (LOG.replace("sequence_faults = 0", "sequence_faults = 2"), "sequence faults"),
    (LOG.replace("droop_az_lsb = 0.25", ""), "missing"),
    (LOG.replace("droop_az_lsb = 0.25", "droop_az_lsb = nan"), "not finite"),
])
def test_garbled_bench_run_fails(tmp_path, text, message):
    with pytest.raises(arrays.ArrayError, match=message):
        array8.bench_figures(write_log(tmp_path / "tt", text))


def test_missing_bench_run_fails(tmp_path):
    with pytest.raises(arrays.ArrayError, match="not found"):
        array8.bench_figures(tmp_path / "ss_cold")


@pytest.mark.parametrize("model, bench, expected", [
    (0.40, 0.25, True),     # 0.15 LSB apart
    (0.25, 0.40, True),
    (0.50, 0.25, False),    # 0.25 LSB and 100 % apart
    (0.25, 0.50, False),
    (6.50, 5.58, True),     # 0.92 LSB but 16 % apart
    (5.58, 7.00, False),    # 1.42 LSB and 20.3 % apart
    (-6.0, 5.58, True),     # the bench gives a magnitude
])
def test_agreement_in_either_order(model, bench, expected):
    assert array8.agrees(model, bench) is expected


def test_return_length_is_read(tmp_path):
    deck = tmp_path / "array8.spice"
    deck.write_text("title\n.param ground_length=2.4\n")
    assert array8.return_length(deck) == 2.4
    deck.write_text("title\n.param ground_length=2.4\n.param ground_length=3\n")
    with pytest.raises(arrays.ArrayError, match="one ground_length"):
        array8.return_length(deck)
    assert array8.return_length() > 0
