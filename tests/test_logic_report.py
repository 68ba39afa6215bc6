import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
import logic_vectors  # noqa: E402
from control import Control, counting_law  # noqa: E402
from logic import LogicReportError  # noqa: E402

CLEAN = """\
vectors = 3109
codes = 27
reset_checks = 7
failures = 0
unknown_bits = 0
"""

FAILING = """\
mismatch edge=1159 case=12 when=after signal=pd expected=1 got=0
unknown edge=1 case=1 when=before bits=8 outputs=0110xxxxxxxx
mismatch edge=1160 case=13 when=after signal=code expected=255 got=0
vectors = 3109
codes = 27
reset_checks = 7
failures = 2
unknown_bits = 8
"""


# Reader

def test_clean_run():
    figures = logic.read_report(CLEAN)
    assert figures == {"vectors": 3109, "codes": 27, "reset_checks": 7,
                       "failures": 0, "unknown_bits": 0}


def test_failing_run():
    figures = logic.read_report(FAILING)
    assert figures["failures"] == 2
    assert figures["unknown_bits"] == 8


@pytest.mark.parametrize("text", [
    "",
    CLEAN.replace("unknown_bits = 0\n", ""),
    CLEAN.replace("failures = 0", "failures = none"),
    CLEAN.replace("codes = 27", "codes = 27\ncodes = 27"),
    CLEAN + "mismatch edge=12 signal=code\n",
    CLEAN + "FATAL: benches/tomtick_ctrl_tb.sv:88: error: garbled vector\n",
    FAILING.replace("failures = 2", "failures = 1"),
    FAILING.replace("unknown_bits = 8", "unknown_bits = 0"),
], ids=["empty", "no summary line", "garbled figure", "figure twice", "garbled mismatch",
        "simulator error", "failures disagree", "unknown bits disagree"])
def test_bad_output_raises(text):
    with pytest.raises(LogicReportError):
        logic.read_report(text)


def test_vector_count():
    text = ("# header\n"
            "1 1 1 0 0 0 1 1 0 0\n"
            "2 1 1 0 0 0 1 1 1 12\n"
            "3 1 1 0 0 0 1 1 1 12\n"
            "4 2 1 1 0 1 0 0 0 0\n"
            "5 2 1 0 0 0 1 1 1 255\n")
    assert logic.count_vectors(text) == (5, 2)


def test_garbled_vector_raises():
    with pytest.raises(LogicReportError):
        logic.count_vectors("1 1 1 0 0 0 1 1 0\n")


@pytest.mark.parametrize("checked", [(0, 0), (3108, 27), (3109, 26)])
def test_short_run_fails(checked):
    vectors, codes = checked
    figures = {"vectors": vectors, "codes": codes, "reset_checks": 7}
    with pytest.raises(LogicReportError):
        logic.check_coverage(figures, 3109, 27)


# Model

@pytest.mark.parametrize("crossing_cycles, code", [
    (0.5, 2), (1.5, 3), (130.5, 132), (251.5, 253), (252.5, 254), (253.5, 255),
    (254.5, 255), (None, 255), (-0.5, 1), (-3.5, 0),
])
def test_counting_law(crossing_cycles, code):
    assert counting_law(crossing_cycles) == code


def run_frame(crossing_cycles):
    """Held code and done edge, counted from E0, of one frame of the cycle model."""
    control = Control()
    control.edge(0, 0, 0)
    control.edge(1, 1, 0)
    e0 = None
    crossing = 0
    for edge in range(1, 300):
        if e0 is not None and crossing_cycles is not None:
            crossing = int(edge - e0 > crossing_cycles)
        outputs = control.edge(1, 0, crossing)
        if e0 is None and not outputs.reset_gate:
            e0 = edge
        if outputs.done:
            return outputs.code, edge - e0
    raise AssertionError("done never rose")


@pytest.mark.parametrize("crossing_cycles", [None, 0.5, 1.5, 2.5, 100.5, 252.5, 253.5])
def test_cycle_model_follows_counting_law(crossing_cycles):
    code, done_edge = run_frame(crossing_cycles)
    assert code == counting_law(crossing_cycles)
    if crossing_cycles is None or crossing_cycles > 253:
        assert done_edge == 255
    else:
        assert done_edge == int(crossing_cycles) + 3


def test_committed_vectors_are_current():
    committed = (ROOT / "tests" / "cases" / "logic_vectors.txt").read_text()
    assert committed == logic_vectors.render(logic_vectors.build())
