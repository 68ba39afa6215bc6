"""Cycle model of the Tomtick conversion control and its counting law."""

import math
from dataclasses import dataclass

FLUSH_CYCLES = 2
RESET_CYCLES = 6
FULL_SCALE = 255

# Edges from a crossing's sampling edge to the edge that sees it synchronised
SYNCHRONISER_STAGES = 2

IDLE, FLUSH, RESET, INTEGRATE, HOLD = "idle", "flush", "reset", "integrate", "hold"

# Pins of each phase: reset_gate, reset_drain, pd, done
PINS = {
    IDLE: (0, 1, 1, 0),
    FLUSH: (1, 0, 0, 0),
    RESET: (1, 1, 0, 0),
    INTEGRATE: (0, 1, 0, 0),
    HOLD: (0, 1, 1, 1),
}


@dataclass(frozen=True)
class Outputs:
    reset_gate: int
    reset_drain: int
    pd: int
    done: int
    code: int


RESET_OUTPUTS = Outputs(*PINS[IDLE], code=0)


def counting_law(crossing_cycles):
    """Held code for a crossing crossing_cycles clock periods after E0.

    E0 is the edge on which reset_gate falls. A crossing between edges E0 + k
    and E0 + k + 1 is sampled on the next edge and seen one edge later, and
    the count stops there at k + 2. No crossing, or one too late for the
    window, reads full scale.
    """
    if crossing_cycles is None:
        return FULL_SCALE
    return max(0, min(math.floor(crossing_cycles) + SYNCHRONISER_STAGES, FULL_SCALE))


class Control:
    """The control's registers, advanced one rising clock edge at a time."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.phase = IDLE
        self.cycles = 0
        self.code = 0
        self.sampled = 0
        self.synced = 0
        self.outputs = RESET_OUTPUTS

    def edge(self, rst_n, start, crossing):
        """Outputs after a rising edge with these inputs held across it."""
        if not rst_n:
            self.reset()
            return self.outputs

        phase, cycles, code = self.phase, self.cycles, self.code

        if self.phase in (IDLE, HOLD):
            if start:
                phase, cycles, code = FLUSH, 0, 0

        elif self.phase == FLUSH:
            code, cycles = 0, self.cycles + 1
            if cycles == FLUSH_CYCLES:
                phase, cycles = RESET, 0

        elif self.phase == RESET:
            code, cycles = 0, self.cycles + 1
            if cycles == RESET_CYCLES:
                phase, cycles = INTEGRATE, 0

        elif self.phase == INTEGRATE:
            if self.synced:
                phase = HOLD
            else:
                code = self.code + 1
                if code == FULL_SCALE:
                    phase = HOLD

        # Synchroniser
        self.synced, self.sampled = self.sampled, int(bool(crossing))

        self.phase, self.cycles, self.code = phase, cycles, code
        self.outputs = Outputs(*PINS[phase], code=code)
        return self.outputs
