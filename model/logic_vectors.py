#!/usr/bin/env python3
"""Test vectors for the control's Icarus bench, from the cycle model."""

import argparse
import math
import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from control import FLUSH_CYCLES, RESET_CYCLES, Control, counting_law  # noqa: E402

COMMAND = "build/venv/bin/python model/logic_vectors.py tests/cases/logic_vectors.txt"
COLUMNS = "edge case rst_n start crossing az_mode reset_gate reset_drain pd az ref done code"
SEED = 1
RANDOM_FRAMES = 6
RANDOM_AZ_FRAMES = 3
LONGEST_FRAME = 1 + FLUSH_CYCLES + RESET_CYCLES + 255


class Vectors:
    """Inputs edge by edge with the model's outputs after each edge.

    The bench applies each row's inputs at the falling edge before its rising
    edge, so every crossing lands in the middle of a clock period. az is
    checked after that falling edge and again after the rising edge.
    """

    def __init__(self):
        self.control = Control()
        self.rows = []
        self.titles = []
        self.rst_n = 0
        self.crossing = 0

    def case(self, title):
        self.titles.append(title)

    def edge(self, start=0):
        az_mode = int(self.control.az_mode)
        outputs = self.control.edge(self.rst_n, start, self.crossing)
        number = len(self.rows) + 1
        self.rows.append((number, len(self.titles), self.rst_n, start, self.crossing, az_mode,
                          outputs))
        return outputs

    def mode(self, az_mode):
        # The az register samples az_mode on the falling edge where the bench
        # changes its inputs, so az_mode changes only while reset_gate is low.
        if self.control.outputs.reset_gate:
            raise RuntimeError(f"case {len(self.titles)}: az_mode changed in a reset")
        self.control.az_mode = bool(az_mode)

    def wait(self, edges):
        for _ in range(edges):
            self.edge()

    def random_frames(self, generator, count, title):
        """count frames with crossings drawn from generator, a few idle edges apart."""
        for _ in range(count):
            crossing_at = generator.randrange(255) + 0.5
            self.case(f"{title} at {crossing_at}")
            self.wait(generator.choice((0, 1, 4)))
            self.frame(crossing_at)

    def reset_in_frame(self, cycles_after_start):
        """A start, then rst_n low for two edges that many cycles later."""
        self.wait(1)
        self.edge(start=1)
        self.crossing = 0
        self.wait(cycles_after_start)
        self.rst_n = 0
        self.wait(2)
        self.rst_n = 1
        self.wait(3)

    def frame(self, crossing_at=None, glitch=(), start_at=None):
        """One frame from its start pulse until done rises.

        crossing_at is the crossing time in clock periods after E0, and the
        crossing then stays high as the latch would. glitch lists the edges,
        counted from E0, on which the crossing is briefly high, and start_at
        the edge on which a stray start pulse comes.
        """
        first = len(self.rows) + 1
        e0 = first + FLUSH_CYCLES + RESET_CYCLES
        rise = None if crossing_at is None else e0 + math.floor(crossing_at) + 1

        # The latch is cleared in the flush, so a crossing left from the
        # previous frame falls on the edge after the start.
        outputs = self.edge(start=1)
        while not outputs.done:
            number = len(self.rows) + 1
            if number - first >= LONGEST_FRAME:
                raise RuntimeError(f"case {len(self.titles)}: done never rose")
            high = rise is not None and number >= rise
            self.crossing = int(high or number - e0 in glitch)
            outputs = self.edge(start=int(number - e0 == start_at))

        expected = counting_law(crossing_at, self.control.az_mode)
        if outputs.code != expected:
            raise RuntimeError(f"case {len(self.titles)}: code {outputs.code} against "
                               f"counting law {expected}")
        return outputs


def build():
    vectors = Vectors()

    # Reset and idle
    vectors.case("reset held low from time zero, then idle")
    vectors.wait(3)
    vectors.rst_n = 1
    vectors.wait(3)

    vectors.case("crossing pulse in idle, then a crossing at 40.5")
    vectors.crossing = 1
    vectors.wait(3)
    vectors.crossing = 0
    vectors.wait(2)
    vectors.frame(40.5)

    vectors.case("crossing held from idle into the flush, then a crossing at 9.5")
    vectors.wait(2)
    vectors.crossing = 1
    vectors.wait(3)
    vectors.frame(9.5)

    # Crossings before integration
    vectors.case("crossing pulse in the flush, then a crossing at 20.5")
    vectors.frame(20.5, glitch=(-7, -6))

    vectors.case("crossing pulse early in the reset, then a crossing at 60.5")
    vectors.frame(60.5, glitch=(-5, -4))

    vectors.case("crossing held from the reset, code 0")
    vectors.frame(-3.5)

    vectors.case("crossing in the last reset period, code 1")
    vectors.frame(-0.5)

    # Crossings in integration
    vectors.case("crossing in the first period, code 2")
    vectors.frame(0.5)

    vectors.case("crossing at 130.5, code 132")
    vectors.frame(130.5)

    vectors.case("crossing at 251.5, code 253")
    vectors.frame(251.5)

    vectors.case("crossing at 252.5, code 254")
    vectors.frame(252.5)

    vectors.case("crossing at 253.5, too late for the window, code 255")
    vectors.frame(253.5)

    # Hold
    vectors.case("crossing after the window, in the hold")
    vectors.frame(254.5)
    vectors.wait(3)

    vectors.case("no crossing, code 255, then a crossing in the hold")
    vectors.frame()
    vectors.wait(2)
    vectors.crossing = 1
    vectors.wait(4)

    vectors.case("crossing at 30.5, then the crossing falls and rises again in the hold")
    vectors.frame(30.5)
    vectors.crossing = 0
    vectors.wait(2)
    vectors.crossing = 1
    vectors.wait(3)

    # Starts
    vectors.case("start while holding, crossing at 70.5")
    vectors.wait(10)
    vectors.frame(70.5)

    vectors.case("back to back, start on the edge after done rises, crossing at 5.5")
    vectors.frame(5.5)

    vectors.case("back to back, no crossing")
    vectors.frame()

    vectors.case("back to back, crossing at 1.5")
    vectors.frame(1.5)

    vectors.case("stray start in the reset, crossing at 15.5")
    vectors.wait(1)
    vectors.frame(15.5, start_at=-3)

    vectors.case("stray start while integrating, crossing at 100.5")
    vectors.frame(100.5, start_at=50)

    # Asynchronous reset in a frame
    vectors.case("reset asserted while integrating, then released into idle")
    vectors.reset_in_frame(FLUSH_CYCLES + RESET_CYCLES - 1 + 30)

    vectors.case("crossing at 45.5 after the reset")
    vectors.frame(45.5)

    # Random crossings
    generator = random.Random(SEED)
    vectors.random_frames(generator, RANDOM_FRAMES, "random crossing")

    # Auto-zero mode
    vectors.case("az mode set in the hold, no crossing, code 255")
    vectors.wait(1)
    vectors.mode(1)
    vectors.wait(2)
    vectors.frame()

    vectors.case("az mode, crossing in the first period, code 3")
    vectors.frame(0.5)

    vectors.case("az mode, crossing in the second period, code 3")
    vectors.frame(1.5)

    vectors.case("az mode, crossing in the third period, code 4")
    vectors.frame(2.5)

    vectors.case("az mode, crossing at 130.5, code 132")
    vectors.frame(130.5)

    vectors.case("az mode, crossing at 252.5, code 254")
    vectors.frame(252.5)

    vectors.case("az mode, crossing at 253.5, too late for the window, code 255")
    vectors.frame(253.5)

    vectors.case("az mode, crossing pulse from E0 + 0.5 to E0 + 1.5, then a crossing at 20.5")
    vectors.frame(20.5, glitch=(1,))

    vectors.case("az mode, crossing pulse from E0 - 0.5 to E0 + 1.5, then a crossing at 40.5")
    vectors.frame(40.5, glitch=(0, 1))

    vectors.case("az mode, crossing held from the reset, code 3")
    vectors.frame(-3.5)

    vectors.case("az mode, crossing in the last reset period, code 3")
    vectors.frame(-0.5)

    vectors.case("az mode, reset asserted in the soft reset, then released into idle")
    vectors.reset_in_frame(FLUSH_CYCLES + 3)

    vectors.case("az mode kept through the reset, crossing at 45.5")
    vectors.frame(45.5)

    vectors.case("az mode cleared in the hold, crossing at 0.5, code 2")
    vectors.mode(0)
    vectors.frame(0.5)

    vectors.case("az mode set for a back-to-back start, crossing at 0.5, code 3")
    vectors.mode(1)
    vectors.frame(0.5)

    vectors.case("az mode cleared for a back-to-back start, crossing held from the reset, code 0")
    vectors.mode(0)
    vectors.frame(-3.5)

    vectors.case("az mode set again, back to back, crossing at 5.5")
    vectors.mode(1)
    vectors.frame(5.5)

    vectors.random_frames(generator, RANDOM_AZ_FRAMES, "az mode, random crossing")

    vectors.case("az mode cleared in the hold, crossing at 60.5")
    vectors.wait(2)
    vectors.mode(0)
    vectors.wait(1)
    vectors.frame(60.5)

    return vectors


def render(vectors):
    lines = [f"# Generated by `{COMMAND}` from model/control.py. Do not edit.",
             "# Each row's inputs are applied at the falling clock edge before its edge,",
             "# and its outputs are expected after that edge. az is clocked on the falling",
             "# edge, so it is expected from the falling edge on.",
             f"# Columns: {COLUMNS}"]
    lines += [f"# Case {number}: {title}" for number, title in enumerate(vectors.titles, start=1)]
    for number, case, rst_n, start, crossing, az_mode, outputs in vectors.rows:
        lines.append(f"{number} {case} {rst_n} {start} {crossing} {az_mode} "
                     f"{outputs.reset_gate} {outputs.reset_drain} {outputs.pd} {outputs.az} "
                     f"{outputs.ref} {outputs.done} {outputs.code}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()
    arguments.output.write_text(render(build()))


if __name__ == "__main__":
    main()
