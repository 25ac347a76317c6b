# Latches and flip-flops: edges, constraints and pulse widths

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from . import decks, measure
from .session import Session, SessionError
from .tables import (INNER_CAPACITANCE_PF, LOADS_PF, OWN_CAPACITANCE_PF, RESISTANCE_OHM, SETTLE_CONSTANTS, SLEWS_NS,
                     STAGE_CONSTANTS, STEPS_PER_RAMP, Point, grid)

# Constraint and pulse-width tables: the first, middle and last slew of the delay tables
CONSTRAINT_SLEWS_NS = (SLEWS_NS[0], SLEWS_NS[2], SLEWS_NS[-1])

# Constraints are run into the least table load, as sign-off runs them
CONSTRAINT_LOAD_PF = LOADS_PF[0]

# Edges that only lead up to a race: the quickest slew, each given this long to settle.
# pfscl_dfrq_1 at slow_1p08V_125C with 20 fF on Q needs about 6 ns, and 12 ns moved
# its delays and slews by 1% at most.
QUICK_SLEW_NS = SLEWS_NS[0]
LEAD_NS = 0.2
PREAMBLE_NS = 6.0

# A path counts only once it has settled: over its last STILL_NS no stage output
# or tail node of the cell may move by more than STILL_SHARE of the swing.
STILL_NS = 1.0
STILL_SHARE = 0.05

# Every measured run starts from the cell at rest in the state that its path left.
# The run's operating point is solved with every stage output pinned through
# PIN_SIEMENS to where the path left it, so that each other node, the common
# sources of the clock pairs among them, takes its DC value. The pins hold until
# PIN_NS and fade out over RELEASE_NS, and the measured edges begin at REST_NS,
# once no stage output, tail node or common source has moved by more than
# STILL_SHARE of the swing over the last STILL_NS.
PIN_SIEMENS = 0.01
PIN_NS = 0.5
RELEASE_NS = 1.0
REST_NS = 3.5

# A gap fails where the output ends more than END_SHARE of the swing from its level,
# where its delay is PUSH_OUT_SHARE longer than at the far gap, or where an output
# that should stand moves GLITCH_SHARE of the swing further than at the far gap
END_SHARE = 0.3
PUSH_OUT_SHARE = 0.10
GLITCH_SHARE = 0.10

# Brackets: the gap runs from BRACKET_NS beyond the two half ramps on the early side
# to as far on the late side, a pulse from no width to its ramp plus twice BRACKET_NS.
# The setup of pfscl_dfrq_1 at slow_1p08V_125C lies past 1.08 ns at the quickest
# slews, beyond a BRACKET_NS of 1 ns. Nine halvings leave 10 ps of a bracket at the
# quickest slews and 31 ps at the slowest, well inside the 30% or 10% of the largest
# delay by which sign-off expects the cell to be disturbed short of the stated value.
BRACKET_NS = 2.5
BISECTION_STEPS = 9

# The far gap that gives the reference delay and glitch lies this far past the bracket
FAR_NS = 3.0

# Run lengths of a delay point, tried in turn while the output still moves at the end
STRETCHES = (1, 2, 4)

# A race is judged only once the cell has resolved: over the last STILL_NS of the run
# no stage output or tail node moves by more than STILL_SHARE of the swing, and every
# stage output ends within END_SHARE of the swing from a 1 or a 0. A run that has not
# resolved POST_NS after the end of its last edge runs again with that time doubled,
# up to the last of POST_STRETCHES, and a gap at which the cell still has not resolved
# fails. Near its removal at slow_1p08V_125C, pfscl_dfrq_1 holds its master between the
# levels for nanoseconds after RESET_B rises, with Q near its 0, and then leaves reset.
POST_NS = 6.0
POST_STRETCHES = (1, 2, 4)

# Step limit of every run. Against the step limits of the combinational cells
# (down to 5.4 ps), clock-to-Q of pfscl_dfrq_1 moved by 0.1% at most at three
# table points, and a run took half the time.
STEP_NS = 0.02

# Tails that one pfscl_bias serves in a row segment
SEGMENT_TAILS = 32

# The state and its complement in the ff or latch group
STATE = ("IQ", "IQN")


class SequentialError(RuntimeError):
    pass


class BracketError(SequentialError):
    """The answer of a bisection lies outside its bracket."""


@dataclass(frozen=True)
class Race:
    """Two input edges whose order matters, after a path of quick edges from a known start.

    gap is the time from the 50% point of the first edge to that of the second.
    The output must end at target; where it switches, its delay counts from the
    edge numbered timed. related is the number of the edge of the related pin.
    """

    name: str
    start: tuple
    path: tuple
    first: str
    second: str
    target: int
    switches: bool
    timed: int = 0
    related: int = 1


@dataclass(frozen=True)
class Drive:
    """One measured edge of a delay table after a path of quick edges."""

    name: str
    start: tuple
    path: tuple
    pin: str
    target: int


@dataclass(frozen=True)
class Constraint:
    """A constraint table: the pin, its related pin, its timing_type and the races of each pin edge."""

    pin: str
    related: str
    kind: str
    races: dict


@dataclass(frozen=True)
class Pulse:
    """A pulse-width table: the pin, its edge that starts the pulse and the races, whose worst is taken."""

    pin: str
    edge: str
    races: tuple


@dataclass(frozen=True)
class Arc:
    """A delay arc: output edge to the drives of each side state, whose slowest is taken."""

    pin: str
    output: str
    kind: str
    sense: str
    drives: dict


def tails(cell):
    """Tail transistors of a cell, from its topology."""
    count = sum(1 for device in getattr(cell, "devices", ()) if getattr(device, "role", "") == "tail")
    if count < 1:
        raise SequentialError(f"{cell.name} has no device with the role of a tail, so its share of the "
                              f"segment's {SEGMENT_TAILS} tails is unknown")
    return count


def stacks(cell):
    """The other tails of a row segment, which the fixture puts on VBN."""
    count = SEGMENT_TAILS - tails(cell)
    if count < 0:
        raise SequentialError(f"{cell.name} has more tails than the {SEGMENT_TAILS} of a segment")
    return count


def flip(level):
    return 1 - level


def latch_plan(cell):
    """Races and drives of a latch open while its enable is 1."""
    storage = cell.storage
    enable, data = storage["enable"], storage["data_in"]
    if enable.startswith("!"):
        raise SequentialError(f"{cell.name}: a latch open while {enable[1:]} is 0 is not characterised")
    output = cell.outputs[0]

    def start(level):
        return ((enable, 1), (data, level))

    constraints = [
        Constraint(data, enable, "setup_falling", {
            edge: Race(f"setup_{data}_{edge}", start(flip(level)), (), data, enable, level, True, timed=0)
            for edge, level in (("rise", 1), ("fall", 0))}),
        Constraint(data, enable, "hold_falling", {
            edge: Race(f"hold_{data}_{edge}", start(flip(level)), (), enable, data, flip(level), False, related=0)
            for edge, level in (("rise", 1), ("fall", 0))}),
    ]
    pulses = [Pulse(enable, "rise", tuple(
        Race(f"pulse_{enable}_high_{output}{level}", start(flip(level)), (enable, data), enable, enable, level, True)
        for level in (1, 0)))]
    arcs = [
        Arc(data, output, "combinational", "positive_unate", {
            edge: [Drive(f"{data}_{edge}", start(flip(level)), (), data, level)]
            for edge, level in (("rise", 1), ("fall", 0))}),
        Arc(enable, output, "rising_edge", "non_unate", {
            edge: [Drive(f"{enable}_{edge}", start(flip(level)), (enable, data), enable, level)]
            for edge, level in (("rise", 1), ("fall", 0))}),
    ]
    return constraints, pulses, arcs, [(data, [start(0)]), (enable, [start(0)])]


def flop_plan(cell):
    """Races and drives of a flip-flop on the rising clock with an active-low clear."""
    storage = cell.storage
    clock, data, clear = storage["clocked_on"], storage["next_state"], storage.get("clear", "")
    if clock.startswith("!") or not clear.startswith("!"):
        raise SequentialError(f"{cell.name}: only a flip-flop on the rising clock with an active-low clear "
                              f"is characterised, not clocked_on {clock!r} and clear {clear!r}")
    reset = clear[1:]
    output = cell.outputs[0]

    def start(level):
        return ((reset, 0), (clock, 0), (data, level))

    # paths from the cleared start to Q at 1 with the clock low
    one = (reset, clock, clock)
    constraints = [
        Constraint(data, clock, "setup_rising", {
            "rise": Race(f"setup_{data}_rise", start(0), (reset,), data, clock, 1, True, timed=1),
            "fall": Race(f"setup_{data}_fall", start(1), one, data, clock, 0, True, timed=1)}),
        Constraint(data, clock, "hold_rising", {
            "rise": Race(f"hold_{data}_rise", start(1), (*one, data), clock, data, 0, True, related=0),
            "fall": Race(f"hold_{data}_fall", start(1), (reset,), clock, data, 1, True, related=0)}),
        Constraint(reset, clock, "recovery_rising", {
            "rise": Race(f"recovery_{reset}_rise", start(1), (), reset, clock, 1, True, timed=1)}),
        Constraint(reset, clock, "removal_rising", {
            "rise": Race(f"removal_{reset}_rise", start(1), (), clock, reset, 0, False, related=0)}),
    ]
    pulses = [
        Pulse(clock, "rise", (
            Race(f"pulse_{clock}_high_{output}1", start(1), (reset,), clock, clock, 1, True),
            Race(f"pulse_{clock}_high_{output}0", start(1), (*one, data), clock, clock, 0, True))),
        Pulse(clock, "fall", (
            Race(f"pulse_{clock}_low_{output}1", start(0), (reset, clock, data), clock, clock, 1, True, timed=1),
            Race(f"pulse_{clock}_low_{output}0", start(1), (reset, clock, data), clock, clock, 0, True, timed=1))),
        Pulse(reset, "fall", (
            Race(f"pulse_{reset}_low_{clock}1", start(1), (reset, clock), reset, reset, 0, True),
            Race(f"pulse_{reset}_low_{clock}0", start(1), one, reset, reset, 0, True))),
    ]
    # The clear runs with D at 0 in both clock states: at typ_1p20V_25C D at 1
    # shortened the clear delay by 0.2% at most.
    arcs = [
        Arc(clock, output, "rising_edge", "non_unate", {
            "rise": [Drive(f"{clock}_{output}_rise", start(1), (reset,), clock, 1)],
            "fall": [Drive(f"{clock}_{output}_fall", start(1), (*one, data), clock, 0)]}),
        Arc(reset, output, "clear", "positive_unate", {
            "fall": [Drive(f"{reset}_{clock}{level}", start(1),
                           (reset, clock) + ((clock,) if level == 0 else ()) + (data,), reset, 0)
                     for level in (0, 1)]}),
    ]
    running = ((reset, 1), (clock, 0), (data, 0))
    pins = [(clock, [running]), (data, [running]), (reset, [start(1)])]
    return constraints, pulses, arcs, pins


PLANS = {"latch": latch_plan, "ff": flop_plan}


def plan(cell):
    """(constraints, pulses, arcs, pins) of a sequential cell."""
    kind = getattr(cell, "storage", {}).get("kind")
    if kind not in PLANS:
        raise SequentialError(f"{cell.name} has no storage of a known kind ({', '.join(PLANS)}), so it has "
                              "no sequential plan")
    return PLANS[kind](cell)


# Input waveforms

def shares(start, edges):
    """Corners (time, share of the swing) of a pin that starts at a level and turns over at each edge.

    edges are (50% time, ramp) in time order. An edge that begins before the last
    has ended cuts it short, so a pulse narrower than its ramp is a triangle and a
    pulse's width is always the time between its two 50% points.
    """
    times = {0.0}
    for (middle, ramp) in edges:
        times |= {middle - ramp / 2, middle + ramp / 2}
    for (one, first), (two, second) in zip(edges, edges[1:]):
        times.add((one / first + two / second) / (1 / first + 1 / second))
    if min(times) < 0:
        raise SequentialError("an input edge begins before the run")

    def share(time):
        level = float(start)
        for count, (middle, ramp) in enumerate(edges):
            ramped = min(max((time - middle) / ramp + 0.5, 0.0), 1.0)
            level = max(level, ramped) if (start + count) % 2 == 0 else min(level, 1.0 - ramped)
        return level

    ordered = sorted(round(time, 9) for time in times)
    return [(time, share(time)) for time in dict.fromkeys(ordered)]


def volts(corners, levels):
    low, high = levels.high_zero, levels.low_one
    return [(time, low + share * (high - low)) for time, share in corners]


@dataclass
class Trial:
    """Edges of every input: pin to [(50% time, slew)], when the run ends, and when its measured edges begin, in ns.

    pins maps each stage output to the voltage that it is pinned to at the start;
    a run without pins starts from the plain operating point.
    """

    start: dict
    edges: dict
    stop: float
    load: float
    ready: float
    pins: dict = None

    def sources(self, levels, pins):
        found = {}
        for pin in pins:
            edges = [(middle, slew / 0.6) for middle, slew in sorted(self.edges.get(pin, []))]
            corners = volts(shares(self.start[pin], edges), levels)
            found[decks.source(pin)] = corners + [(max(self.stop, corners[-1][0]) + 1.0, corners[-1][1])]
        return found

    def rest_sources(self, nets):
        """The pin voltages and the fading weight of the pins, as PWL corners by source."""
        end = self.stop + 1.0
        # zero the pins of a plain run, because each alter stays in the session
        if not self.pins:
            return {REST_WEIGHT: [(0.0, 0.0), (end, 0.0)],
                    **{rest_source(index): [(0.0, 0.0), (end, 0.0)] for index, _ in enumerate(nets)}}
        missing = [net for net in nets if net not in self.pins]
        if missing:
            raise SequentialError(f"no voltage to pin {', '.join(missing)} to at the start of the run")
        found = {REST_WEIGHT: [(0.0, 1.0), (PIN_NS, 1.0), (PIN_NS + RELEASE_NS, 0.0), (end, 0.0)]}
        for index, net in enumerate(nets):
            found[rest_source(index)] = [(0.0, self.pins[net]), (end, self.pins[net])]
        return found


def ramp(slew):
    return slew / 0.6


def preamble(start, path):
    """A trial's start and its path edges; the time at which the path has settled."""
    edges = {}
    for count, pin in enumerate(path):
        edges.setdefault(pin, []).append((LEAD_NS + count * PREAMBLE_NS, QUICK_SLEW_NS))
    settled = LEAD_NS + len(path) * PREAMBLE_NS if path else LEAD_NS
    return dict(start), edges, settled


def path_trial(start, path):
    """The run of a path alone, from its start at the operating point until it has settled."""
    start, edges, settled = preamble(start, path)
    return Trial(start, edges, settled, CONSTRAINT_LOAD_PF, settled)


def after(start, path):
    """Input levels once the path has run: each edge turns its pin over."""
    levels = dict(start)
    for pin in path:
        levels[pin] = flip(levels[pin])
    return levels


def constant(load):
    return RESISTANCE_OHM * (load + OWN_CAPACITANCE_PF) * 1e-3


def run_step(slews):
    return min(min(ramp(slew) for slew in slews) / STEPS_PER_RAMP, STEP_NS)


def race_trial(race, gap, slews, earliest, load=CONSTRAINT_LOAD_PF, post=POST_NS, pins=None):
    """The trial of a race at a gap from rest after its path; slews of the first and second edge.

    earliest is the least gap of the search. The run ends post ns after the later edge has ended.
    """
    edges = {}
    first = REST_NS + max(ramp(slews[0]), ramp(slews[1])) / 2 + max(0.0, -earliest)
    second = first + gap
    edges.setdefault(race.first, []).append((first, slews[0]))
    edges.setdefault(race.second, []).append((second, slews[1]))
    stop = max(first + ramp(slews[0]) / 2, second + ramp(slews[1]) / 2) + post
    return Trial(after(race.start, race.path), edges, stop, load, REST_NS, pins), (first, second)


def drive_trial(drive, point, stages=2, stretch=1, pins=None):
    """The trial of one table point from rest after the drive's path; the 50% time of its edge."""
    middle = REST_NS + ramp(point.slew) / 2
    edges = {drive.pin: [(middle, point.slew)]}
    inner = RESISTANCE_OHM * INNER_CAPACITANCE_PF * 1e-3
    settle = SETTLE_CONSTANTS * constant(point.load) + (stages - 1) * STAGE_CONSTANTS * inner
    return Trial(after(drive.start, drive.path), edges, middle + ramp(point.slew) / 2 + stretch * settle,
                 point.load, REST_NS, pins), middle


# Outcome of a race

@dataclass(frozen=True)
class Outcome:
    ends: bool
    delay: float
    glitch: float
    resolved: bool = True


def outcome(time, values, race, times, levels, resolved=True):
    """Whether the output ends at its level, its delay from the timed edge, and its largest move away."""
    low, high = levels.high_zero, levels.low_one
    away = (high - values) / (high - low) if race.target else (values - low) / (high - low)
    ends = bool(away[-1] < END_SHARE)
    delay = math.inf
    if race.switches:
        found = measure.crossings(time, values, (low + high) / 2)
        rising = [at for at in found if numpy.interp(at + 1e-6, time, values) > (low + high) / 2]
        falling = [at for at in found if at not in rising]
        towards = rising if race.target else falling
        if towards:
            delay = towards[-1] - times[race.timed]
    window = time >= min(times)
    glitch = float(away[window].max()) if window.any() else 0.0
    return Outcome(ends, delay, glitch, resolved)


def passes(found, reference, race):
    """The definition of every constraint and pulse width: see the characterisation guide."""
    if not found.resolved or not found.ends:
        return False
    if race.switches:
        return found.delay <= (1 + PUSH_OUT_SHARE) * reference.delay
    return found.glitch <= reference.glitch + GLITCH_SHARE


def bisect(passing, low, high, steps=BISECTION_STEPS, what="the gap"):
    """The least passing gap within [low, high] to a bracket / 2^steps, after both ends are judged.

    Passing at the bottom or failing at the top puts the answer outside, which is refused.
    """
    if not high > low:
        raise BracketError(f"{what}: the bracket {low:g} to {high:g} ns is empty")
    if not passing(high):
        raise BracketError(f"{what} fails even at {high:.4g} ns, the top of its bracket, so the answer lies above it")
    if passing(low):
        raise BracketError(f"{what} passes already at {low:.4g} ns, the bottom of its bracket, so the answer "
                           "lies below it")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if passing(middle):
            high = middle
        else:
            low = middle
    return high


def worst(values):
    """The greatest of labelled values (the longest constraint); the first of equals."""
    if not values:
        raise SequentialError("no value to choose the worst from")
    items = list(values.items())
    label, best = items[0]
    for key, value in items[1:]:
        if value > best:
            label, best = key, value
    return label, best


def bracket(kind, slews):
    """(low, high) of a gap in ns for two edges of these slews."""
    half = (ramp(slews[0]) + ramp(slews[1])) / 2
    if kind == "pulse":
        return 0.0, ramp(slews[0]) + 2 * BRACKET_NS
    return -half - BRACKET_NS, half + BRACKET_NS


# Settled start

def held_nets(cell):
    """Nets of the cell that a load or a tail holds: every stage output and tail node."""
    nets = sorted({device.drain for device in getattr(cell, "devices", ())
                   if getattr(device, "role", "") in ("input_load", "output_load", "tail")})
    if not nets:
        raise SequentialError(f"{cell.name} has no device with the role of a load or a tail, so its settling "
                              "cannot be judged")
    return nets


def rest_nets(cell):
    """Nets that stand still before a measured edge: stage outputs, tail nodes and the clock pairs' common sources."""
    sources = {device.drain for device in getattr(cell, "devices", ())
               if getattr(device, "role", "") in ("open", "close")}
    if not sources:
        raise SequentialError(f"{cell.name} has no clock pair, so the common sources that must rest cannot be found")
    return sorted(set(held_nets(cell)) | sources)


def stage_outputs(cell):
    """Nets of the cell that a load holds: the two outputs of every stage."""
    nets = sorted({device.drain for device in getattr(cell, "devices", ())
                   if getattr(device, "role", "") in ("input_load", "output_load")})
    if not nets:
        raise SequentialError(f"{cell.name} has no device with the role of a load, so whether it has resolved "
                              "cannot be judged")
    return nets


def node(cell, net):
    """The node of a net in the deck: a port by its name, an inner net inside the cell under test."""
    return net if net in cell.inputs or net in cell.outputs else f"{decks.DUT.lower()}.{net}"


def probe(cell, net):
    """The vector of a net."""
    return f"v({node(cell, net)})"


def movement(waves, cell, nets, ready_ns):
    """How far each net moves, in V, over the last STILL_NS before ready_ns."""
    time = waves["time"] * 1e9
    window = (time >= ready_ns - STILL_NS) & (time <= ready_ns)
    if not window.any():
        raise SequentialError(f"the run holds no sample between {ready_ns - STILL_NS:g} and {ready_ns:g} ns")
    found = {}
    for net in nets:
        values = vector(waves, cell, net)[window]
        found[net] = float(values.max() - values.min())
    return found


def vector(waves, cell, net):
    """The wave of a net in a run, refused where the run lacks it."""
    name = probe(cell, net).lower()
    if name not in waves or not len(waves[name]):
        raise SequentialError(f"the run holds no vector {name}, so the settling of {net} cannot be judged")
    return waves[name]


def still(waves, cell, nets, ready_ns, swing):
    """Refuse a run whose cell still moves when its measured edges begin."""
    moved = movement(waves, cell, nets, ready_ns)
    net, largest = worst(moved)
    if largest > STILL_SHARE * swing:
        raise SequentialError(f"{cell.name}: {net} still moves by {largest * 1e3:.1f} mV in the {STILL_NS:g} ns "
                              f"before {ready_ns:g} ns, more than {STILL_SHARE:.0%} of the {swing * 1e3:.0f} mV "
                              "swing, so the cell has not settled there")
    return moved


def undecided(waves, cell, nets, levels):
    """How far each net ends from the nearer of a 1 and a 0, as a share of the swing."""
    found = {}
    for net in nets:
        value = float(vector(waves, cell, net)[-1])
        found[net] = min(abs(value - levels.vdd), abs(value - (levels.vdd - levels.swing))) / levels.swing
    return found


def resolved(waves, cell, levels):
    """Whether the cell has resolved at the end of a run: it stands still, and every stage output is a 1 or a 0."""
    end = float(waves["time"][-1]) * 1e9
    _, moved = worst(movement(waves, cell, held_nets(cell), end))
    _, away = worst(undecided(waves, cell, stage_outputs(cell), levels))
    return moved <= STILL_SHARE * levels.swing and away < END_SHARE


# Runs

def vectors(cell, nets=()):
    inner = [probe(cell, net) for net in nets if net not in cell.inputs and net not in cell.outputs]
    return [*[f"v({pin})" for pin in cell.inputs], *[f"v({pin})" for pin in cell.outputs],
            *[f"i({decks.source(pin)})" for pin in cell.inputs], "i(VDD)", *inner]


REST_WEIGHT = "VREST"


def rest_source(index):
    return f"VREST_{index}"


def deck(cell, setting):
    """A cell with a PWL source on every input, a load on every output and a pin on every stage output.

    The sources are altered run by run. Each pin draws the weight of VREST times
    PIN_SIEMENS times the distance of its net from its own source, so that it does
    nothing while VREST is 0.
    """
    lines = decks.head(f"{cell.name}: sequential runs at {setting.corner.name}", setting)
    lines.append(decks.instance(cell))
    level = setting.levels.high_zero
    lines += [f"{decks.source(pin)} {pin} 0 PWL(0 {level:.6g} 1e-6 {level:.6g})" for pin in cell.inputs]
    lines += [f"{decks.load(pin)} {pin} 0 {CONSTRAINT_LOAD_PF * 1e-12:.6g}" for pin in cell.outputs]
    lines.append(f"{REST_WEIGHT} rest_weight 0 PWL(0 0 1e-6 0)")
    for index, net in enumerate(stage_outputs(cell)):
        name = node(cell, net)
        lines.append(f"{rest_source(index)} rest_{index} 0 PWL(0 0 1e-6 0)")
        lines.append(f"BREST_{index} {name} 0 I=v(rest_weight)*{PIN_SIEMENS:g}*(v({name})-v(rest_{index}))")
    # Source stepping alone finds the operating point, since gmin stepping fails on
    # pfscl_bias and takes about 1.5 s of every run; both reach the same solution.
    lines += [".options gminsteps=0", ".end", ""]
    return "\n".join(lines)


class Runner:
    """One session of a cell at a corner, which runs trials and judges races."""

    def __init__(self, cell, setting, folder, name):
        self.cell, self.setting = cell, setting
        self.levels = setting.levels
        self.nets = held_nets(cell)
        self.resting = rest_nets(cell)
        self.outputs = stage_outputs(cell)
        self.vectors = vectors(cell, self.resting)
        self.session = Session(deck(cell, setting), folder, name)
        self.rests = {}

    def run(self, trial, step):
        """A run that starts from rest where the trial has pins, and from its path's end otherwise."""
        loads = {decks.load(pin): trial.load for pin in self.cell.outputs}
        sources = {**trial.sources(self.levels, self.cell.inputs), **trial.rest_sources(self.outputs)}
        waves = self.session.transient(sources, loads, step, trial.stop, self.vectors)
        still(waves, self.cell, self.resting if trial.pins else self.nets, trial.ready, self.setting.vdd / 3)
        return waves

    def rest(self, start, path):
        """Where the path leaves every stage output, from one run of the path, kept for the session."""
        key = (tuple(start), tuple(path))
        if key not in self.rests:
            waves = self.run(path_trial(start, path), run_step((QUICK_SLEW_NS,)))
            self.rests[key] = {net: float(vector(waves, self.cell, net)[-1]) for net in self.outputs}
        return self.rests[key]

    def race(self, race, gap, slews, earliest):
        """The outcome of a race at a gap, from the first run at which the cell has resolved."""
        pins = self.rest(race.start, race.path)
        for stretch in POST_STRETCHES:
            trial, times = race_trial(race, gap, slews, earliest, post=stretch * POST_NS, pins=pins)
            waves = self.run(trial, run_step(slews))
            settled = resolved(waves, self.cell, self.levels)
            if settled:
                break
        output = self.cell.outputs[0]
        return outcome(waves["time"] * 1e9, waves[f"v({output})".lower()], race, times, self.levels, settled)

    def search(self, race, kind, slews):
        """The least gap of a race at which the cell passes."""
        low, high = bracket(kind, slews)
        where = f"{self.cell.name} at {self.setting.corner.name}, {race.name} at slews {slews[0]:g} and {slews[1]:g} ns"
        reference = self.race(race, high + FAR_NS, slews, low)
        if not reference.resolved:
            raise SequentialError(f"{where}: the cell has not resolved {POST_STRETCHES[-1] * POST_NS:g} ns after "
                                  f"the far gap {high + FAR_NS:.4g} ns")
        if not reference.ends:
            raise SequentialError(f"{where}: the output does not end at {race.target} even at the far gap "
                                  f"{high + FAR_NS:.4g} ns")
        if race.switches and not math.isfinite(reference.delay):
            raise SequentialError(f"{where}: the output never crosses the middle of its swing at the far gap")
        return bisect(lambda gap: passes(self.race(race, gap, slews, low), reference, race), low, high, what=where)

    def drive(self, drive, point, stages=2):
        """Delay, slew and energy of one table point, run again twice and four times as long where the output still moves."""
        output = self.cell.outputs[0]
        pins = self.rest(drive.start, drive.path)

        def once(stretch):
            trial, middle = drive_trial(drive, point, stages, stretch, pins)
            waves = self.run(trial, run_step((point.slew, QUICK_SLEW_NS)))
            run = cut(waves, drive.pin, self.cell, middle - ramp(point.slew) / 2 - 0.01)
            return measure.edge(run, output, self.setting.vdd, point.load, run.time[0] * 1e9, self.setting.vdd / 3)

        # The clear of pfscl_dfrq_1 at slow_1p08V_125C still moved by 0.9 mV at the end
        # of a run twice as long, so a third run is four times as long
        for stretch in STRETCHES[:-1]:
            try:
                return once(stretch)
            except measure.Unsettled:
                pass
        return once(STRETCHES[-1])

    def capacitance(self, pin, start, edge):
        """Input capacitance of a pin's edge from a settled start."""
        level = dict(start)[pin]
        if (edge == "rise") != (level == 0):
            raise SequentialError(f"{pin} cannot {edge} from {level}")
        point = Point(SLEWS_NS[0], LOADS_PF[0])
        trial, middle = drive_trial(Drive(f"{pin}_{edge}", start, (), pin, 0), point, stages=2,
                                    pins=self.rest(start, ()))
        waves = self.run(trial, run_step((point.slew,)))
        run = cut(waves, pin, self.cell, middle - ramp(point.slew) / 2 - 0.01)
        return measure.input_capacitance(run, run.time[0] * 1e9)

    def stop(self):
        self.session.stop()


def cut(waves, pin, cell, begin_ns):
    """A measure.Run of one pin from a time on, in seconds."""
    time = waves["time"]
    keep = time >= begin_ns * 1e-9
    return measure.Run(time[keep], waves[f"v({pin})".lower()][keep],
                       {name: waves[f"v({name})".lower()][keep] for name in cell.outputs},
                       waves[f"i({decks.source(pin)})".lower()][keep], waves["i(vdd)"][keep])


# Families: one session each

@dataclass(frozen=True)
class Family:
    """One ngspice session of a sequential cell at a corner."""

    cell: object
    corner: str
    kind: str
    name: str
    item: object
    points: tuple = ()


def families(cell, corner, points=None):
    """Every session of a sequential cell: delay arcs by output edge, constraint and pulse tables, pins."""
    constraints, pulses, arcs, pins = plan(cell)
    points = tuple(points or grid())
    found = []
    for arc in arcs:
        for edge, drives in arc.drives.items():
            found.append(Family(cell, corner, "arc", f"{arc.pin}_{arc.kind}_{edge}", (arc, [drives], edge), points))
    for constraint in constraints:
        for edge, race in constraint.races.items():
            found.append(Family(cell, corner, "constraint", f"{constraint.kind}_{constraint.pin}_{edge}",
                                (constraint, edge, race)))
    for pulse in pulses:
        found.append(Family(cell, corner, "pulse", f"pulse_{pulse.pin}_{pulse.edge}", pulse))
    found.append(Family(cell, corner, "pins", "pins", pins))
    return found


@dataclass
class Found:
    """What one session gave, and how many transient runs it took."""

    family: Family
    value: object
    runs: int


def run_family(family, setting, folder, log=None):
    runner = Runner(family.cell, setting, folder, "family")
    try:
        value = measure_family(runner, family)
    except (SessionError, measure.MeasureError) as error:
        raise SequentialError(f"{family.cell.name} at {family.corner}, {family.name}: {error}") from None
    finally:
        runner.stop()
    return Found(family, value, runner.session.runs)


def measure_family(runner, family):
    if family.kind == "arc":
        arc, (drives,), edge = family.item
        return [[runner.drive(drive, point) for drive in drives] for point in family.points]
    if family.kind == "constraint":
        constraint, edge, race = family.item
        rows = []
        for related in CONSTRAINT_SLEWS_NS:
            row = []
            for constrained in CONSTRAINT_SLEWS_NS:
                slews = (related, constrained) if race.related == 0 else (constrained, related)
                row.append(runner.search(race, "gap", slews))
            rows.append(row)
        return rows
    if family.kind == "pulse":
        values = []
        for slew in CONSTRAINT_SLEWS_NS:
            found = {race.name: runner.search(race, "pulse", (slew, slew)) for race in family.item.races}
            values.append(worst(found))
        return values
    capacitances = {}
    for pin, starts in family.item:
        rises, falls = [], []
        for start in starts:
            level = dict(start)[pin]
            first = runner.capacitance(pin, start, "rise" if level == 0 else "fall")
            other = tuple((name, flip(value) if name == pin else value) for name, value in start)
            second = runner.capacitance(pin, other, "fall" if level == 0 else "rise")
            (rises if level == 0 else falls).append(first)
            (falls if level == 0 else rises).append(second)
        capacitances[pin] = (max(rises), max(falls))
    return capacitances


@dataclass
class SequentialFigures:
    """What the characteriser measured of one sequential cell at one corner."""

    cell: object
    corner: str
    points: tuple = ()
    # (related pin, timing_type, output edge) -> [point] -> Edge of the slowest side state
    edges: dict = field(default_factory=dict)
    # (pin, related pin, timing_type, pin edge) -> rows by related slew of columns by constrained slew
    constraints: dict = field(default_factory=dict)
    # (pin, edge that starts the pulse) -> [(race, width)] by slew
    pulses: dict = field(default_factory=dict)
    capacitances: dict = field(default_factory=dict)
    leakage: dict = field(default_factory=dict)
    vbn_capacitance: float = 0.0
    runs: int = 0


def slowest(edges):
    best = edges[0]
    for edge in edges[1:]:
        if edge.delay > best.delay:
            best = edge
    return best


def gather(figures, found):
    family = found.family
    figures.runs += found.runs
    if family.kind == "arc":
        arc, _, edge = family.item
        figures.edges[arc.pin, arc.kind, edge] = [slowest(edges) for edges in found.value]
        figures.arcs = getattr(figures, "arcs", {})
        figures.arcs[arc.pin, arc.kind] = arc
    elif family.kind == "constraint":
        constraint, edge, _ = family.item
        figures.constraints[constraint.pin, constraint.related, constraint.kind, edge] = found.value
    elif family.kind == "pulse":
        figures.pulses[family.item.pin, family.item.edge] = found.value
    else:
        figures.capacitances = found.value


def netlist(path, cell):
    """The extracted netlist of a sequential cell, refused with the step that makes it when missing."""
    path = Path(path)
    if not path.is_file():
        raise SequentialError(f"the extracted netlist of {cell.name}, {path}, is missing; draw the cell and "
                              f"extract it first (python -m sumvane layout {cell.name})")
    return decks.netlist(path, cell.name, cell.ports)

