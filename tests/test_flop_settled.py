# Flip-flop tables against runs from settled states, and its removal against a run long enough for Q to resolve

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy
import pytest

from sumvane import cells, extract, kit, spice
from sumvane.characterise import decks, liberty, sequential
from sumvane.characterise.run import workers_default
from sumvane.design import sizes as committed_sizes

ROOT = Path(__file__).resolve().parents[1]
CELL = "pfscl_dfrq_1"
SLOW = "slow_1p08V_125C"
LIBRARY = ROOT / "lib" / f"sumvane_pfscl_{SLOW}.lib"

# Twice the characteriser's spacing between the edges that set up a state
SPACING_NS = 12.0
LEAD_NS = 1.0
QUICK_SLEW_NS = 0.05
STEP_NS = 0.02

# Time after the measured edge, and how little Q may move before and after it
AFTER_NS = 24.0
QUIET_NS = 2.0
QUIET_V = 1e-3

# Sign-off's bound on a table entry
SHARE = 0.05
FLOOR_NS = 0.002

# Removal of the clear against the rising clock: the run goes on this long after RESET_B
# rises, and Q must then stand still within END_SHARE of the swing from its 0
REMOVAL_AFTER_NS = 30.0
END_SHARE = 0.3
CONSTRAINT_SLEWS_NS = (0.05, 0.4, 3.2)
REMOVAL_POINTS = [(clock, reset) for clock in CONSTRAINT_SLEWS_NS for reset in CONSTRAINT_SLEWS_NS]


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Case:
    """A start at the operating point, a path of quick edges, and the measured edge of one pin."""

    name: str
    path: tuple
    pin: str
    slew: float
    load: float
    target: int


START = {"RESET_B": 0, "CLK": 0, "D": 1}
TO_ONE = ("RESET_B", "CLK", "CLK")

CASES = [
    Case("rise_fast_1f", ("RESET_B",), "CLK", 0.05, 0.001, 1),
    Case("rise_fast_20f", ("RESET_B",), "CLK", 0.05, 0.02, 1),
    Case("fall_fast_20f", (*TO_ONE, "D"), "CLK", 0.05, 0.02, 0),
    Case("fall_slow_20f", (*TO_ONE, "D"), "CLK", 3.2, 0.02, 0),
    Case("clear_clk0_fast_20f", (*TO_ONE, "D"), "RESET_B", 0.05, 0.02, 0),
    Case("clear_clk1_fast_20f", ("RESET_B", "CLK", "D"), "RESET_B", 0.05, 0.02, 0),
    Case("clear_clk0_slow_20f", (*TO_ONE, "D"), "RESET_B", 3.2, 0.02, 0),
    Case("clear_clk1_slow_20f", ("RESET_B", "CLK", "D"), "RESET_B", 3.2, 0.02, 0),
]

# (row, related pin, table, slew, load, the cases whose slowest gives the figure)
ROWS = [
    ("clk_q_rise_delay_1f", "CLK", "cell_rise", 0.05, 0.001, ("rise_fast_1f",)),
    ("clk_q_rise_delay_20f", "CLK", "cell_rise", 0.05, 0.02, ("rise_fast_20f",)),
    ("clk_q_fall_transition_fast", "CLK", "fall_transition", 0.05, 0.02, ("fall_fast_20f",)),
    ("clk_q_fall_transition_slow", "CLK", "fall_transition", 3.2, 0.02, ("fall_slow_20f",)),
    ("clk_q_fall_delay_fast", "CLK", "cell_fall", 0.05, 0.02, ("fall_fast_20f",)),
    ("clk_q_fall_delay_slow", "CLK", "cell_fall", 3.2, 0.02, ("fall_slow_20f",)),
    ("clear_delay_slow", "RESET_B", "cell_fall", 3.2, 0.02, ("clear_clk0_slow_20f", "clear_clk1_slow_20f")),
    ("clear_transition_slow", "RESET_B", "fall_transition", 3.2, 0.02, ("clear_clk0_slow_20f", "clear_clk1_slow_20f")),
    ("clear_transition_fast", "RESET_B", "fall_transition", 0.05, 0.02, ("clear_clk0_fast_20f", "clear_clk1_fast_20f")),
]


# Stimulus

def ramp(slew):
    return slew / 0.6


def edges(case):
    """(pin, begin of its ramp, ramp) of every edge, the measured one last, in ns."""
    found = [(pin, LEAD_NS + count * SPACING_NS, ramp(QUICK_SLEW_NS)) for count, pin in enumerate(case.path)]
    found.append((case.pin, LEAD_NS + len(case.path) * SPACING_NS, ramp(case.slew)))
    return found


def corners(pin, levels, timed, level=None):
    """PWL corners (ns, V) of a pin that starts at a level (its START level unless given) and turns over at each of
    its edges."""
    low, high = levels.high_zero, levels.low_one
    level = START[pin] if level is None else level
    points = [(0.0, high if level else low)]
    for name, begin, length in timed:
        if name != pin:
            continue
        points.append((begin, high if level else low))
        level = 1 - level
        points.append((begin + length, high if level else low))
    return points


def deck(case, setting, cell):
    timed = edges(case)
    _, begin, length = timed[-1]
    return write_deck(f"{case.name} from a settled state", timed, begin + length + AFTER_NS, case.load, setting, cell)


def write_deck(title, timed, stop, load, setting, cell, start=None, step=STEP_NS):
    """A run of the cell from its start levels (START unless given) through the timed edges to stop (ns), with a
    load (pF) on Q and a step limit (ns)."""
    levels, start = setting.levels, start or START
    lines = decks.head(f"{cell.name}: {title} at {setting.corner.name}", setting)
    lines.append(decks.instance(cell))
    for pin in cell.inputs:
        pwl = " ".join(f"{time * 1e-9:.6e} {value:.6g}" for time, value in corners(pin, levels, timed, start[pin]))
        lines.append(f"V{pin} {pin} 0 PWL({pwl})")
    lines.append(f"CLOAD Q 0 {load * 1e-12:.6g}")
    lines += [".options gminsteps=0", ".control", "set wr_singlescale",
              f"tran {step * 1e-9:.4e} {stop * 1e-9:.6e} 0 {step * 1e-9:.4e}",
              "wrdata q.txt v(q)", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def removal_edges(clock_slew, reset_slew, gap):
    """(pin, begin of its ramp, ramp) of CLK rising and of RESET_B rising gap later, 50% point to 50% point."""
    clock, reset = ramp(clock_slew), ramp(reset_slew)
    middle = LEAD_NS + max(clock, reset) / 2 + max(0.0, -gap)
    return [("CLK", middle - clock / 2, clock), ("RESET_B", middle + gap - reset / 2, reset)]


# Measurement

def last_crossing(time, values, level, what):
    above = values >= level
    found = numpy.nonzero(above[:-1] != above[1:])[0]
    if not len(found):
        raise BenchError(f"{what} never crosses {level:.4f} V")
    index = found[-1]
    return time[index] + (level - values[index]) * (time[index + 1] - time[index]) / (values[index + 1] - values[index])


def figures(case, time, q, levels):
    """Delay and transition of Q in ns, after checking that Q stood still at its old level before the edge."""
    _, begin, length = edges(case)[-1]
    before = (time >= begin - QUIET_NS) & (time <= begin)
    after = time >= time[-1] - QUIET_NS
    if not before.any() or not after.any():
        raise BenchError(f"{case.name}: the run holds no samples around its measured edge")
    if numpy.ptp(q[before]) > QUIET_V:
        raise BenchError(f"{case.name}: Q moves by {numpy.ptp(q[before]) * 1e3:.2f} mV before the measured edge")
    if numpy.ptp(q[after]) > QUIET_V:
        raise BenchError(f"{case.name}: Q moves by {numpy.ptp(q[after]) * 1e3:.2f} mV at the end of the run")
    first = numpy.interp(begin, time, q)
    swing = levels.vdd / 3
    if abs(first - (levels.vdd if case.target == 0 else levels.vdd - swing)) > 0.3 * swing:
        raise BenchError(f"{case.name}: Q stands at {first:.3f} V before the edge, not at its old level")
    return switched(time, q, begin, length, swing, case.name)


def switched(time, q, begin, length, swing, what):
    """Delay from the middle of the edge's ramp to Q's last middle crossing, and Q's 20% to 80% transition, in ns,
    after checking that Q moved by half the swing."""
    first, final = numpy.interp(begin, time, q), q[-1]
    if abs(final - first) < 0.5 * swing:
        raise BenchError(f"{what}: Q moves by {abs(final - first) * 1e3:.0f} mV, so it did not switch")
    arrival = last_crossing(time, q, first + 0.5 * (final - first), f"{what}: Q")
    low = last_crossing(time, q, first + 0.2 * (final - first), f"{what}: Q")
    high = last_crossing(time, q, first + 0.8 * (final - first), f"{what}: Q")
    return arrival - (begin + length / 2), abs(high - low)


def final_level(time, q, levels, what):
    """Where Q ends, as its share of the swing above the 0, after checking that it stands still."""
    after = time >= time[-1] - QUIET_NS
    if after.sum() < 2:
        raise BenchError(f"{what}: the run holds no samples in its last {QUIET_NS:g} ns")
    if numpy.ptp(q[after]) > QUIET_V:
        raise BenchError(f"{what}: Q moves by {numpy.ptp(q[after]) * 1e3:.2f} mV at the end of the run, so it has "
                         "not resolved")
    return (q[-1] - (levels.vdd - levels.swing)) / levels.swing


def read_run(path):
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if data.shape[0] < 10 or data.shape[1] != 2:
        raise BenchError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, not a run of v(q)")
    return data[:, 0] * 1e9, data[:, 1]


def simulate(case, setting, cell, folder):
    spice.run(deck(case, setting, cell), folder, name=case.name, timeout=900)
    time, q = read_run(Path(folder) / "q.txt")
    return figures(case, time, q, setting.levels)


# Liberty

def entry(path, related, table, slew, load):
    """One entry of Q's delay group related to a pin, at a point of its index."""
    cell = liberty.read(path).one("cell", CELL)
    groups = [timing for timing in cell.one("pin", "Q").all("timing")
              if timing.attributes.get("related_pin") == related]
    if len(groups) != 1:
        raise BenchError(f"{path}: Q of {CELL} has {len(groups)} timing groups related to {related}, not one")
    return point(groups[0].one(table), slew, load, f"{path}: {table} of {related} has no point at {slew} ns and {load} pF")


def point(found, first, second, missing):
    """The entry of a table at a value of its first and of its second index; missing is the refusal's text."""
    ones = [float(item) for item in found.attributes["index_1"][0].split(",")]
    twos = [float(item) for item in found.attributes["index_2"][0].split(",")]
    if first not in ones or second not in twos:
        raise BenchError(missing)
    return liberty.values(found)[ones.index(first)][twos.index(second)]


def constraint_entry(path, pin, related, kind, table, related_slew, slew):
    """One entry of a constraint table of a pin of the cell, at a related and a constrained slew."""
    cell = liberty.read(path).one("cell", CELL)
    groups = [timing for timing in cell.one("pin", pin).all("timing")
              if timing.attributes.get("related_pin") == related and timing.attributes.get("timing_type") == kind]
    if len(groups) != 1:
        raise BenchError(f"{path}: {pin} of {CELL} has {len(groups)} {kind} groups related to {related}, not one")
    return point(groups[0].one(table), related_slew, slew,
                 f"{path}: {table} of {pin} has no point at {related_slew} and {slew} ns")


def slowest(results, names):
    """(delay, transition) of the case with the longest delay; the first of equals."""
    best = results[names[0]]
    for name in names[1:]:
        if results[name][0] > best[0]:
            best = results[name]
    return best


def agrees(table, simulated):
    return abs(table - simulated) <= max(SHARE * abs(simulated), FLOOR_NS)


# Runs

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("flop_extracted")
    _, _, stage, bias_sizes = committed_sizes.read()
    cell, bias = (cells.build(name, stage, bias_sizes) for name in (CELL, decks.BIAS))
    print(f"drawing and extracting {CELL} and {decks.BIAS}")
    netlist = extract.drawn(cell, folder / "cell")
    bias_netlist = extract.drawn(bias, folder / "bias")
    return decks.segment(decks.setting(SLOW, netlist, bias_netlist), sequential.stacks(cell)), cell


@pytest.fixture(scope="module")
def settled(extracted, tmp_path_factory):
    folder = tmp_path_factory.mktemp("flop_settled")
    setting, cell = extracted
    with ThreadPoolExecutor(max_workers=workers_default()) as pool:
        futures = {case.name: pool.submit(simulate, case, setting, cell, folder / case.name) for case in CASES}
        results = {name: future.result() for name, future in futures.items()}
    for name, (delay, transition) in results.items():
        print(f"{name}: delay {delay:.4f} ns, transition {transition:.4f} ns")
    return results, setting, cell


def removal(clock_slew, reset_slew, setting, cell, folder):
    """The stated removal of RESET_B against CLK, and where Q ends in a run that goes on until it has resolved."""
    gap = constraint_entry(LIBRARY, "RESET_B", "CLK", "removal_rising", "rise_constraint", clock_slew, reset_slew)
    timed = removal_edges(clock_slew, reset_slew, gap)
    _, begin, length = timed[-1]
    name = f"removal_{clock_slew:g}_{reset_slew:g}"
    spice.run(write_deck(f"{name}, RESET_B {gap:.4f} ns after CLK", timed, begin + length + REMOVAL_AFTER_NS,
                         sequential.CONSTRAINT_LOAD_PF, setting, cell), folder, name=name, timeout=900)
    time, q = read_run(Path(folder) / "q.txt")
    return gap, final_level(time, q, setting.levels, name)


@pytest.fixture(scope="module")
def removals(extracted, tmp_path_factory):
    folder = tmp_path_factory.mktemp("flop_removal")
    setting, cell = extracted
    with ThreadPoolExecutor(max_workers=workers_default()) as pool:
        futures = {point: pool.submit(removal, *point, setting, cell, folder / f"{point[0]:g}_{point[1]:g}")
                   for point in REMOVAL_POINTS}
        return {point: future.result() for point, future in futures.items()}


@pytest.mark.parametrize("row, related, table, slew, load, names", ROWS, ids=[row[0] for row in ROWS])
def test_slow_table_matches_a_settled_run(settled, row, related, table, slew, load, names):
    delay, transition = slowest(settled[0], names)
    simulated = delay if table.startswith("cell_") else transition
    found = entry(LIBRARY, related, table, slew, load)
    print(f"{row}: table {found:.4f} ns, settled run {simulated:.4f} ns ({(found / simulated - 1) * 100:+.1f}%)")
    assert agrees(found, simulated)


# The characteriser's own runs of two of the points, within 1% of the runs above
@pytest.mark.parametrize("case, arc, edge, side", [("fall_fast_20f", 0, "fall", 0), ("clear_clk1_fast_20f", 1, "fall", 1)])
def test_characteriser_run_matches_a_settled_run(settled, tmp_path, case, arc, edge, side):
    results, setting, cell = settled
    point = next(item for item in CASES if item.name == case)
    drive = sequential.plan(cell)[2][arc].drives[edge][side]
    runner = sequential.Runner(cell, setting, tmp_path, "characteriser")
    try:
        found = runner.drive(drive, sequential.Point(point.slew, point.load))
    finally:
        runner.stop()
    delay, transition = results[case]
    print(f"{case}: characteriser {found.delay:.4f} and {found.slew:.4f} ns, settled run {delay:.4f} and "
          f"{transition:.4f} ns")
    assert found.delay == pytest.approx(delay, rel=0.01)
    assert found.slew == pytest.approx(transition, rel=0.01)


# The clear must hold through a clock edge at its stated removal, judged once Q has resolved
@pytest.mark.parametrize("clock_slew, reset_slew", REMOVAL_POINTS,
                         ids=[f"clk{clock:g}_reset{reset:g}" for clock, reset in REMOVAL_POINTS])
def test_slow_removal_holds_the_clear(removals, clock_slew, reset_slew):
    gap, share = removals[clock_slew, reset_slew]
    print(f"removal at CLK {clock_slew:g} ns and RESET_B {reset_slew:g} ns: {gap:.4f} ns, Q ends "
          f"{share:.2f} of the swing above its 0")
    assert holds_zero(share)


def holds_zero(share):
    return abs(share) < END_SHARE


# Bench parts

def test_bound_is_five_percent_or_two_ps_either_side():
    assert agrees(1.0499, 1.0) and agrees(0.9501, 1.0)
    assert not agrees(1.0501, 1.0) and not agrees(0.9499, 1.0)
    assert agrees(0.0119, 0.010) and not agrees(0.0121, 0.010)


def test_slowest_takes_the_longer_delay_in_either_order():
    results = {"a": (2.0, 3.0), "b": (2.5, 1.0)}
    assert slowest(results, ("a", "b")) == (2.5, 1.0)
    assert slowest(results, ("b", "a")) == (2.5, 1.0)


def test_path_edges_are_spaced_and_the_measured_edge_comes_last():
    timed = edges(CASES[2])
    assert [pin for pin, _, _ in timed] == ["RESET_B", "CLK", "CLK", "D", "CLK"]
    assert numpy.allclose(numpy.diff([begin for _, begin, _ in timed]), SPACING_NS)
    levels = kit.Levels(1.08)
    clock = corners("CLK", levels, timed)
    assert [round(value, 4) for _, value in clock] == [round(levels.high_zero, 4), round(levels.high_zero, 4),
                                                        round(levels.low_one, 4), round(levels.low_one, 4),
                                                        round(levels.high_zero, 4), round(levels.high_zero, 4),
                                                        round(levels.low_one, 4)]


def made_up_run(case, start, end, moving_before=0.0):
    """A Q that switches with a 1 ns constant after the measured edge begins."""
    _, begin, length = edges(case)[-1]
    time = numpy.arange(0.0, begin + length + AFTER_NS, 0.01)
    q = numpy.where(time < begin, start + moving_before * (time - begin), start)
    switched = time >= begin
    q[switched] = end + (start - end) * numpy.exp(-(time[switched] - begin) / 1.0)
    return time, q


def test_figures_of_a_made_up_edge_against_a_hand_calculation():
    levels = kit.Levels(1.08)
    case = CASES[2]
    time, q = made_up_run(case, levels.vdd, levels.vdd - levels.vdd / 3)
    delay, transition = figures(case, time, q, levels)
    _, _, length = edges(case)[-1]
    # 50% of an exponential at ln 2 constants, 20% to 80% over ln 4
    assert delay == pytest.approx(numpy.log(2) - length / 2, abs=0.01)
    assert transition == pytest.approx(numpy.log(4), abs=0.01)


def test_run_that_moves_before_its_edge_or_starts_at_the_wrong_level_fails():
    levels = kit.Levels(1.08)
    case = CASES[2]
    zero = levels.vdd - levels.vdd / 3
    with pytest.raises(BenchError, match="moves by .* before the measured edge"):
        figures(case, *made_up_run(case, levels.vdd, zero, moving_before=0.001), levels)
    with pytest.raises(BenchError, match="not at its old level"):
        figures(case, *made_up_run(case, zero, levels.vdd), levels)


def test_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        read_run(tmp_path / "missing.txt")
    (tmp_path / "garbled.txt").write_text("0 1.0\n1e-9 oops\n")
    with pytest.raises(BenchError, match="cannot read"):
        read_run(tmp_path / "garbled.txt")
    (tmp_path / "short.txt").write_text("0 1.0\n1e-9 1.0\n")
    with pytest.raises(BenchError, match="2 rows"):
        read_run(tmp_path / "short.txt")


def test_table_without_the_point_fails():
    with pytest.raises(BenchError, match="no point at 0.1 ns"):
        entry(LIBRARY, "CLK", "cell_rise", 0.1, 0.02)
    with pytest.raises(BenchError, match="0 timing groups related to GATE"):
        entry(LIBRARY, "GATE", "cell_rise", 0.05, 0.02)


def test_removal_edges_are_the_gap_apart_at_their_middles():
    for gap in (1.2, -0.5):
        (clock, clock_begin, clock_ramp), (reset, reset_begin, reset_ramp) = removal_edges(0.05, 3.2, gap)
        assert (clock, reset) == ("CLK", "RESET_B")
        assert (reset_begin + reset_ramp / 2) - (clock_begin + clock_ramp / 2) == pytest.approx(gap)
        assert min(clock_begin, reset_begin) >= LEAD_NS - 1e-9
        assert reset_ramp == pytest.approx(3.2 / 0.6) and clock_ramp == pytest.approx(0.05 / 0.6)


def test_q_holds_its_zero_only_within_the_share_either_side():
    assert holds_zero(0.29) and holds_zero(-0.29)
    assert not holds_zero(0.31) and not holds_zero(-0.31)


def test_final_level_against_a_hand_calculation_and_a_q_still_moving_fails():
    levels = kit.Levels(1.08)
    time = numpy.arange(0.0, 10.0, 0.01)
    zero = levels.vdd - levels.swing
    # 0.0792 V above the 0 over a 0.36 V swing is 0.22 of it
    assert final_level(time, numpy.full_like(time, zero + 0.0792), levels, "run") == pytest.approx(0.22)
    assert final_level(time, numpy.full_like(time, levels.vdd), levels, "run") == pytest.approx(1.0)
    rising = zero + 0.001 * time
    with pytest.raises(BenchError, match="has not resolved"):
        final_level(time, rising, levels, "run")
    with pytest.raises(BenchError, match="no samples"):
        final_level(time[:1], rising[:1], levels, "run")


def test_constraint_table_without_the_point_or_group_fails():
    assert constraint_entry(LIBRARY, "RESET_B", "CLK", "removal_rising", "rise_constraint", 0.05, 0.05) > 0
    with pytest.raises(BenchError, match="no point at 0.05 and 0.1 ns"):
        constraint_entry(LIBRARY, "RESET_B", "CLK", "removal_rising", "rise_constraint", 0.05, 0.1)
    with pytest.raises(BenchError, match="0 removal_falling groups"):
        constraint_entry(LIBRARY, "RESET_B", "CLK", "removal_falling", "rise_constraint", 0.05, 0.05)
