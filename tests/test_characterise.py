# Characteriser: arcs, table ranges, choices, refusals and pfscl_buf_1 against two other figures

import dataclasses
import json
import re
from pathlib import Path
from types import SimpleNamespace

import numpy
import pytest

from sumvane import cli, kit, spice
from sumvane.characterise import library, logic, measure, run, tables
from sumvane.characterise.measure import Edge
from sumvane.design import sizes as committed_sizes

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characterise"
TYPICAL = "typ_1p20V_25C"
NETLISTS = {"pfscl_buf_1": ROOT / "cells" / "pfscl_buf_1.spice", "pfscl_bias": ROOT / "cells" / "pfscl_bias.spice"}


def made_up_cell(function, inputs=("A",), name="made_up"):
    ports = (*inputs, "X", "VBN", "VDD", "VSS")
    return SimpleNamespace(name=name, inputs=tuple(inputs), outputs=("X",), function={"X": function}, ports=ports,
                           devices=(SimpleNamespace(role="tail"),))


def buffer():
    return made_up_cell("A", name="pfscl_buf_1")


# Arcs from the function

def test_buffer_has_one_plain_positive_arc():
    arcs = logic.arcs(("A",), {"X": "A"})
    print(arcs)
    assert [(arc.input, arc.output, arc.conditional, arc.sense) for arc in arcs] == [("A", "X", False, "positive_unate")]


def test_xor_has_one_arc_per_side_state_with_its_sense():
    arcs = logic.arcs(("A", "B"), {"X": "A ^ B"})
    print(arcs)
    assert [arc.input for arc in arcs] == ["A", "B"]
    for arc in arcs:
        assert arc.conditional
        senses = {logic.when(state.side): state.sense for state in arc.states}
        other = "B" if arc.input == "A" else "A"
        assert senses == {f"!{other}": "positive_unate", other: "negative_unate"}
    assert logic.parse("A ^ B").liberty() == "(A^B)"


@pytest.mark.parametrize("function, expected", [
    ("~A", [("A", "negative_unate", False, 1)]),
    ("A & B", [("A", "positive_unate", False, 1), ("B", "positive_unate", False, 1)]),
    ("A & (B | C)", [("A", "positive_unate", False, 3), ("B", "positive_unate", False, 1),
                     ("C", "positive_unate", False, 1)]),
    ("!(A | B)", [("A", "negative_unate", False, 1), ("B", "negative_unate", False, 1)]),
])
def test_arcs_of_other_functions(function, expected):
    inputs = tuple(sorted(logic.parse(function).pins()))
    arcs = logic.arcs(inputs, {"X": function})
    print(function, [(arc.input, arc.sense, len(arc.states)) for arc in arcs])
    assert [(arc.input, arc.sense, arc.conditional, len(arc.states)) for arc in arcs] == expected


@pytest.mark.parametrize("function", ["A &", "(A ^ B", "A # B", "", "A B"])
def test_garbled_function_is_refused(function):
    with pytest.raises(logic.FunctionError):
        logic.arcs(("A", "B"), {"X": function})


def test_function_of_an_unknown_pin_is_refused():
    with pytest.raises(logic.FunctionError, match="names C, which is no input"):
        logic.arcs(("A", "B"), {"X": "A ^ C"})


# Table ranges

@pytest.mark.parametrize("slew, load, refused", [
    (tables.SLEWS_NS[-1] * 1.001, tables.LOADS_PF[2], "input slew"),
    (tables.SLEWS_NS[0] * 0.999, tables.LOADS_PF[2], "input slew"),
    (tables.SLEWS_NS[2], tables.LOADS_PF[-1] * 1.001, "output load"),
    (tables.SLEWS_NS[2], tables.LOADS_PF[0] * 0.999, "output load"),
    (tables.SLEWS_NS[-1] * 0.999, tables.LOADS_PF[-1] * 0.999, None),
    (tables.SLEWS_NS[0] * 1.001, tables.LOADS_PF[0] * 1.001, None),
])
def test_point_just_past_each_range_is_refused(slew, load, refused):
    print(f"slew {slew:g} ns, load {load:g} pF")
    if refused:
        with pytest.raises(tables.RangeError, match=f"{refused} .* lies outside the characterised range"):
            tables.Point(slew, load)
    else:
        point = tables.Point(slew, load)
        assert point.stop > point.ramp > 0


def test_run_lasts_longer_for_each_stage_in_series():
    point = tables.Point(tables.SLEWS_NS[0], tables.LOADS_PF[0])
    constant = tables.RESISTANCE_OHM * tables.INNER_CAPACITANCE_PF * 1e-3
    one, two = point.run_length(1), point.run_length(2)
    print(f"run of one stage {one:.3f} ns, of two {two:.3f} ns, inner constant {constant:.4f} ns")
    assert one == pytest.approx(point.stop)
    assert two - one == pytest.approx(tables.STAGE_CONSTANTS * constant)
    with pytest.raises(tables.RangeError, match="one or more stages, not 0"):
        point.run_length(0)


def test_deck_of_a_two_stage_cell_runs_longer():
    point = tables.Point(tables.SLEWS_NS[0], tables.LOADS_PF[0])
    setting = SimpleNamespace(levels=kit.Levels(1.2), corner=kit.corner(TYPICAL))
    stops = []
    for count in (1, 2):
        cell = made_up_cell("A")
        cell.stages = [object()] * count
        text = decks_family(cell, setting, point)
        stops.append(float(re.search(r"^tran \S+ (\S+)", text, re.M).group(1)) * 1e9)
    print(f"tran stops at {stops[0]:.3f} ns for one stage and {stops[1]:.3f} ns for two")
    assert stops[0] == pytest.approx(point.run_length(1), rel=1e-5)
    assert stops[1] == pytest.approx(point.run_length(2), rel=1e-5)


def decks_family(cell, setting, point):
    """The family deck of one point, with its model and fixture lines left out."""
    from sumvane.characterise import decks

    original = decks.head
    decks.head = lambda title, setting: [f"* {title}"]
    try:
        return decks.family(cell, setting, "A", (), "rise", [point])
    finally:
        decks.head = original


def test_refused_point_stops_before_any_run(tmp_path):
    with pytest.raises(tables.RangeError, match="output load 0.0201 pF"):
        run.characterise([buffer()], [TYPICAL], NETLISTS, folder=tmp_path,
                         points=[(0.05, 0.001), (0.05, 0.0201)])
    assert not any(tmp_path.iterdir())


# Choices of the slowest state and the greatest capacitance

def figures_of(cell, delays, capacitances=None):
    """Figures at one point, with the delay of each (pin, side, edge) family given."""
    point = tables.Point(tables.SLEWS_NS[0], tables.LOADS_PF[0])
    item = run.Figures(cell, TYPICAL, points=(point,))
    for key, delay in delays.items():
        item.edges[key] = [{"X": Edge(delay=delay, slew=2 * delay, energy=-delay)}]
    for key, capacitance in (capacitances or {}).items():
        item.charges[key] = capacitance
    return item


@pytest.mark.parametrize("order", ["slowest first", "slowest last"])
def test_plain_arc_takes_the_slowest_side_state(order):
    cell = made_up_cell("A & (B | C)", inputs=("A", "B", "C"))
    arc = logic.arcs(cell.inputs, cell.function)[0]
    sides = [state.side for state in arc.states]
    delays = [0.3, 0.1, 0.2] if order == "slowest first" else [0.2, 0.1, 0.3]
    print(f"A rises and falls in the side states {sides} with delays {delays} ns")
    keys = {("A", side, edge): delay for side, delay in zip(sides, delays) for edge in ("rise", "fall")}
    group = library.timing(figures_of(cell, keys), arc, arc.states, "", arc.sense)
    assert group.cell_rise == [[0.3]] and group.cell_fall == [[0.3]]
    assert group.rise_transition == [[0.6]] and group.rise_power == [[-0.3]]


@pytest.mark.parametrize("first, second", [(0.4, 0.25), (0.25, 0.4)])
def test_slowest_of_two_edges_in_either_order(first, second):
    edges = [Edge(first, 1.0, 0.0), Edge(second, 2.0, 0.0)]
    assert library.slowest(edges).delay == 0.4
    assert library.slowest(list(reversed(edges))).delay == 0.4


@pytest.mark.parametrize("rise, fall", [((0.0021, 0.0025), (0.0019, 0.0018)), ((0.0025, 0.0021), (0.0018, 0.0019))])
def test_pin_capacitance_is_the_greatest_of_each_edge(rise, fall):
    cell = made_up_cell("A ^ B", inputs=("A", "B"))
    delays, capacitances = {}, {}
    for pin, other in (("A", "B"), ("B", "A")):
        for index, level in enumerate((0, 1)):
            for edge, values in (("rise", rise), ("fall", fall)):
                delays[pin, ((other, level),), edge] = 0.1
                capacitances[pin, ((other, level),), edge] = values[index]
    print(f"rise {rise} pF, fall {fall} pF in the two side states")
    found = library.logic_cell(figures_of(cell, delays, capacitances), 10.0)
    assert found.inputs == {"A": (0.0025, 0.0019), "B": (0.0025, 0.0019)}


# Refusals before and during the runs

def test_garbled_netlist_is_refused(tmp_path):
    good = NETLISTS["pfscl_buf_1"].read_text()
    cases = {
        "unended": good.replace(".ends pfscl_buf_1", ""),
        "other ports": good.replace(".subckt pfscl_buf_1 A X VBN VDD VSS", ".subckt pfscl_buf_1 X A VBN VDD VSS"),
        "other cell": good.replace("pfscl_buf_1", "pfscl_inv_1"),
    }
    for name, text in cases.items():
        path = tmp_path / f"{name.replace(' ', '_')}.spice"
        path.write_text(text)
        with pytest.raises(run.CharacteriseError) as error:
            run.characterise([buffer()], [TYPICAL], dict(NETLISTS, pfscl_buf_1=path), folder=tmp_path / "runs")
        print(f"{name}: {error.value}")
        assert str(path.resolve()) in str(error.value) or str(path) in str(error.value)
    with pytest.raises(run.CharacteriseError, match="not readable"):
        run.characterise([buffer()], [TYPICAL], dict(NETLISTS, pfscl_buf_1=tmp_path / "missing.spice"),
                         folder=tmp_path / "runs")


def test_unknown_corner_is_refused(tmp_path):
    with pytest.raises(run.CharacteriseError, match="unknown corner 'typ_nokit'"):
        run.characterise([buffer()], ["typ_nokit"], NETLISTS, folder=tmp_path)


def test_missing_model_library_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "models_dir", lambda: tmp_path / "nokit" / "libs.tech" / "ngspice")
    with pytest.raises(run.CharacteriseError, match=r"model library .*nokit.*cornerMOSlv.lib for typ_1p20V_25C is missing"):
        run.characterise([buffer()], [TYPICAL], NETLISTS, folder=tmp_path)


def test_missing_kit_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(run.CharacteriseError, match="not found under PDK_ROOT"):
        run.characterise([buffer()], [TYPICAL], NETLISTS, folder=tmp_path)


def test_failing_ngspice_run_stops_the_characterisation(tmp_path):
    print("pfscl_buf_1 with a device model that no kit has")
    netlist = tmp_path / "pfscl_buf_1.spice"
    netlist.write_text(NETLISTS["pfscl_buf_1"].read_text().replace("sg13_lv_pmos", "nokit_pmos"))
    with pytest.raises(run.CharacteriseError, match="an ngspice run failed") as error:
        run.characterise([buffer()], [TYPICAL], dict(NETLISTS, pfscl_buf_1=netlist), folder=tmp_path / "runs",
                         workers=2, points=[tables.Point(0.05, 0.001)])
    print(f"  {str(error.value).splitlines()[0]}")


def test_missing_fixture_is_refused(tmp_path):
    config = tmp_path / "core.toml"
    config.write_text('[library]\ncells = ["pfscl_buf_1"]\n')
    with pytest.raises(run.CharacteriseError, match="cannot read the fixture"):
        run.characterise([buffer()], [TYPICAL], NETLISTS, folder=tmp_path, config=config)


# Measurement of a made-up run

def write_run(path, time, input_wave, output_wave, header="time v(a) v(x) i(va) i(vdd)"):
    currents = numpy.zeros((len(time), 2))
    numpy.savetxt(path, numpy.column_stack([time, input_wave, output_wave, currents]), header=header, comments="")
    return path


def test_delay_and_slew_of_straight_edges(tmp_path):
    time = numpy.linspace(0, 10e-9, 1001)
    input_wave = numpy.interp(time, [0, 1e-9, 2e-9, 10e-9], [0.86, 0.86, 1.18, 1.18])
    output_wave = numpy.interp(time, [0, 2e-9, 6e-9, 10e-9], [0.79, 0.79, 1.19, 1.19])
    found = measure.read(write_run(tmp_path / "run.txt", time, input_wave, output_wave), "A", ("X",))
    edge = measure.edge(found, "X", 1.2, 0.001, 1.0, 0.4)
    print(edge)
    # input 50% at 1.5 ns; output 50% at 4 ns, 20% at 2.8 ns and 80% at 5.2 ns
    assert edge.delay == pytest.approx(2.5, abs=1e-9)
    assert edge.slew == pytest.approx(2.4, abs=1e-9)
    assert edge.energy == pytest.approx(-0.5 * 0.001 * 1.2 ** 2, abs=1e-12)


def test_output_that_does_not_switch_or_settle_is_refused(tmp_path):
    time = numpy.linspace(0, 10e-9, 1001)
    input_wave = numpy.interp(time, [0, 1e-9, 2e-9, 10e-9], [0.86, 0.86, 1.18, 1.18])
    nudged = numpy.interp(time, [0, 2e-9, 3e-9, 10e-9], [0.79, 0.79, 0.84, 0.84])
    still = measure.read(write_run(tmp_path / "still.txt", time, input_wave, nudged), "A", ("X",))
    with pytest.raises(measure.MeasureError, match="did not switch"):
        measure.edge(still, "X", 1.2, 0.001, 1.0, 0.4)
    moving = measure.read(write_run(tmp_path / "moving.txt", time, input_wave, 0.79 + 0.4 * time / 10e-9), "A", ("X",))
    with pytest.raises(measure.MeasureError, match="still moves"):
        measure.edge(moving, "X", 1.2, 0.001, 1.0, 0.4)


@pytest.mark.parametrize("settles_when_longer", [True, False])
def test_unsettled_point_is_run_again_longer_once(tmp_path, monkeypatch, settles_when_longer):
    print(f"point 0 still moves at the end of its run; {'settles' if settles_when_longer else 'still moves'} "
          f"in a run {run.STRETCH} times as long")
    time = numpy.linspace(0, 10e-9, 1001)
    input_wave = numpy.interp(time, [0, 1e-9, 2e-9, 10e-9], [0.86, 0.86, 1.18, 1.18])
    settled = numpy.interp(time, [0, 2e-9, 6e-9, 10e-9], [0.79, 0.79, 1.19, 1.19])
    moving = numpy.interp(time, [0, 2e-9, 6e-9, 10e-9], [0.79, 0.79, 1.19, 1.17])
    runs, stops = [], []

    def fake_run(text, folder, name, timeout):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        again = folder.name == "again"
        runs.append((again, text.count("\ntran ")))
        stops.append(float(re.search(r"^tran \S+ (\S+)", text, re.M).group(1)))
        for index in range(text.count("\ntran ")):
            wave = moving if index == 0 and (not again or not settles_when_longer) else settled
            write_run(folder / f"point{index}.txt", time, input_wave, wave)
        return ""

    monkeypatch.setattr(run.spice, "run", fake_run)
    cell = buffer()
    cell.stages = [object()]
    points = (tables.Point(0.05, 0.001), tables.Point(0.05, 0.002))
    job = run.Family(cell, TYPICAL, "A", (), "rise", points)
    setting = SimpleNamespace(levels=kit.Levels(1.2), corner=kit.corner(TYPICAL), vdd=1.2)
    monkeypatch.setattr(run.decks, "head", lambda title, setting: [f"* {title}"])
    if settles_when_longer:
        results, _ = run.run_family(job, setting, tmp_path)
        assert [item["X"].delay for item in results] == pytest.approx([2.5, 2.5])
    else:
        with pytest.raises(run.CharacteriseError, match=f"still moves at the end of a run {run.STRETCH} times as long"):
            run.run_family(job, setting, tmp_path)
    # the first run holds both points, the second the unsettled one alone, run longer
    assert runs == [(False, 2), (True, 1)]
    assert stops[1] == pytest.approx(run.STRETCH * stops[0], rel=1e-5)


def test_garbled_run_file_is_refused(tmp_path):
    time = numpy.linspace(0, 1e-9, 50)
    path = write_run(tmp_path / "run.txt", time, time, time)
    path.write_text(path.read_text().replace("\n0.0", "\nnine", 1))
    with pytest.raises(measure.MeasureError, match="cannot read the run"):
        measure.read(path, "A", ("X",))
    swapped = write_run(tmp_path / "swapped.txt", time, time, time, header="time v(x) v(a) i(va) i(vdd)")
    with pytest.raises(measure.MeasureError, match="holds the columns"):
        measure.read(swapped, "A", ("X",))
    with pytest.raises(measure.MeasureError, match="cannot read the run"):
        measure.read(tmp_path / "missing.txt", "A", ("X",))


# pfscl_buf_1 on its schematic at the typical corner

# Rising and falling delays at 1.5 ns and 1 fF differ by 28% on the schematic (494 against
# 356 ps), so a swap fails the 2% allowed against the meas deck, and so does a factor of 2
POINTS = (tables.Point(0.05, 0.005), tables.Point(0.05, 0.02), tables.Point(1.5, 0.001))
AGREEMENT = 0.02
# The slope of delay against load is 0.69 R_P in a single-pole model; the edges' tails and
# the output's own capacitance keep it within 25% of that, far from a factor of 2
SLOPE_SHARE = 0.25


@pytest.fixture(scope="module")
def schematic_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("characterise")
    print(f"characterising pfscl_buf_1 on its schematic at {TYPICAL} in {folder}")
    figures, _ = run.characterise([buffer()], [TYPICAL], NETLISTS, folder=folder, workers=2, points=POINTS)
    deck = (CASES / "buf_edges.sp").read_text()
    deck = deck.replace("@MODELS@", spice.header(kit.corner(TYPICAL), resistors=True)).replace("@ROOT@", str(ROOT))
    output = spice.run(deck, folder / "meas", name="buf_edges")
    values = {match.group(1): float(match.group(2))
              for match in re.finditer(r"^(\w+)\s*=\s*(\S+)\s*$", output, re.M)}
    return figures[TYPICAL]["pfscl_buf_1"], values


def edges(figures, input_edge):
    return figures.edges["A", (), input_edge]


def test_delay_slope_against_the_load_resistance(schematic_runs):
    figures, values = schematic_runs
    swing = values["up_end"] - values["up_start"]
    tail = -values["supply_current"]
    resistance = swing / tail
    expected = 0.69 * resistance * 1e-3
    print(f"V_SWING {swing * 1e3:.1f} mV, I_SS {tail * 1e6:.2f} uA, R_P {resistance / 1e3:.2f} kOhm, "
          f"0.69 R_P {expected:.2f} ps/fF")
    for input_edge in ("rise", "fall"):
        small, large = (edge["X"].delay for edge in edges(figures, input_edge)[:2])
        slope = (large - small) / ((POINTS[1].load - POINTS[0].load) * 1e3)
        print(f"  {input_edge}: {small * 1e3:.1f} ps at 5 fF, {large * 1e3:.1f} ps at 20 fF, "
              f"slope {slope * 1e3:.2f} ps/fF")
        assert slope * 1e3 == pytest.approx(expected, rel=SLOPE_SHARE)


# VDD delivers C V_SWING more when the output rises and as much less when it falls, and
# the table takes C VDD^2 / 2 off both, so the slopes against the load are about 5 apart
ENERGY_SHARE = 0.05


@pytest.mark.parametrize("input_edge, sign", [("rise", 1), ("fall", -1)])
def test_energy_slope_against_the_charge_on_the_load(schematic_runs, input_edge, sign):
    figures, values = schematic_runs
    vdd = kit.corner(TYPICAL).vdd
    swing = values["up_end"] - values["up_start"]
    expected = sign * vdd * swing - vdd ** 2 / 2
    small, large = (edge["X"].energy for edge in edges(figures, input_edge)[:2])
    slope = (large - small) / (POINTS[1].load - POINTS[0].load)
    print(f"{input_edge}: {small * 1e3:.3f} fJ at 5 fF, {large * 1e3:.3f} fJ at 20 fF, slope {slope:.3f} fJ/fF, "
          f"by hand {expected:.3f} fJ/fF")
    assert slope == pytest.approx(expected, rel=ENERGY_SHARE)


@pytest.mark.parametrize("input_edge", ["rise", "fall"])
def test_delay_and_slew_against_a_meas_deck(schematic_runs, input_edge):
    figures, values = schematic_runs
    found = edges(figures, input_edge)[2]["X"]
    delay, slew = values[f"{input_edge}_delay_ps"], values[f"{input_edge}_slew_ps"]
    print(f"A {input_edge} at 1.5 ns into 1 fF: characteriser {found.delay * 1e3:.1f} ps and "
          f"{found.slew * 1e3:.1f} ps, meas deck {delay:.1f} ps and {slew:.1f} ps")
    assert found.delay * 1e3 == pytest.approx(delay, rel=AGREEMENT, abs=2.0)
    assert found.slew * 1e3 == pytest.approx(slew, rel=AGREEMENT, abs=2.0)


# The command

def test_characterise_step_without_a_drawn_cell_stops(tmp_path, monkeypatch, capsys):
    print("python -m sumvane characterise pfscl_buf_1 with no GDS")
    _, _, stage, bias_sizes = committed_sizes.read()
    monkeypatch.chdir(tmp_path)
    cli.SIZES.parent.mkdir(parents=True)
    cli.SIZES.write_text(json.dumps({"stage": dataclasses.asdict(stage), "bias": dataclasses.asdict(bias_sizes)}))
    assert cli.main(["characterise", "pfscl_buf_1"]) == 1
    error = capsys.readouterr().err
    print(f"  {error.strip()}")
    assert "build/gds/pfscl_bias.gds is missing; draw pfscl_bias first" in error


def test_characterise_step_without_the_built_lef_stops(tmp_path, monkeypatch, capsys):
    print("python -m sumvane characterise pfscl_buf_1 with the cells extracted but no LEF of this build")
    _, _, stage, bias_sizes = committed_sizes.read()
    monkeypatch.chdir(tmp_path)
    cli.SIZES.parent.mkdir(parents=True)
    cli.SIZES.write_text(json.dumps({"stage": dataclasses.asdict(stage), "bias": dataclasses.asdict(bias_sizes)}))
    Path("lef").mkdir()
    Path("lef/sumvane_pfscl.lef").write_text("committed\n")
    from sumvane import extract
    monkeypatch.setattr(extract, "run", lambda name, *arguments: tmp_path / f"{name}.spice")
    assert cli.main(["characterise", "pfscl_buf_1"]) == 1
    error = capsys.readouterr().err
    print(f"  {error.strip()}")
    assert "build/views/lef/sumvane_pfscl.lef is missing; run 'python -m sumvane layout' first" in error


# The greatest load that keeps every output slew within the input slew range

def slews_group(rows):
    group = liberty_timing()
    group.rise_transition = rows
    group.fall_transition = [[value * 0.5 for value in row] for row in rows]
    return group


def liberty_timing():
    from sumvane.characterise import liberty

    return liberty.Timing(related="A", sense="positive_unate")


@pytest.mark.parametrize("top, expected", [(1.5, 0.02), (1.5001, 0.01)])
def test_greatest_load_stops_just_past_the_slew_limit(top, expected):
    loads = list(tables.LOADS_PF)
    rows = [[0.2, 0.3, 0.5, 0.9, top], [0.3, 0.4, 0.6, 1.0, 1.2]]
    found = library.greatest_load(loads, [slews_group(rows)], 1.5)
    print(f"slowest entry at 20 fF {top} ns: max_capacitance {found} pF")
    assert found == expected


def test_greatest_load_takes_the_slowest_group_in_either_order():
    loads = list(tables.LOADS_PF)
    quick = slews_group([[0.2, 0.3, 0.5, 0.9, 1.2]])
    slow = slews_group([[0.2, 0.3, 1.6, 2.0, 3.0]])
    assert library.greatest_load(loads, [quick, slow], 1.5) == 0.0025
    assert library.greatest_load(loads, [slow, quick], 1.5) == 0.0025


def test_output_slower_than_the_limit_at_the_least_load_is_refused():
    with pytest.raises(library.LibraryError, match="exceeds 1.5 ns even at the least load of 0.001 pF"):
        library.greatest_load(list(tables.LOADS_PF), [slews_group([[1.6, 2.0, 2.5, 3.0, 4.0]])], 1.5)
    with pytest.raises(library.LibraryError, match="exceeds"):
        library.greatest_load(list(tables.LOADS_PF), [], 1.5)


def test_workers_follow_the_cores_this_process_may_use(monkeypatch):
    monkeypatch.setattr(run.os, "sched_getaffinity", lambda pid: {0, 1}, raising=False)
    monkeypatch.setattr(run.os, "cpu_count", lambda: 8)
    print("two cores of eight allowed")
    assert run.workers_default() == 2
