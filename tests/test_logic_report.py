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
vectors = 4575
codes = 47
reset_checks = 10
failures = 0
unknown_bits = 0
"""

FAILING = """\
mismatch edge=1159 case=12 when=after signal=pd expected=1 got=0
unknown edge=1 case=1 when=before bits=10 outputs=011xxxxxxxxxx0
mismatch edge=3386 case=31 when=falling signal=az expected=0 got=1
mismatch edge=1160 case=13 when=after signal=code expected=255 got=0
vectors = 4575
codes = 47
reset_checks = 10
failures = 3
unknown_bits = 10
"""


# Reader

def test_clean_run():
    figures = logic.read_report(CLEAN)
    assert figures == {"vectors": 4575, "codes": 47, "reset_checks": 10,
                       "failures": 0, "unknown_bits": 0}


def test_failing_run():
    figures = logic.read_report(FAILING)
    assert figures["failures"] == 3
    assert figures["unknown_bits"] == 10


@pytest.mark.parametrize("text", [
    "",
    CLEAN.replace("unknown_bits = 0\n", ""),
    CLEAN.replace("failures = 0", "failures = none"),
    CLEAN.replace("codes = 47", "codes = 47\ncodes = 47"),
    CLEAN + "mismatch edge=12 signal=code\n",
    CLEAN + "mismatch edge=12 case=1 when=rising signal=az expected=0 got=1\n",
    CLEAN + "unknown edge=1 case=1 when=before bits=8 outputs=0110xxxxxxxx\n",
    CLEAN + "FATAL: benches/tomtick_ctrl_tb.sv:88: error: garbled vector\n",
    FAILING.replace("failures = 3", "failures = 2"),
    FAILING.replace("unknown_bits = 10", "unknown_bits = 0"),
], ids=["empty", "no summary line", "garbled figure", "figure twice", "garbled mismatch",
        "unknown edge name", "twelve output bits", "simulator error", "failures disagree",
        "unknown bits disagree"])
def test_bad_output_raises(text):
    with pytest.raises(LogicReportError):
        logic.read_report(text)


# Columns: edge case rst_n start crossing az_mode reset_gate reset_drain pd az ref done code
# The az, ref and code columns rise where done does not, so a done column
# taken one place off counts one code instead of two.
VECTORS = """\
# header
1 1 1 0 0 1 0 1 1 0 0 0 0
2 1 1 1 0 1 1 0 0 0 1 0 0
3 1 1 0 0 1 1 0 0 1 1 0 0
4 1 1 0 1 1 0 1 0 0 0 0 1
5 1 1 0 1 1 0 1 1 0 0 1 3
6 1 1 0 1 1 0 1 1 0 0 1 3
7 2 1 1 1 0 1 0 0 0 0 0 0
8 2 1 0 1 0 0 1 1 0 0 1 0
"""


def test_vector_count():
    assert logic.count_vectors(VECTORS) == (8, 2)


@pytest.mark.parametrize("line", [
    "1 1 1 0 0 0 1 1 0 0",
    "1 1 1 0 0 0 0 1 1 0 0 0",
    "1 1 1 0 0 0 0 1 1 0 0 0 0 0",
    "1 1 1 0 0 0 0 1 1 x 0 0 0",
], ids=["old width", "one column short", "one column over", "unknown bit"])
def test_garbled_vector_raises(line):
    with pytest.raises(LogicReportError):
        logic.count_vectors(VECTORS + line + "\n")


def test_vector_columns_match_the_reader():
    text = (ROOT / "tests" / "cases" / "logic_vectors.txt").read_text()
    header = next(line for line in text.splitlines() if line.startswith("# Columns:"))
    columns = header.removeprefix("# Columns:").split()
    assert len(columns) == logic.VECTOR_FIELDS
    assert columns[logic.DONE_FIELD] == "done"
    assert columns == logic_vectors.COLUMNS.split()


@pytest.mark.parametrize("checked", [(0, 0), (4574, 47), (4575, 46)])
def test_short_run_fails(checked):
    vectors, codes = checked
    figures = {"vectors": vectors, "codes": codes, "reset_checks": 10}
    with pytest.raises(LogicReportError):
        logic.check_coverage(figures, 4575, 47)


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
