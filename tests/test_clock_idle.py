# Clock-to-Q of the latch and the flip-flop after a long idle clock, against the Liberty files

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy
import pytest

from sumvane import cells, extract, kit, spice
from sumvane.characterise import decks, liberty, sequential
from sumvane.characterise.run import workers_default
from sumvane.design import sizes as committed_sizes
from test_flop_settled import BenchError, agrees, corners, point, read_run, switched, write_deck

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")

# Edges that set up the state are the quickest slew, this far apart
LEAD_NS = 1.0
SPACING_NS = 6.0
SLEW_NS = 0.05
LOAD_PF = 0.001

# The clock stays at 0 this long after the last edge of the path
IDLES_NS = (6.0, 2000.0)
AFTER_NS = 20.0

# A step limit of 0.5 ns keeps a 2 us run to seconds; the measured edge is judged
# against the characteriser's 20 ps at the short idle
STEP_NS = 0.5
FINE_STEP_NS = 0.02

# How much the timing may depend on the idle time
IDLE_SHARE = 0.05


@dataclass(frozen=True)
class Case:
    """A cell from its start at the operating point through a path of quick edges, then its clock's edge."""

    cell: str
    clock: str
    start: tuple
    path: tuple
    table: str
    transition: str


CASES = [
    # released from reset, clocked once with D at 0, then D rises
    Case("pfscl_dfrq_1", "CLK", (("RESET_B", 0), ("CLK", 0), ("D", 0)), ("RESET_B", "CLK", "CLK", "D"),
         "cell_rise", "rise_transition"),
    # closed on a 1, then D falls
    Case("pfscl_dlhq_1", "GATE", (("GATE", 1), ("D", 1)), ("GATE", "D"), "cell_fall", "fall_transition"),
]


def ramp(slew):
    return slew / 0.6


def edges(case, idle):
    """(pin, begin of its ramp, ramp) of every edge in ns, the clock's measured edge last."""
    found = [(pin, LEAD_NS + count * SPACING_NS, ramp(SLEW_NS)) for count, pin in enumerate(case.path)]
    found.append((case.clock, found[-1][1] + idle, ramp(SLEW_NS)))
    return found


def deck(case, idle, step, setting, cell):
    timed = edges(case, idle)
    _, begin, length = timed[-1]
    return write_deck(f"{case.clock} after {idle:g} ns at 0", timed, begin + length + AFTER_NS, LOAD_PF, setting,
                      cell, dict(case.start), step)


def figures(time, q, begin, length, levels, what):
    """Delay from the middle of the clock's ramp to Q's middle, and Q's 20% to 80% transition, in ns."""
    before = time <= begin
    if not before.any():
        raise BenchError(f"{what}: the run holds no samples before the clock's edge")
    return switched(time, q, begin, length, levels.swing, what)


def simulate(case, idle, step, setting, cell, folder):
    name = f"{case.cell}_{idle:g}_{step:g}"
    spice.run(deck(case, idle, step, setting, cell), folder, name=name, timeout=900)
    time, q = read_run(Path(folder) / "q.txt")
    _, begin, length = edges(case, idle)[-1]
    return figures(time, q, begin, length, setting.levels, f"{name} at {setting.corner.name}")


def entry(path, case, table):
    """The entry of Q's table related to the clock at the quickest slew and the least load."""
    cell = liberty.read(path).one("cell", case.cell)
    groups = [timing for timing in cell.one("pin", "Q").all("timing")
              if timing.attributes.get("related_pin") == case.clock]
    if len(groups) != 1:
        raise BenchError(f"{path}: Q of {case.cell} has {len(groups)} timing groups related to {case.clock}, not one")
    return point(groups[0].one(table), SLEW_NS, LOAD_PF, f"{path}: {table} has no point at {SLEW_NS} ns and {LOAD_PF} pF")


# Runs

@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("idle_extracted")
    _, _, stage, bias_sizes = committed_sizes.read()
    found = {}
    for name in (*[case.cell for case in CASES], decks.BIAS):
        print(f"drawing and extracting {name}")
        cell = cells.build(name, stage, bias_sizes)
        found[name] = (cell, extract.drawn(cell, folder / name))
    return found


@pytest.fixture(scope="module")
def idle_runs(netlists, tmp_path_factory):
    folder = tmp_path_factory.mktemp("idle_runs")
    jobs = {}
    with ThreadPoolExecutor(max_workers=workers_default()) as pool:
        for corner in CORNERS:
            for case in CASES:
                cell, netlist = netlists[case.cell]
                setting = decks.segment(decks.setting(corner, netlist, netlists[decks.BIAS][1]),
                                        sequential.stacks(cell))
                runs = [(idle, STEP_NS) for idle in IDLES_NS] + [(IDLES_NS[0], FINE_STEP_NS)]
                for idle, step in runs:
                    jobs[corner, case.cell, idle, step] = pool.submit(
                        simulate, case, idle, step, setting, cell, folder / f"{corner}_{case.cell}_{idle:g}_{step:g}")
        results = {key: job.result() for key, job in jobs.items()}
    for (corner, name, idle, step), (delay, transition) in results.items():
        print(f"{name} at {corner}, idle {idle:g} ns, step {step:g} ns: delay {delay:.4f} ns, "
              f"transition {transition:.4f} ns")
    return results


PAIRS = [(corner, case) for corner in CORNERS for case in CASES]
IDS = [f"{case.cell}_{corner}" for corner, case in PAIRS]


# The tables must hold for a clock that has stayed at 0 for 2 us
@pytest.mark.parametrize("corner, case", PAIRS, ids=IDS)
def test_table_holds_after_a_long_idle_clock(idle_runs, corner, case):
    delay, transition = idle_runs[corner, case.cell, IDLES_NS[-1], STEP_NS]
    library = ROOT / "lib" / f"sumvane_pfscl_{corner}.lib"
    table_delay, table_transition = entry(library, case, case.table), entry(library, case, case.transition)
    print(f"{case.cell} at {corner}: delay table {table_delay:.4f} ns, run {delay:.4f} ns "
          f"({(table_delay / delay - 1) * 100:+.1f}%); transition table {table_transition:.4f} ns, run "
          f"{transition:.4f} ns ({(table_transition / transition - 1) * 100:+.1f}%)")
    assert agrees(table_delay, delay)
    assert agrees(table_transition, transition)


# A clock that rises 6 ns after the last edge and one after 2 us give the same timing
@pytest.mark.parametrize("corner, case", PAIRS, ids=IDS)
def test_timing_does_not_depend_on_the_idle_time(idle_runs, corner, case):
    short = idle_runs[corner, case.cell, IDLES_NS[0], STEP_NS]
    long = idle_runs[corner, case.cell, IDLES_NS[-1], STEP_NS]
    for what, soon, idle in zip(("delay", "transition"), short, long):
        print(f"{case.cell} at {corner}, {what}: {soon:.4f} ns after {IDLES_NS[0]:g} ns, {idle:.4f} ns after "
              f"{IDLES_NS[-1]:g} ns ({(soon / idle - 1) * 100:+.1f}%)")
        assert within(soon, idle)


# The coarse step limit against the characteriser's
@pytest.mark.parametrize("corner, case", PAIRS, ids=IDS)
def test_coarse_step_matches_the_fine_step(idle_runs, corner, case):
    coarse = idle_runs[corner, case.cell, IDLES_NS[0], STEP_NS]
    fine = idle_runs[corner, case.cell, IDLES_NS[0], FINE_STEP_NS]
    assert coarse[0] == pytest.approx(fine[0], rel=0.005)
    assert coarse[1] == pytest.approx(fine[1], rel=0.01)


def within(value, reference):
    return abs(value - reference) <= IDLE_SHARE * abs(reference)


# Bench parts

def test_idle_share_either_side():
    assert within(1.0499, 1.0) and within(0.9501, 1.0)
    assert not within(1.0501, 1.0) and not within(0.9499, 1.0)


def test_path_and_the_clock_edge_after_the_idle_time():
    timed = edges(CASES[0], 2000.0)
    assert [pin for pin, _, _ in timed] == ["RESET_B", "CLK", "CLK", "D", "CLK"]
    assert timed[-1][1] - timed[-2][1] == pytest.approx(2000.0)
    levels = kit.Levels(1.08)
    low, high = round(levels.high_zero, 4), round(levels.low_one, 4)
    assert [round(value, 4) for _, value in corners("CLK", levels, timed, 0)] == [low, low, high, high, low, low, high]
    assert [round(value, 4) for _, value in corners("D", levels, edges(CASES[1], 6.0), 1)] == [high, high, low]


def test_figures_of_a_made_up_edge_against_a_hand_calculation():
    levels = kit.Levels(1.2)
    time = numpy.arange(0.0, 40.0, 0.01)
    begin, length, start, end = 10.0, 0.1, levels.vdd, levels.vdd - levels.swing
    q = numpy.where(time < begin, start, end + (start - end) * numpy.exp(-(time - begin) / 1.0))
    delay, transition = figures(time, q, begin, length, levels, "made up")
    # 50% of an exponential at ln 2 constants, 20% to 80% over ln 4
    assert delay == pytest.approx(numpy.log(2) - length / 2, abs=0.01)
    assert transition == pytest.approx(numpy.log(4), abs=0.01)


def test_q_that_does_not_switch_fails():
    levels = kit.Levels(1.2)
    time = numpy.arange(0.0, 40.0, 0.01)
    with pytest.raises(BenchError, match="did not switch"):
        figures(time, numpy.full_like(time, levels.vdd), 10.0, 0.1, levels, "made up")
    with pytest.raises(BenchError, match="no samples before"):
        figures(time + 20.0, numpy.full_like(time, levels.vdd), 10.0, 0.1, levels, "made up")


def test_table_without_the_point_or_group_fails(tmp_path):
    library = ROOT / "lib" / f"sumvane_pfscl_{CORNERS[0]}.lib"
    assert entry(library, CASES[1], "cell_fall") > 0
    with pytest.raises(BenchError, match="0 timing groups related to CLK"):
        entry(library, Case("pfscl_dlhq_1", "CLK", (), (), "cell_fall", "fall_transition"), "cell_fall")
    with pytest.raises(BenchError, match="cannot read"):
        read_run(tmp_path / "missing.txt")
