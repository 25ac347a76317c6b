# Liberty cells from the measured figures

import re
from pathlib import Path

from . import liberty, logic, sequential
from .decks import BIAS
from .tables import SLEWS_NS, grid

MACRO = re.compile(r"^\s*MACRO\s+(\S+)(.*?)^\s*END\s+\1\b", re.M | re.S)
SIZE = re.compile(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", re.M)


class LibraryError(RuntimeError):
    pass


def areas(lef):
    """Cell areas in um2 from the SIZE of each MACRO of a LEF file."""
    lef = Path(lef)
    try:
        text = lef.read_text()
    except OSError as error:
        raise LibraryError(f"cannot read {lef}: {error}") from None
    found = {}
    for match in MACRO.finditer(text):
        size = SIZE.search(match.group(2))
        if size is None:
            raise LibraryError(f"{lef}: MACRO {match.group(1)} has no SIZE")
        found[match.group(1)] = round(float(size.group(1)) * float(size.group(2)), 6)
    return found


def slowest(edges):
    """The edge of greatest delay among side states; the first of equals."""
    if not edges:
        raise LibraryError("no side state to choose the slowest from")
    best = edges[0]
    for edge in edges[1:]:
        if edge.delay > best.delay:
            best = edge
    return best


def greatest(values):
    if not values:
        raise LibraryError("no value to choose the greatest from")
    return max(values)


def grid_rows(figures, flat):
    """Rows by slew of a list that runs slew by slew over the loads."""
    slews = sorted({point.slew for point in figures.points})
    loads = sorted({point.load for point in figures.points})
    if [(point.slew, point.load) for point in figures.points] != [(slew, load) for slew in slews for load in loads] \
            or len(flat) != len(figures.points):
        raise LibraryError(f"{len(flat)} figures do not fill a table of {len(slews)} slews by {len(loads)} loads")
    return [flat[row * len(loads):(row + 1) * len(loads)] for row in range(len(slews))]


def timing(figures, arc, states, when, sense):
    """One timing group: each entry from the slowest of the given side states."""
    group = liberty.Timing(related=arc.input, sense=sense, when=when)
    for input_edge in ("rise", "fall"):
        output_edge = logic.output_edge(sense, input_edge)
        chosen = []
        for index in range(len(figures.points)):
            candidates = []
            for state in states:
                key = (arc.input, state.side, input_edge)
                if key not in figures.edges:
                    raise LibraryError(f"{figures.cell.name} at {figures.corner}: no runs of {arc.input} "
                                       f"{input_edge} with {dict(state.side) or 'no side inputs'}")
                candidates.append(figures.edges[key][index][arc.output])
            chosen.append(slowest(candidates))
        setattr(group, f"cell_{output_edge}", grid_rows(figures, [edge.delay for edge in chosen]))
        setattr(group, f"{output_edge}_transition", grid_rows(figures, [edge.slew for edge in chosen]))
        setattr(group, f"{output_edge}_power", grid_rows(figures, [edge.energy for edge in chosen]))
    return group


def greatest_load(loads, groups, limit):
    """The greatest table load at and under which every transition entry is within the limit.

    A cell whose output is slower than the limit even at the least load is refused.
    """
    fits = []
    for column, load in enumerate(loads):
        entries = [row[column] for group in groups for kind in ("rise_transition", "fall_transition")
                   for row in getattr(group, kind)]
        fits.append(bool(entries) and max(entries) <= limit)
    if not fits or not fits[0]:
        raise LibraryError(f"an output slew exceeds {limit:g} ns even at the least load of {loads[0]:g} pF")
    count = fits.index(False) if False in fits else len(fits)
    return loads[count - 1]


def logic_cell(figures, area):
    cell = figures.cell
    groups = {}
    for arc in logic.arcs(cell.inputs, cell.function):
        if arc.conditional:
            found = [timing(figures, arc, [state], logic.when(state.side), state.sense) for state in arc.states]
        else:
            found = [timing(figures, arc, arc.states, "", arc.sense)]
        groups.setdefault(arc.output, []).extend(found)

    # pin capacitance: the greatest over side states, rise and fall apart
    inputs = {}
    for pin in cell.inputs:
        rises = [value for (name, _, edge), value in figures.charges.items() if name == pin and edge == "rise"]
        falls = [value for (name, _, edge), value in figures.charges.items() if name == pin and edge == "fall"]
        if not rises or not falls:
            raise LibraryError(f"{cell.name}: no run gives the capacitance of input {pin}")
        inputs[pin] = (greatest(rises), greatest(falls))
    # the greatest load that keeps the output's slews within the input slew range
    loads = sorted({point.load for point in figures.points})
    try:
        max_load = {output: greatest_load(loads, found, SLEWS_NS[-1]) for output, found in groups.items()}
    except LibraryError as error:
        raise LibraryError(f"{cell.name} at {figures.corner}: {error}") from None
    return liberty.Cell(name=cell.name, area=area, leakage=dict(figures.leakage), inputs=inputs,
                        outputs=liberty.function_text(cell.function), timing=groups,
                        vbn_capacitance=figures.vbn_capacitance, max_load=max_load)


def sequential_cell(figures, area):
    """A latch or flip-flop: delay arcs, constraint and pulse-width groups, and its storage group."""
    cell = figures.cell
    constraints, pulses, arcs, _ = sequential.plan(cell)
    output = cell.outputs[0]
    where = f"{cell.name} at {figures.corner}"

    # delay arcs, each entry from the slowest side state
    groups = []
    for arc in arcs:
        group = liberty.Timing(related=arc.pin, sense=arc.sense, kind=arc.kind)
        for edge in arc.drives:
            key = (arc.pin, arc.kind, edge)
            if key not in figures.edges:
                raise LibraryError(f"{where}: no runs of the {arc.kind} arc from {arc.pin} with {output} {edge}")
            chosen = figures.edges[key]
            setattr(group, f"cell_{edge}", grid_rows(figures, [item.delay for item in chosen]))
            setattr(group, f"{edge}_transition", grid_rows(figures, [item.slew for item in chosen]))
            setattr(group, f"{edge}_power", grid_rows(figures, [item.energy for item in chosen]))
        groups.append(group)

    # constraints by pin edge, pulse widths by the edge that starts the pulse
    checks = {}
    for constraint in constraints:
        check = liberty.Check(related=constraint.related, kind=constraint.kind)
        for edge in constraint.races:
            key = (constraint.pin, constraint.related, constraint.kind, edge)
            if key not in figures.constraints:
                raise LibraryError(f"{where}: no {constraint.kind} search of {constraint.pin} {edge}")
            setattr(check, edge, figures.constraints[key])
        checks.setdefault(constraint.pin, []).append(check)
    widths = {}
    for pulse in pulses:
        key = (pulse.pin, pulse.edge)
        if key not in figures.pulses:
            raise LibraryError(f"{where}: no pulse-width search of {pulse.pin} starting {pulse.edge}")
        check = widths.setdefault(pulse.pin, liberty.Check(related=pulse.pin, kind="min_pulse_width"))
        setattr(check, pulse.edge, [[width for _, width in figures.pulses[key]]])
    for pin, check in widths.items():
        checks.setdefault(pin, []).append(check)

    missing = [pin for pin in cell.inputs if pin not in figures.capacitances]
    if missing:
        raise LibraryError(f"{where}: no run gives the capacitance of input {', '.join(missing)}")
    loads = sorted({point.load for point in figures.points})
    try:
        max_load = {output: greatest_load(loads, groups, SLEWS_NS[-1])}
    except LibraryError as error:
        raise LibraryError(f"{where}: {error}") from None
    storage = dict(cell.storage)
    kind = storage.pop("kind")
    clocks = tuple(storage[key].lstrip("!") for key in ("enable", "clocked_on") if key in storage)
    return liberty.Cell(name=cell.name, area=area, leakage=dict(figures.leakage),
                        inputs={pin: figures.capacitances[pin] for pin in cell.inputs},
                        outputs={output: sequential.STATE[0]}, timing={output: groups},
                        vbn_capacitance=figures.vbn_capacitance, max_load=max_load,
                        storage=(kind, sequential.STATE, storage), checks=checks, clocks=clocks)


def bias_cell(area, leakage):
    return liberty.Cell(name=BIAS, area=area, leakage={"": leakage}, outputs={"VBN": ""})


def cells(names, figures, bias_leakage, cell_areas):
    """Liberty cells of one corner in the order of names."""
    found = []
    for cell_name in names:
        if cell_name not in cell_areas:
            raise LibraryError(f"the LEF has no MACRO {cell_name}, so its area is unknown")
        if cell_name == BIAS:
            found.append(bias_cell(cell_areas[cell_name], bias_leakage))
            continue
        if tuple(figures[cell_name].points) != tuple(grid()):
            raise LibraryError(f"{cell_name} was run on other points than the table's grid")
        if isinstance(figures[cell_name], sequential.SequentialFigures):
            found.append(sequential_cell(figures[cell_name], cell_areas[cell_name]))
        else:
            found.append(logic_cell(figures[cell_name], cell_areas[cell_name]))
    return found
