# Table indices and the timing of each point

from dataclasses import dataclass

# Input slews (ns, 20% to 80% of the drive levels). The quickest PFSCL output is
# about 130 ps (pfscl_buf_1 falling into 1 fF at fast_1p32V_m40C), so the table
# starts below it at 50 ps. It ends at 3.2 ns, above the slowest output of the
# library: pfscl_xor2_1 falling into 20 fF at slow_1p08V_125C with its other input
# at 1 (3.05 ns from input slews up to 1.5 ns). A top of 1.5 ns, the slowest output
# of pfscl_buf_1, left pfscl_xor2_1 a max_capacitance of 2.5 fF at that corner, and
# 3.2 ns leaves it 10 fF. The three between are spaced about evenly in log.
SLEWS_NS = (0.05, 0.15, 0.4, 1.2, 3.2)

# Output loads (pF), up to about nine drive-1 inputs of 2.2 fF each
LOADS_PF = (0.001, 0.0025, 0.005, 0.01, 0.02)

# The slew index is the 20% to 80% time of a straight ramp across the input's swing
SLEW_SHARE = 0.6

# Timing of a run. The output settles as R_P times its capacitance, and R_P is
# highest at the slow corner (about 32 kOhm at 11.4 uA). A run lasts 16 constants
# of 36 kOhm times the load plus 5 fF past the ramp, at least 12 time constants of
# pfscl_buf_1's output (its slew from a 50 ps edge over ln 4) at slow_1p08V_125C,
# and a falling output into 20 fF at the typical corner has come within 0.01% of
# its final level by then.
# The step limits gave delays and slews within 0.2% of runs with five to ten times
# finer steps at the table's corners at typ_1p20V_25C.
# A cell of two stages in series (pfscl_xor2_1) first switches its inner stage,
# whose node (NOR) carries about 10 fF whatever the load, so each stage before the
# output stage adds 8 constants of 36 kOhm times 15 fF. Without them its output
# still moved by 0.35% of its step over the last quarter of the run at the typical
# corner, and with 8 constants of the output's own time constant by 0.45% at
# slow_1p08V_125C.
EDGE_START_NS = 0.02
RESISTANCE_OHM = 36e3
OWN_CAPACITANCE_PF = 0.005
INNER_CAPACITANCE_PF = 0.015
SETTLE_CONSTANTS = 16
STAGE_CONSTANTS = 8
STEPS_PER_CONSTANT = 40
STEPS_PER_RAMP = 4


class RangeError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    """One table point: input slew in ns and output load in pF."""

    slew: float
    load: float

    def __post_init__(self):
        check(self.slew, self.load)

    @property
    def ramp(self):
        """Full ramp of the input in ns."""
        return self.slew / SLEW_SHARE

    @property
    def settle(self):
        constant = RESISTANCE_OHM * (self.load + OWN_CAPACITANCE_PF) * 1e-3
        return SETTLE_CONSTANTS * constant

    @property
    def stop(self):
        return self.run_length(1)

    def run_length(self, stages):
        """End of the run in ns for a path through this many stages in series."""
        if stages < 1:
            raise RangeError(f"a path goes through one or more stages, not {stages}")
        inner = RESISTANCE_OHM * INNER_CAPACITANCE_PF * 1e-3
        return EDGE_START_NS + self.ramp + self.settle + (stages - 1) * STAGE_CONSTANTS * inner

    @property
    def max_step(self):
        constant = RESISTANCE_OHM * (self.load + OWN_CAPACITANCE_PF) * 1e-3
        return min(self.ramp / STEPS_PER_RAMP, constant / STEPS_PER_CONSTANT)


def check(slew, load, slews=SLEWS_NS, loads=LOADS_PF):
    """Refuse a point outside the stated ranges of the tables."""
    if not slews[0] <= slew <= slews[-1]:
        raise RangeError(f"input slew {slew:g} ns lies outside the characterised range "
                         f"{slews[0]:g} to {slews[-1]:g} ns")
    if not loads[0] <= load <= loads[-1]:
        raise RangeError(f"output load {load:g} pF lies outside the characterised range "
                         f"{loads[0]:g} to {loads[-1]:g} pF")


def grid(slews=SLEWS_NS, loads=LOADS_PF):
    """Every point of a table, slew by slew."""
    return [Point(slew, load) for slew in slews for load in loads]
