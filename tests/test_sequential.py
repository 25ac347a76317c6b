# Sequential cells: searches, choices, refusals, Liberty and Verilog, and one setup time against a sweep

import dataclasses
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy
import pytest

from sumvane import kit, spice, verilog
from sumvane.characterise import decks, liberty, library, run, sequential, tables
from sumvane.characterise.measure import Edge

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = "typ_1p20V_25C"
SCHEMATICS = {name: ROOT / "cells" / f"{name}.spice" for name in ("pfscl_dlhq_1", "pfscl_dfrq_1", "pfscl_bias")}


def tail(stage, drain="S"):
    return SimpleNamespace(role="tail", stage=stage, drain=drain)


def loads(stage, *drains):
    return [SimpleNamespace(role=role, stage=stage, drain=drain)
            for role, drain in zip(("input_load", "output_load"), drains)]


def clock_pair(stage, suffix):
    return [SimpleNamespace(role=role, stage=stage, drain=f"{side}_{suffix}")
            for role, side in (("open", "ST"), ("close", "SS"))]


def latch():
    return SimpleNamespace(name="pfscl_dlhq_1", inputs=("D", "GATE"), outputs=("Q",), function={"Q": "IQ"},
                           ports=("D", "GATE", "Q", "VBN", "VDD", "VSS"),
                           devices=[tail("gate", "S_1"), tail("latch", "S_2"), *loads("gate", "GN", "GP"),
                                    *loads("latch", "YN_2", "Q"), *clock_pair("latch", 2)],
                           storage={"kind": "latch", "enable": "GATE", "data_in": "D"})


def flop():
    return SimpleNamespace(name="pfscl_dfrq_1", inputs=("CLK", "D", "RESET_B"), outputs=("Q",),
                           function={"Q": "IQ"}, ports=("CLK", "D", "RESET_B", "Q", "VBN", "VDD", "VSS"),
                           devices=[*[tail(name, f"S_{index}") for index, name in
                                      enumerate(("clock", "reset", "master", "slave"), 1)],
                                    *loads("clock", "CN", "CP"), *loads("reset", "R", "RB_2"),
                                    *loads("master", "MN", "M_3"), *loads("slave", "Q", "QN_4"),
                                    *clock_pair("master", 3), *clock_pair("slave", 4)],
                           storage={"kind": "ff", "clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"})


# Bisection and its bracket

@pytest.mark.parametrize("answer, refused", [
    (1.0 + 1e-3, "fails even at 1 ns, the top of its bracket"),
    (-1e-3, "passes already at 0 ns, the bottom of its bracket"),
    (1.0 - 1e-3, None),
    (1e-3, None),
])
def test_answer_just_outside_the_bracket_is_refused(answer, refused):
    calls = []

    def passing(gap):
        calls.append(gap)
        return gap >= answer

    print(f"answer {answer:g} ns in the bracket 0 to 1 ns")
    if refused:
        with pytest.raises(sequential.BracketError, match=refused):
            sequential.bisect(passing, 0.0, 1.0, what="the gap")
        return
    found = sequential.bisect(passing, 0.0, 1.0)
    print(f"found {found:.6f} ns after {len(calls)} runs")
    assert answer <= found <= answer + 1.0 / 2 ** sequential.BISECTION_STEPS
    assert len(calls) == 2 + sequential.BISECTION_STEPS


def test_empty_bracket_is_refused():
    with pytest.raises(sequential.BracketError, match="is empty"):
        sequential.bisect(lambda gap: True, 0.5, 0.5)


@pytest.mark.parametrize("values", [
    {("rise", "CLK rise"): 0.31, ("fall", "CLK rise"): 0.27, ("rise", "CLK fall"): 0.12, ("fall", "CLK fall"): 0.45},
    {("fall", "CLK fall"): 0.45, ("rise", "CLK fall"): 0.12, ("fall", "CLK rise"): 0.27, ("rise", "CLK rise"): 0.31},
    {("rise", "CLK rise"): -0.2, ("fall", "CLK rise"): -0.05},
    {("fall", "CLK rise"): -0.05, ("rise", "CLK rise"): -0.2},
])
def test_worst_of_clock_edges_and_data_senses_in_either_order(values):
    label, value = sequential.worst(values)
    print(f"{values} -> {label} {value}")
    assert value == max(values.values())
    assert values[label] == value


def test_worst_of_nothing_is_refused():
    with pytest.raises(sequential.SequentialError, match="no value"):
        sequential.worst({})


# Judging a race

def test_push_out_and_glitch_limits_are_each_just_passed():
    switching = sequential.Race("setup", (), (), "D", "GATE", 1, True)
    standing = sequential.Race("hold", (), (), "GATE", "D", 0, False)
    reference = sequential.Outcome(True, 0.400, 0.02)
    limit = 0.400 * (1 + sequential.PUSH_OUT_SHARE)
    assert sequential.passes(sequential.Outcome(True, limit * 0.999, 0.9), reference, switching)
    assert not sequential.passes(sequential.Outcome(True, limit * 1.001, 0.0), reference, switching)
    assert not sequential.passes(sequential.Outcome(False, 0.4, 0.0), reference, switching)
    assert not sequential.passes(sequential.Outcome(True, 0.4, 0.0, resolved=False), reference, switching)
    glitch = 0.02 + sequential.GLITCH_SHARE
    assert sequential.passes(sequential.Outcome(True, float("inf"), glitch - 1e-4), reference, standing)
    assert not sequential.passes(sequential.Outcome(True, float("inf"), glitch + 1e-4), reference, standing)


def test_pulse_narrower_than_its_ramp_keeps_its_width_at_the_middle():
    corners = sequential.shares(0, [(1.0, 0.2), (1.05, 0.2)])
    print(corners)
    times = [time for time, _ in corners]
    assert times == sorted(times)
    peak = max(share for _, share in corners)
    assert peak == pytest.approx(0.5 + 0.025 / 0.2)
    crossings = [time for (time, share), (later, after) in zip(corners, corners[1:])
                 for time in [time + (0.5 - share) * (later - time) / (after - share)]
                 if (share - 0.5) * (after - 0.5) < 0]
    assert crossings == pytest.approx([1.0, 1.05])


# Settled start

def moving_waves(cell, moves, ready_ns=10.0, swing=0.4):
    """Made-up runs in which each held net and common source ramps by its share of the swing over the ns before ready_ns."""
    time = numpy.linspace(0.0, ready_ns + 1.0, 1101)
    waves = {"time": time * 1e-9}
    for net in sequential.rest_nets(cell):
        share = moves.get(net, 0.0)
        ramped = numpy.clip(time - (ready_ns - sequential.STILL_NS), 0.0, sequential.STILL_NS)
        waves[sequential.probe(cell, net).lower()] = 1.0 + share * swing * ramped / sequential.STILL_NS
    return waves


def test_held_nets_are_the_stage_outputs_and_tails():
    assert sequential.held_nets(flop()) == ["CN", "CP", "MN", "M_3", "Q", "QN_4", "R", "RB_2", "S_1", "S_2",
                                            "S_3", "S_4"]
    assert sequential.probe(flop(), "Q") == "v(Q)" and sequential.probe(flop(), "MN") == "v(xdut.MN)"
    inner = [name for name in sequential.vectors(flop(), sequential.held_nets(flop())) if "xdut." in name]
    assert len(inner) == 11 and "v(xdut.Q)" not in inner
    bare = SimpleNamespace(name="bare", inputs=("A",), outputs=("X",), devices=[])
    with pytest.raises(sequential.SequentialError, match="bare has no device with the role of a load or a tail"):
        sequential.held_nets(bare)


@pytest.mark.parametrize("share, refused", [(sequential.STILL_SHARE * 0.98, False),
                                            (sequential.STILL_SHARE * 1.02, True)])
def test_start_just_inside_and_just_past_the_still_limit(share, refused):
    waves = moving_waves(flop(), {"R": share})
    print(f"R moves by {share:.1%} of the swing in the last ns")
    if refused:
        with pytest.raises(sequential.SequentialError, match=r"R still moves by .* mV in the 1 ns before 10 ns"):
            sequential.still(waves, flop(), sequential.held_nets(flop()), 10.0, 0.4)
    else:
        moved = sequential.still(waves, flop(), sequential.held_nets(flop()), 10.0, 0.4)
        assert moved["R"] == pytest.approx(share * 0.4, rel=1e-3)


@pytest.mark.parametrize("moves, named", [({"Q": 0.06, "MN": 0.09}, "MN"), ({"Q": 0.09, "MN": 0.06}, "Q")])
def test_still_names_the_net_that_moves_most_in_either_order(moves, named):
    waves = moving_waves(flop(), moves)
    with pytest.raises(sequential.SequentialError, match=rf": {named} still moves by 36.0 mV"):
        sequential.still(waves, flop(), sequential.held_nets(flop()), 10.0, 0.4)


def test_still_on_a_run_without_a_net_or_without_samples_fails():
    waves = moving_waves(flop(), {})
    del waves["v(xdut.qn_4)"]
    with pytest.raises(sequential.SequentialError, match="no vector v\\(xdut.qn_4\\)"):
        sequential.still(waves, flop(), sequential.held_nets(flop()), 10.0, 0.4)
    with pytest.raises(sequential.SequentialError, match="no sample between 29 and 30 ns"):
        sequential.still(moving_waves(flop(), {}), flop(), sequential.held_nets(flop()), 30.0, 0.4)


def bare_runner():
    runner = object.__new__(sequential.Runner)
    runner.cell, runner.levels = flop(), kit.Levels(1.08)
    runner.setting = SimpleNamespace(vdd=1.08)
    runner.nets = sequential.held_nets(flop())
    runner.resting = sequential.rest_nets(flop())
    runner.outputs = sequential.stage_outputs(flop())
    runner.vectors = sequential.vectors(flop(), runner.resting)
    runner.rests = {}
    return runner


def test_runner_refuses_a_run_that_has_not_settled():
    runner = bare_runner()
    drive = sequential.Drive("clock", (("RESET_B", 0), ("CLK", 0), ("D", 1)), ("RESET_B",), "CLK", 1)
    pins = {net: 1.0 for net in runner.outputs}
    trial, _ = sequential.drive_trial(drive, sequential.Point(0.05, 0.001), pins=pins)
    runner.session = SimpleNamespace(transient=lambda *arguments: moving_waves(flop(), {"S_2": 0.08}, trial.ready, 0.36))
    with pytest.raises(sequential.SequentialError, match="S_2 still moves"):
        runner.run(trial, 0.02)
    runner.session = SimpleNamespace(transient=lambda *arguments: moving_waves(flop(), {"S_2": 0.02}, trial.ready, 0.36))
    assert set(runner.run(trial, 0.02)) >= {"time", "v(q)", "v(xdut.s_2)"}


# A run from rest judges the common sources of the clock pairs; the run of a path leaves them out
def test_common_source_that_moves_is_refused_only_in_a_run_from_rest():
    runner = bare_runner()
    drive = sequential.Drive("clock", (("RESET_B", 0), ("CLK", 0), ("D", 1)), ("RESET_B",), "CLK", 1)
    trial, _ = sequential.drive_trial(drive, sequential.Point(0.05, 0.001), pins={net: 1.0 for net in runner.outputs})
    runner.session = SimpleNamespace(transient=lambda *arguments: moving_waves(flop(), {"ST_4": 0.08}, trial.ready, 0.36))
    with pytest.raises(sequential.SequentialError, match="ST_4 still moves"):
        runner.run(trial, 0.02)
    path = sequential.path_trial(drive.start, drive.path)
    runner.session = SimpleNamespace(transient=lambda *arguments: moving_waves(flop(), {"ST_4": 0.08}, path.ready, 0.36))
    runner.run(path, 0.02)


def test_rest_nets_add_the_common_sources_of_the_clock_pairs():
    assert sequential.rest_nets(flop()) == sorted(sequential.held_nets(flop()) + ["SS_3", "SS_4", "ST_3", "ST_4"])
    bare = SimpleNamespace(name="bare", inputs=("A",), outputs=("X",), devices=flop().devices[:2])
    with pytest.raises(sequential.SequentialError, match="bare has no clock pair"):
        sequential.rest_nets(bare)


def test_rest_pins_every_stage_output_and_releases_it_before_the_measured_edges():
    runner = bare_runner()
    drive = sequential.Drive("clock", (("RESET_B", 0), ("CLK", 0), ("D", 1)), ("RESET_B",), "CLK", 1)
    pins = {net: 0.7 + 0.01 * index for index, net in enumerate(runner.outputs)}
    trial, _ = sequential.drive_trial(drive, sequential.Point(0.05, 0.001), pins=pins)
    found = trial.rest_sources(runner.outputs)
    weight = found[sequential.REST_WEIGHT]
    assert numpy.interp(sequential.PIN_NS, *zip(*weight)) == 1.0
    assert numpy.interp(sequential.PIN_NS + sequential.RELEASE_NS, *zip(*weight)) == 0.0
    assert sequential.PIN_NS + sequential.RELEASE_NS + sequential.STILL_NS < trial.ready
    assert [found[sequential.rest_source(index)][0][1] for index in range(len(runner.outputs))] == \
        [pins[net] for net in runner.outputs]
    # without pins every weight is 0, and a pin without its voltage is refused
    plain = sequential.path_trial(drive.start, drive.path).rest_sources(runner.outputs)
    assert all(value == 0.0 for corners in plain.values() for _, value in corners)
    del pins["QN_4"]
    with pytest.raises(sequential.SequentialError, match="no voltage to pin QN_4"):
        sequential.drive_trial(drive, sequential.Point(0.05, 0.001), pins=pins)[0].rest_sources(runner.outputs)


def test_rest_runs_each_path_once_and_keeps_where_it_left_the_stage_outputs():
    runner = bare_runner()
    stops = []

    def run(trial, step):
        stops.append(trial.stop)
        return end_waves(flop(), {"Q": 0.0}, end_ns=trial.stop)

    runner.run = run
    start, path = (("RESET_B", 0), ("CLK", 0), ("D", 1)), ("RESET_B",)
    found = runner.rest(start, path)
    assert runner.rest(start, path) is found and len(stops) == 1
    assert stops[0] == pytest.approx(sequential.LEAD_NS + sequential.PREAMBLE_NS)
    assert found["Q"] == pytest.approx(LEVELS.vdd - LEVELS.swing) and found["MN"] == pytest.approx(LEVELS.vdd)


def test_path_edges_have_their_spacing_and_measured_edges_start_from_where_the_path_left_the_inputs():
    constraints, pulses, arcs, _ = sequential.plan(flop())
    race = constraints[0].races["fall"]
    drive = arcs[0].drives["fall"][0]
    assert race.path == ("RESET_B", "CLK", "CLK") and drive.path == ("RESET_B", "CLK", "CLK", "D")
    for start, path, trial in [(race.start, race.path, sequential.race_trial(race, -1.0, (0.05, 3.2), -4.0)[0]),
                               (drive.start, drive.path, sequential.drive_trial(drive, sequential.Point(3.2, 0.02))[0])]:
        alone = sequential.path_trial(start, path)
        times = sorted(middle for pin in alone.edges for middle, _ in alone.edges[pin])
        assert times == pytest.approx([sequential.LEAD_NS + count * sequential.PREAMBLE_NS for count in range(len(path))])
        assert alone.stop == alone.ready == pytest.approx(times[-1] + sequential.PREAMBLE_NS)
        assert trial.start == sequential.after(start, path) and trial.ready == sequential.REST_NS
        measured = [(middle, slew) for pin in trial.edges for middle, slew in trial.edges[pin]]
        assert min(middle - sequential.ramp(slew) / 2 for middle, slew in measured) >= trial.ready - 1e-9
    # RESET_B rises once, CLK twice and D once
    assert sequential.after(drive.start, drive.path) == {"RESET_B": 1, "CLK": 0, "D": 0}


# Resolved end of a race

LEVELS = kit.Levels(1.08)


def end_waves(cell, shares=None, moves=None, end_ns=20.0):
    """Made-up runs that end at end_ns: each stage output stands at its share of the swing above the 0 (a 1 unless
    given), each tail at 0.4 V, and each net in moves ramps by its share of the swing over the last STILL_NS."""
    shares, moves = shares or {}, moves or {}
    time = numpy.linspace(0.0, end_ns, 2001)
    ramped = numpy.clip(time - (end_ns - sequential.STILL_NS), 0.0, sequential.STILL_NS) / sequential.STILL_NS
    outputs = sequential.stage_outputs(cell)
    waves = {"time": time * 1e-9}
    for net in sequential.held_nets(cell):
        level = LEVELS.vdd - LEVELS.swing * (1 - shares.get(net, 1.0)) if net in outputs else 0.4
        waves[sequential.probe(cell, net).lower()] = level - moves.get(net, 0.0) * LEVELS.swing * ramped
    return waves


def test_stage_outputs_are_the_nets_of_the_loads():
    assert sequential.stage_outputs(flop()) == ["CN", "CP", "MN", "M_3", "Q", "QN_4", "R", "RB_2"]
    bare = SimpleNamespace(name="bare", inputs=("A",), outputs=("X",), devices=[tail("one", "S_1")])
    with pytest.raises(sequential.SequentialError, match="bare has no device with the role of a load"):
        sequential.stage_outputs(bare)


def test_undecided_share_against_a_hand_calculation():
    # 0.2 of the swing below a 1, and 0.1 of it above a 0 (0.9 of the swing below the 1)
    waves = end_waves(flop(), {"MN": 0.8, "Q": 0.1})
    found = sequential.undecided(waves, flop(), ["MN", "Q", "CN"], LEVELS)
    assert found["MN"] == pytest.approx(0.2) and found["Q"] == pytest.approx(0.1) and found["CN"] == pytest.approx(0.0)


@pytest.mark.parametrize("share, settled", [(1 - sequential.END_SHARE * 0.98, True),
                                            (1 - sequential.END_SHARE * 1.02, False),
                                            (sequential.END_SHARE * 0.98, True),
                                            (sequential.END_SHARE * 1.02, False)])
def test_stage_output_just_inside_and_just_past_a_level(share, settled):
    print(f"MN ends {share:.3f} of the swing above the 0")
    assert sequential.resolved(end_waves(flop(), {"MN": share}), flop(), LEVELS) is settled


@pytest.mark.parametrize("net", ["M_3", "S_4"])
@pytest.mark.parametrize("share, settled", [(sequential.STILL_SHARE * 0.98, True),
                                            (sequential.STILL_SHARE * 1.02, False)])
def test_net_that_moves_just_inside_and_just_past_the_still_limit_at_the_end(net, share, settled):
    assert sequential.resolved(end_waves(flop(), moves={net: share}), flop(), LEVELS) is settled


@pytest.mark.parametrize("shares", [{"MN": 0.5, "Q": 0.9}, {"MN": 0.9, "Q": 0.5}])
def test_one_undecided_output_among_decided_ones_in_either_order(shares):
    assert not sequential.resolved(end_waves(flop(), shares), flop(), LEVELS)


def test_resolution_of_a_run_without_a_stage_output_fails():
    waves = end_waves(flop())
    del waves["v(xdut.m_3)"]
    with pytest.raises(sequential.SequentialError, match="no vector v\\(xdut.m_3\\)"):
        sequential.resolved(waves, flop(), LEVELS)
    waves = end_waves(flop())
    waves["v(xdut.mn)"] = waves["v(xdut.mn)"][:0]
    with pytest.raises(sequential.SequentialError, match="no vector v\\(xdut.mn\\)"):
        sequential.undecided(waves, flop(), ["MN"], LEVELS)


def test_race_run_ends_its_time_after_the_later_edge():
    race = sequential.Race("removal", (("RESET_B", 0), ("CLK", 0), ("D", 1)), (), "CLK", "RESET_B", 0, False)
    trial, (first, second) = sequential.race_trial(race, 0.5, (3.2, 0.05), -3.0, post=6.0)
    # CLK's ramp of 3.2 / 0.6 ns ends after RESET_B's, which begins 0.5 ns after CLK's middle
    assert second - first == pytest.approx(0.5)
    assert trial.stop == pytest.approx(first + 3.2 / 0.6 / 2 + 6.0)
    trial, (first, second) = sequential.race_trial(race, 3.0, (3.2, 0.05), -3.0, post=6.0)
    assert trial.stop == pytest.approx(second + 0.05 / 0.6 / 2 + 6.0)


def race_runner(monkeypatch, unresolved_runs, shares=None):
    """A runner whose first unresolved_runs runs end with MN between the levels and Q at its 0, then at the shares given."""
    runner = object.__new__(sequential.Runner)
    runner.cell, runner.levels = flop(), LEVELS
    stops = []
    monkeypatch.setattr(runner, "rest", lambda start, path: {})

    def run(trial, step):
        stops.append(trial.stop)
        if len(stops) <= unresolved_runs:
            return end_waves(flop(), {"MN": 0.5, "Q": 0.0}, end_ns=trial.stop)
        return end_waves(flop(), shares, end_ns=trial.stop)

    monkeypatch.setattr(runner, "run", run)
    return runner, stops


def test_race_runs_longer_until_the_cell_has_resolved(monkeypatch):
    race = sequential.Race("removal", (("RESET_B", 0), ("CLK", 0), ("D", 1)), (), "CLK", "RESET_B", 0, False)
    runner, stops = race_runner(monkeypatch, 2, {"Q": 0.0})
    found = runner.race(race, 1.0, (0.05, 0.05), -2.6)
    assert found.resolved and found.ends
    # three runs, the time after the later edge doubled each time
    later = stops[0] - sequential.POST_NS
    assert [stop - later for stop in stops] == pytest.approx([sequential.POST_NS * stretch
                                                            for stretch in sequential.POST_STRETCHES])


def test_race_that_never_resolves_fails_and_ends_after_the_last_stretch(monkeypatch):
    race = sequential.Race("removal", (("RESET_B", 0), ("CLK", 0), ("D", 1)), (), "CLK", "RESET_B", 0, False)
    runner, stops = race_runner(monkeypatch, 99)
    found = runner.race(race, 1.0, (0.05, 0.05), -2.6)
    assert len(stops) == len(sequential.POST_STRETCHES) and not found.resolved
    # Q stands at its 0 to the end, yet an unresolved run fails
    assert found.ends
    assert not sequential.passes(found, sequential.Outcome(True, float("inf"), 0.0), race)


def test_search_whose_far_gap_never_resolves_is_refused(monkeypatch):
    race = sequential.Race("removal", (("RESET_B", 0), ("CLK", 0), ("D", 1)), (), "CLK", "RESET_B", 0, False)
    runner, stops = race_runner(monkeypatch, 99)
    runner.setting = SimpleNamespace(corner=SimpleNamespace(name="typ_1p20V_25C"))
    with pytest.raises(sequential.SequentialError, match="has not resolved 24 ns after the far gap"):
        runner.search(race, "gap", (0.05, 0.05))
    assert len(stops) == len(sequential.POST_STRETCHES)


# Fixture and plans

def test_fixture_stacks_take_the_tails_the_cell_leaves():
    assert sequential.tails(latch()) == 2 and sequential.stacks(latch()) == 30
    assert sequential.tails(flop()) == 4 and sequential.stacks(flop()) == 28
    setting = decks.setting(TYPICAL, SCHEMATICS["pfscl_dfrq_1"], SCHEMATICS["pfscl_bias"])
    text = decks.segment(setting, sequential.stacks(flop())).fixture
    print(text)
    assert "sumvane_stacks count=28" in text and "count=31" not in text
    with pytest.raises(decks.DeckError, match="holds 0 sumvane_stacks lines"):
        decks.segment(dataclasses.replace(setting, fixture="XFBIAS VBN VDDF 0 pfscl_bias"), 28)


def test_cell_without_tails_is_refused():
    cell = latch()
    cell.devices = []
    with pytest.raises(sequential.SequentialError, match="no device with the role of a tail"):
        sequential.stacks(cell)


def test_every_arc_and_check_of_the_flip_flop_is_planned():
    constraints, pulses, arcs, pins = sequential.plan(flop())
    kinds = {(item.pin, item.related, item.kind, tuple(item.races)) for item in constraints}
    print(kinds)
    assert kinds == {("D", "CLK", "setup_rising", ("rise", "fall")), ("D", "CLK", "hold_rising", ("rise", "fall")),
                     ("RESET_B", "CLK", "recovery_rising", ("rise",)),
                     ("RESET_B", "CLK", "removal_rising", ("rise",))}
    assert {(pulse.pin, pulse.edge) for pulse in pulses} == {("CLK", "rise"), ("CLK", "fall"), ("RESET_B", "fall")}
    assert {(arc.pin, arc.kind, tuple(arc.drives)) for arc in arcs} == {
        ("CLK", "rising_edge", ("rise", "fall")), ("RESET_B", "clear", ("fall",))}
    assert [pin for pin, _ in pins] == ["CLK", "D", "RESET_B"]


def test_storage_of_an_unknown_kind_is_refused():
    cell = latch()
    cell.storage = {"kind": "statetable"}
    with pytest.raises(sequential.SequentialError, match="no storage of a known kind"):
        sequential.plan(cell)


# Refusals before any run

def test_missing_netlist_of_a_sequential_cell_stops_before_any_run(tmp_path):
    netlists = {"pfscl_dfrq_1": tmp_path / "extracted" / "pfscl_dfrq_1.spice", "pfscl_bias": SCHEMATICS["pfscl_bias"]}
    with pytest.raises(run.CharacteriseError, match="extracted netlist of pfscl_dfrq_1, .* is missing; draw"):
        run.characterise([flop()], [TYPICAL], netlists, folder=tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("change", ["ports", "unended", "name"])
def test_garbled_netlist_of_a_sequential_cell_is_refused(tmp_path, change):
    good = SCHEMATICS["pfscl_dfrq_1"].read_text()
    text = {"ports": good.replace(".subckt pfscl_dfrq_1 CLK D RESET_B", ".subckt pfscl_dfrq_1 D CLK RESET_B"),
            "unended": good.replace(".ends pfscl_dfrq_1", ""),
            "name": good.replace("pfscl_dfrq_1", "pfscl_dfxtp_1")}[change]
    path = tmp_path / "pfscl_dfrq_1.spice"
    path.write_text(text)
    with pytest.raises(run.CharacteriseError, match="pfscl_dfrq_1") as error:
        run.characterise([flop()], [TYPICAL], {"pfscl_dfrq_1": path, "pfscl_bias": SCHEMATICS["pfscl_bias"]},
                         folder=tmp_path / "runs")
    print(error.value)
    assert not (tmp_path / "runs").exists()


# Liberty and Verilog

def made_up_figures(cell):
    """Figures on the whole grid, every table rising along both axes."""
    figures = sequential.SequentialFigures(cell, TYPICAL, points=tuple(tables.grid()))
    for offset, family in enumerate(sequential.families(cell, TYPICAL)):
        if family.kind == "arc":
            arc, (drives,), edge = family.item
            value = [[Edge(0.5 + 0.01 * offset + point.slew * 0.1 + point.load * 10, 0.3 + point.load * 20, -0.001)
                      for _ in drives] for point in family.points]
        elif family.kind == "constraint":
            value = [[0.1 + 0.01 * offset + 0.1 * row + 0.01 * column for column in range(3)] for row in range(3)]
        elif family.kind == "pulse":
            value = [(family.item.races[0].name, 0.3 + 0.01 * offset + 0.1 * index) for index in range(3)]
        else:
            value = {pin: (0.002, 0.0021) for pin in cell.inputs}
        sequential.gather(figures, sequential.Found(family, value, 1))
    figures.leakage = {"!D": 24000.0, "D": 24100.0}
    figures.vbn_capacitance = 0.087
    return figures


@pytest.fixture(scope="module")
def written():
    cells = [latch(), flop()]
    figures = {cell.name: made_up_figures(cell) for cell in cells}
    found = library.cells([cell.name for cell in cells], figures, 1.0, {cell.name: 60.0 for cell in cells})
    text = liberty.text(kit.corner(TYPICAL), found, sequential.CONSTRAINT_SLEWS_NS)
    return cells, figures, text, liberty.parse(text)


def test_latch_and_ff_groups_read_back(written):
    _, _, _, parsed = written
    latch_group = parsed.one("cell", "pfscl_dlhq_1").one("latch")
    ff_group = parsed.one("cell", "pfscl_dfrq_1").one("ff")
    print(latch_group, ff_group)
    assert latch_group.arguments == ["IQ", "IQN"]
    assert latch_group.attributes == {"enable": "GATE", "data_in": "D"}
    assert ff_group.attributes == {"next_state": "D", "clocked_on": "CLK", "clear": "!RESET_B"}
    for cell, clock in (("pfscl_dlhq_1", "GATE"), ("pfscl_dfrq_1", "CLK")):
        assert parsed.one("cell", cell).one("pin", "Q").attributes["function"] == "IQ"
        assert parsed.one("cell", cell).one("pin", clock).attributes["clock"] == "true"


def test_constraint_tables_read_back_with_their_axes(written):
    _, figures, _, parsed = written
    template = parsed.one("lu_table_template", liberty.CONSTRAINT_TEMPLATE)
    assert template.attributes["variable_1"] == "related_pin_transition"
    assert template.attributes["variable_2"] == "constrained_pin_transition"
    checks = {(pin, related, kind): tables for pin, related, kind, tables in liberty.cell_checks(parsed, "pfscl_dfrq_1")}
    print(sorted(checks))
    assert set(checks) == {("D", "CLK", "setup_rising"), ("D", "CLK", "hold_rising"),
                           ("RESET_B", "CLK", "recovery_rising"), ("RESET_B", "CLK", "removal_rising"),
                           ("CLK", "CLK", "min_pulse_width"), ("RESET_B", "RESET_B", "min_pulse_width")}
    stated = figures["pfscl_dfrq_1"].constraints["D", "CLK", "setup_rising", "fall"]
    assert numpy.allclose(checks["D", "CLK", "setup_rising"]["fall_constraint"], stated, rtol=1e-5)
    assert set(checks["RESET_B", "CLK", "recovery_rising"]) == {"rise_constraint"}
    widths = checks["CLK", "CLK", "min_pulse_width"]
    assert set(widths) == {"rise_constraint", "fall_constraint"} and len(widths["rise_constraint"][0]) == 3
    clear = [item for item in liberty.cell_timing(parsed, "pfscl_dfrq_1") if item[1] == "RESET_B"]
    assert len(clear) == 1 and set(clear[0][3]) == {"cell_fall", "fall_transition"}


def test_combinational_library_keeps_its_form(written):
    text = liberty.text(kit.corner(TYPICAL), [], sequential.CONSTRAINT_SLEWS_NS)
    assert liberty.CONSTRAINT_TEMPLATE not in text and liberty.CONSTRAINT_TEMPLATE in written[2]


def test_specify_values_lie_within_their_tables(written):
    cells, _, _, parsed = written
    for cell in cells:
        paths, limits = verilog.edge_paths(cell, parsed), verilog.limits(cell, parsed)
        groups = {(pin, related, kind): tables for pin, related, kind, tables in liberty.cell_checks(parsed, cell.name)}
        delays = {related: tables for _, related, _, tables in liberty.cell_timing(parsed, cell.name)}
        for path in paths:
            entries = [value for kind in ("cell_rise", "cell_fall") for row in delays[path.input].get(kind, [])
                       for value in row]
            print(cell.name, path, min(entries), max(entries))
            assert min(entries) <= path.rise <= max(entries) and min(entries) <= path.fall <= max(entries)
        for limit in limits:
            print(cell.name, limit)
            pins = [event.split()[-1] for event in (limit.reference, limit.data) if event]
            kinds = {"setuphold": ("setup", "hold"), "recrem": ("recovery", "removal"), "width": ("min_pulse",)}
            for value, prefix in zip(limit.values, kinds[limit.task]):
                entries = [item for (pin, related, kind), tables in groups.items() if kind.startswith(prefix)
                           and pin in pins for rows in tables.values() for row in rows for item in row]
                assert entries and min(entries) <= value <= max(entries)
        module = verilog.module(cell, (paths, limits))
        assert module.count("$setuphold") == 2
    module = verilog.module(flop(), (verilog.edge_paths(flop(), parsed), verilog.limits(flop(), parsed)))
    assert "$recrem(posedge RESET_B, posedge CLK," in module and "$width(negedge RESET_B," in module
    assert "always @(posedge CLK or negedge RESET_B)" in module


def test_sequential_models_read_in_iverilog_and_yosys(written, tmp_path):
    cells, _, _, parsed = written
    for cell in cells:
        path = verilog.write(cell, tmp_path, (verilog.edge_paths(cell, parsed), verilog.limits(cell, parsed)))
        print(path.read_text())
        for tool, command in (("iverilog", ["iverilog", "-o", str(tmp_path / f"{cell.name}.vvp"), str(path)]),
                              ("yosys", ["yosys", "-q", "-p", f"read_verilog {path}"])):
            if shutil.which(tool) is None:
                pytest.fail(f"{tool} is not on PATH")
            result = subprocess.run(command, capture_output=True, text=True)
            print(f"{tool}: exit {result.returncode} {result.stderr.strip()}")
            assert result.returncode == 0


# One setup time against a sweep of the data edge in a deck of its own

SWEEP_DECK = """* pfscl_dlhq_1: setup sweep of D rising against GATE falling
{models}
.param vdd={vdd:g}
.options klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15
.include "{cell}"
.include "{bias}"
.include "{stacks}"
XFBIAS VBN VDDF 0 pfscl_bias
XFSTACKS VBN VDDF 0 sumvane_stacks count=30
VFDD VDDF 0 {{vdd}}
VDD VDD 0 {{vdd}}
XDUT D GATE Q VBN VDD 0 pfscl_dlhq_1
VD D 0 PWL(0 {low:.6g} 1e-6 {low:.6g})
VGATE GATE 0 PWL(0 {high:.6g} 1e-6 {high:.6g})
CQ Q 0 1f
.control
{runs}
.endc
.end
"""

SWEEP_RUN = """alter @VD[pwl] = [ 0 {low:.6g} {d0:.6e} {low:.6g} {d1:.6e} {high:.6g} 1e-6 {high:.6g} ]
alter @VGATE[pwl] = [ 0 {high:.6g} {g0:.6e} {high:.6g} {g1:.6e} {low:.6g} 1e-6 {low:.6g} ]
tran 20p {stop:.6e} 0 20p
wrdata sweep{index}.txt v(q)
destroy all"""


def test_setup_time_against_a_sweep_of_the_data_edge(tmp_path):
    cell = latch()
    setting = decks.segment(decks.setting(TYPICAL, SCHEMATICS["pfscl_dlhq_1"], SCHEMATICS["pfscl_bias"]),
                            sequential.stacks(cell))
    constraints, _, _, _ = sequential.plan(cell)
    race = constraints[0].races["rise"]
    slews = (tables.SLEWS_NS[0], tables.SLEWS_NS[0])
    runner = sequential.Runner(cell, setting, tmp_path / "search", "search")
    try:
        found = runner.search(race, "gap", slews)
    finally:
        runner.stop()
    print(f"setup of D rising against GATE falling: {found * 1e3:.1f} ps by bisection in {runner.session.runs} runs")
    # the path, the reference, both ends of the bracket and every step in the one ngspice process
    assert runner.session.runs == 4 + sequential.BISECTION_STEPS

    # the sweep: a far gap for the reference delay, then two gaps either side of the answer
    levels = kit.Levels(setting.vdd)
    ramp = slews[0] / 0.6
    data_at, stop = 1.0, 6.0
    gaps = [2.0, found - 0.040, found - 0.015, found + 0.015, found + 0.040]
    runs = []
    for index, gap in enumerate(gaps):
        gate_at = data_at + gap
        runs.append(SWEEP_RUN.format(index=index, low=levels.high_zero, high=levels.low_one,
                                     d0=(data_at - ramp / 2) * 1e-9, d1=(data_at + ramp / 2) * 1e-9,
                                     g0=(gate_at - ramp / 2) * 1e-9, g1=(gate_at + ramp / 2) * 1e-9,
                                     stop=(data_at + max(gap, 0) + stop) * 1e-9))
    deck = SWEEP_DECK.format(models=spice.header(setting.corner, resistors=True).rstrip(), vdd=setting.vdd,
                             cell=SCHEMATICS["pfscl_dlhq_1"], bias=SCHEMATICS["pfscl_bias"],
                             stacks=ROOT / "benches" / "bias_loads.spice", low=levels.high_zero,
                             high=levels.low_one, runs="\n".join(runs))
    spice.run(deck, tmp_path / "sweep", name="sweep")
    middle = (levels.high_zero + levels.low_one) / 2
    delays, ends = [], []
    for index in range(len(gaps)):
        time, q = numpy.loadtxt(tmp_path / "sweep" / f"sweep{index}.txt", ndmin=2).T
        up = numpy.nonzero((q[:-1] < middle) & (q[1:] >= middle))[0]
        crossing = time[up[-1]] + (middle - q[up[-1]]) * (time[up[-1] + 1] - time[up[-1]]) / (q[up[-1] + 1] - q[up[-1]]) \
            if len(up) else float("inf")
        delays.append(crossing * 1e9 - data_at)
        ends.append(q[-1] > levels.low_one - 0.3 * (levels.low_one - levels.high_zero))
    judged = [end and delay <= (1 + sequential.PUSH_OUT_SHARE) * delays[0] for end, delay in zip(ends, delays)]
    for gap, delay, end, verdict in zip(gaps, delays, ends, judged):
        print(f"gap {gap * 1e3:7.1f} ps: D to Q {delay * 1e3:7.1f} ps, Q ends high {end}, passes {verdict}")
    assert judged == [True, False, False, True, True]


def test_verilog_of_a_cell_that_the_liberty_lacks_stops(written, tmp_path):
    cells, figures, _, _ = written
    found = library.cells(["pfscl_dlhq_1"], figures, 1.0, {"pfscl_dlhq_1": 60.0})
    path = liberty.write(kit.corner(TYPICAL), found, tmp_path, sequential.CONSTRAINT_SLEWS_NS)
    assert set(verilog.read_delays([latch()], path)) == {"pfscl_dlhq_1"}
    with pytest.raises(verilog.VerilogError, match="has no cell pfscl_dfrq_1; characterise it first"):
        verilog.read_delays([latch(), flop()], path)


def test_opensta_reads_the_sequential_library_without_a_warning(written, tmp_path):
    _, _, text, _ = written
    if shutil.which("sta") is None:
        pytest.fail("sta (OpenSTA) is not on PATH")
    library_path = tmp_path / "sequential.lib"
    library_path.write_text(text)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {library_path}\nputs sumvane_read\n")
    result = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    output = result.stdout + result.stderr
    print(output[-2000:])
    assert result.returncode == 0 and "sumvane_read" in output
    assert "Warning" not in output and "Error" not in output


def test_drive_runs_longer_until_the_output_settles(monkeypatch):
    print("a delay point whose output still moves is run twice and then four times as long, and no longer")
    runner = object.__new__(sequential.Runner)
    runner.cell = flop()
    runner.setting = type("Setting", (), {"vdd": 1.2})()
    stops = []
    monkeypatch.setattr(runner, "rest", lambda start, path: {})

    def run(trial, step):
        stops.append(trial.stop)
        return {}

    monkeypatch.setattr(runner, "run", run)
    monkeypatch.setattr(sequential, "cut", lambda waves, pin, cell, begin: type("Run", (), {"time": [0.0]})())
    drive = sequential.Drive("clear", (("CLK", 0), ("D", 0), ("RESET_B", 1)), (), "RESET_B", 0)
    point = sequential.Point(0.05, 0.001)

    # settled only at four times the length: three runs, each longer
    def edge(run, output, vdd, load, start, swing):
        if len(stops) < 3:
            raise sequential.measure.Unsettled("still moves")
        return "settled"

    monkeypatch.setattr(sequential.measure, "edge", edge)
    assert runner.drive(drive, point) == "settled"
    assert len(stops) == 3 and stops[0] < stops[1] < stops[2]

    # still moving at four times the length fails
    stops.clear()
    monkeypatch.setattr(sequential.measure, "edge", lambda *args: (_ for _ in ()).throw(sequential.measure.Unsettled("still moves")))
    with pytest.raises(sequential.measure.Unsettled):
        runner.drive(drive, point)
    assert len(stops) == 3
