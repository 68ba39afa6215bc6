import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import logic_vectors  # noqa: E402
from control import FLUSH_CYCLES, RESET_CYCLES, Control, counting_law  # noqa: E402

E0 = 1 + FLUSH_CYCLES + RESET_CYCLES


def run_frame(az_mode, crossing_rows):
    """Outputs of one frame by edge, counted from E0, with start on edge 1 - E0.

    crossing_rows(n) is the crossing over the half period before edge E0 + n
    and the half after it, as the bench applies it.
    """
    control = Control(az_mode=az_mode)
    control.edge(0, 0, 0)
    rows = {}
    for edge in range(1, 300):
        outputs = control.edge(1, int(edge == 1), crossing_rows(edge - E0))
        rows[edge - E0] = outputs
        if outputs.done:
            return rows
    raise AssertionError("done never rose")


def step(crossing_cycles):
    """A crossing that rises crossing_cycles periods after E0 and stays high."""
    if crossing_cycles is None:
        return lambda row: 0
    return lambda row: int(row > crossing_cycles)


def held_code(rows):
    return rows[max(rows)].code, max(rows)


# Counting law

@pytest.mark.parametrize("crossing_cycles, code", [
    (0.5, 3), (1.5, 3), (2.5, 4), (3.5, 5), (130.5, 132), (252.5, 254), (253.5, 255),
    (None, 255), (-0.5, 3), (-3.5, 3),
])
def test_az_counting_law(crossing_cycles, code):
    assert counting_law(crossing_cycles, az_mode=True) == code


@pytest.mark.parametrize("crossing_cycles, code", [(0.5, 2), (1.5, 3), (-0.5, 1), (-3.5, 0)])
def test_specified_counting_law_is_kept(crossing_cycles, code):
    assert counting_law(crossing_cycles) == code
    assert counting_law(crossing_cycles, az_mode=False) == code


@pytest.mark.parametrize("crossing_cycles", [None, -3.5, -0.5, 0.5, 1.5, 2.5, 100.5, 252.5,
                                             253.5])
@pytest.mark.parametrize("az_mode", [False, True])
def test_cycle_model_follows_counting_law(az_mode, crossing_cycles):
    code, done_edge = held_code(run_frame(az_mode, step(crossing_cycles)))
    assert code == counting_law(crossing_cycles, az_mode)
    if code == 255:
        assert done_edge == 255
    else:
        assert done_edge == code + 1


# Crossing pulses at E0

@pytest.mark.parametrize("pulse", [(1,), (0, 1)], ids=["E0+0.5 to E0+1.5", "E0-0.5 to E0+1.5"])
def test_pulse_after_e0_is_ignored_in_az_mode(pulse):
    rows = run_frame(True, lambda row: int(row in pulse))
    assert held_code(rows) == (255, 255)


def test_pulse_after_e0_ends_a_specified_frame():
    rows = run_frame(False, lambda row: int(row == 1))
    assert held_code(rows) == (2, 3)


def test_pulse_seen_after_the_blanking():
    # High over the edges E0+1 and E0+2, so the synchroniser shows it at E0+4.
    rows = run_frame(True, lambda row: int(row in (1, 2)))
    assert held_code(rows) == (3, 4)


# Auto-zero pins

def test_az_and_ref_timing():
    # Rows from the start edge to E0 + 2. A row's az is the value from the
    # falling edge before its edge, so az rises at the start + 0.5 and falls at
    # E0 + 0.5, between reset_gate's fall at E0 and ref's at E0 + 1.
    rows = run_frame(True, step(10.5))
    reset = FLUSH_CYCLES + RESET_CYCLES
    window = range(min(rows), 3)
    assert [rows[row].reset_gate for row in window] == [1] * reset + [0, 0, 0]
    assert [rows[row].az for row in window] == [0] + [1] * reset + [0, 0]
    assert [rows[row].ref for row in window] == [1] * reset + [1, 0, 0]
    assert all(not outputs.az and not outputs.ref for row, outputs in rows.items() if row > 0)


def test_specified_mode_keeps_az_and_ref_low():
    rows = run_frame(False, step(10.5))
    assert all(not outputs.az and not outputs.ref for outputs in rows.values())


def test_reset_clears_az_and_ref():
    control = Control(az_mode=True)
    control.edge(1, 1, 0)
    outputs = control.edge(1, 0, 0)
    assert (outputs.az, outputs.ref, outputs.reset_gate) == (1, 1, 1)
    outputs = control.edge(0, 0, 0)
    assert (outputs.az, outputs.ref, outputs.reset_gate, outputs.code) == (0, 0, 0, 0)
    assert control.az_mode


# Vector generator

def test_mode_change_in_a_reset_is_refused():
    vectors = logic_vectors.Vectors()
    vectors.rst_n = 1
    vectors.edge(start=1)
    with pytest.raises(RuntimeError):
        vectors.mode(1)


def test_vectors_hold_az_mode_cases():
    built = logic_vectors.build()
    modes = {row[5] for row in built.rows}
    assert modes == {0, 1}
    az_rows = [row for row in built.rows if row[5]]
    assert any(row[6].az for row in az_rows) and any(row[6].ref for row in az_rows)
    assert not any(row[6].az or row[6].ref for row in built.rows if not row[5])
