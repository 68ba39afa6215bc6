"""Cycle model of the Tomtick conversion control and its counting law."""

import math
from dataclasses import dataclass

FLUSH_CYCLES = 2
RESET_CYCLES = 6
FULL_SCALE = 255

# Edges from a crossing's sampling edge to the edge that sees it synchronised
SYNCHRONISER_STAGES = 2

# In the auto-zero mode a crossing is seen only once the count has reached this
AZ_FIRST_CODE = 3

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
    """The pins around one rising clock edge.

    az is clocked on the falling edge, so its value here is the one it took on
    the falling edge before the rising edge and keeps through it. Every other
    pin is its value after the rising edge.
    """

    reset_gate: int
    reset_drain: int
    pd: int
    done: int
    code: int
    az: int = 0
    ref: int = 0


RESET_OUTPUTS = Outputs(*PINS[IDLE], code=0)


def counting_law(crossing_cycles, az_mode=False):
    """Held code for a crossing crossing_cycles clock periods after E0.

    E0 is the edge on which reset_gate falls. A crossing between edges E0 + k
    and E0 + k + 1 is sampled on the next edge and seen one edge later, and
    the count stops there at k + 2. No crossing, or one too late for the
    window, reads full scale. In the auto-zero mode the control looks at the
    crossing only from the count of 3 on, so every earlier crossing gives 3.
    """
    if crossing_cycles is None:
        return FULL_SCALE
    cycles = math.floor(crossing_cycles)
    if az_mode:
        cycles = max(cycles, AZ_FIRST_CODE - SYNCHRONISER_STAGES)
    return max(0, min(cycles + SYNCHRONISER_STAGES, FULL_SCALE))


class Control:
    """The control's registers, advanced one rising clock edge at a time.

    az_mode is a static input. It may be changed between frames, while
    reset_gate is low.
    """

    def __init__(self, az_mode=False):
        self.az_mode = az_mode
        self.reset()

    def reset(self):
        self.phase = IDLE
        self.cycles = 0
        self.code = 0
        self.sampled = 0
        self.synced = 0
        self.outputs = RESET_OUTPUTS

    def edge(self, rst_n, start, crossing):
        """Outputs around a rising edge with these inputs held across it."""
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
            if self.synced and (not self.az_mode or self.code >= AZ_FIRST_CODE):
                phase = HOLD
            else:
                code = self.code + 1
                if code == FULL_SCALE:
                    phase = HOLD

        # Auto-zero pins
        # ref stays high for one edge after the reset, so it falls at E0 + 1.
        az = int(bool(self.az_mode and self.outputs.reset_gate))
        ref = int(bool(self.az_mode and (phase in (FLUSH, RESET) or self.phase == RESET)))

        # Synchroniser
        self.synced, self.sampled = self.sampled, int(bool(crossing))

        self.phase, self.cycles, self.code = phase, cycles, code
        self.outputs = Outputs(*PINS[phase], code=code, az=az, ref=ref)
        return self.outputs
