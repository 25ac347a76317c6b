# Jobs, workers and the figures of every cell

import os
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit, spice
from . import decks, logic, measure, sequential
from .tables import EDGE_START_NS, Point, grid

FOLDER = Path("build") / "characterise"
EDGES = ("rise", "fall")
TIMEOUT_S = 1800


class CharacteriseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Family:
    """One ngspice process: a cell's input edge in one side state at one corner, over the table points."""

    cell: object
    corner: str
    pin: str
    side: tuple
    edge: str
    points: tuple

    @property
    def name(self):
        side = "_".join(f"{name}{level}" for name, level in self.side) or "alone"
        return f"{self.pin}_{self.edge}_{side}"


@dataclass
class Figures:
    """What the characteriser measured of one cell at one corner."""

    cell: object
    corner: str
    # (pin, side, input edge) -> [point] -> {output: Edge}
    edges: dict = field(default_factory=dict)
    # (pin, side, input edge) -> capacitance in pF at the first point
    charges: dict = field(default_factory=dict)
    # when -> nW
    leakage: dict = field(default_factory=dict)
    vbn_capacitance: float = 0.0
    points: tuple = ()


def families(cell, corner, points):
    """Every run family of a cell: each input edge in each side state that moves an output."""
    arcs = logic.arcs(cell.inputs, cell.function)
    found = []
    for pin in cell.inputs:
        sides = {state.side for arc in arcs if arc.input == pin for state in arc.states}
        for side in sorted(sides):
            for edge in EDGES:
                found.append(Family(cell, corner, pin, side, edge, tuple(points)))
    return found


def switching(cell, pin, side):
    """Outputs that follow the input in a side state."""
    return [arc.output for arc in logic.arcs(cell.inputs, cell.function)
            if arc.input == pin and any(state.side == side for state in arc.states)]


# A point whose output still moves at the end of its run is run once more, this
# many times as long. The inner node of a series pair that both inputs turn off
# (M_2 of pfscl_xor2_1) discharges through the lower switch for about 12 ns at
# slow_1p08V_125C and pulls its output down by 1.5 mV on the way.
STRETCH = 2


def run_family(job, setting, folder):
    text = decks.family(job.cell, setting, job.pin, job.side, job.edge, job.points)
    spice.run(text, folder, name="family", timeout=TIMEOUT_S)
    results, capacitance, unsettled = measure_family(job, setting, folder, job.points)

    # run the unsettled points again, longer, and refuse any that still move
    if unsettled:
        points = [job.points[index] for index in unsettled]
        again = Path(folder) / "again"
        spice.run(decks.family(job.cell, setting, job.pin, job.side, job.edge, points, stretch=STRETCH), again,
                  name="family", timeout=TIMEOUT_S)
        longer, _, still = measure_family(job, setting, again, points)
        if still:
            point = points[still[0]]
            raise CharacteriseError(f"{job.cell.name} at {job.corner}, {job.pin} {job.edge}, slew {point.slew:g} ns, "
                                    f"load {point.load:g} pF: the output still moves at the end of a run "
                                    f"{STRETCH} times as long")
        for index, found in zip(unsettled, longer):
            results[index] = found
    return results, capacitance


def measure_family(job, setting, folder, points):
    """Edges of each point, the input capacitance of the first, and the points whose output still moves."""
    outputs = switching(job.cell, job.pin, job.side)
    results, capacitance, unsettled = [], None, []
    for index, point in enumerate(points):
        path = Path(folder) / f"point{index}.txt"
        try:
            run = measure.read(path, job.pin, job.cell.outputs)
            if index == 0:
                capacitance = measure.input_capacitance(run, EDGE_START_NS)
            results.append({name: measure.edge(run, name, setting.vdd, point.load, EDGE_START_NS,
                                               setting.vdd / 3) for name in outputs})
        except measure.Unsettled:
            unsettled.append(index)
            results.append(None)
        except measure.MeasureError as error:
            raise CharacteriseError(f"{job.cell.name} at {job.corner}, {job.pin} {job.edge}, "
                                    f"slew {point.slew:g} ns, load {point.load:g} pF: {error}") from None
    return results, capacitance, unsettled


def run_static(cell, setting, folder):
    states = logic.states(list(cell.inputs))
    output = spice.run(decks.static(cell, setting, states), folder, name="static", timeout=TIMEOUT_S)
    names = [f"leakage{index}" for index in range(len(states))] + ["vbn_capacitance"]
    values = spice.figures(output, names)
    leakage = {logic.when(state): values[f"leakage{index}"] * 1e9 for index, state in enumerate(states)}
    capacitance = values["vbn_capacitance"] * 1e12
    for when, power in leakage.items():
        if not power > 0:
            raise CharacteriseError(f"{cell.name} at {setting.corner.name}: the state {when} draws {power:g} nW")
    if not capacitance > 0:
        raise CharacteriseError(f"{cell.name} at {setting.corner.name}: VBN has a capacitance of {capacitance:g} pF")
    return leakage, capacitance


def run_bias(setting, folder):
    output = spice.run(decks.bias_alone(setting), folder, name="bias", timeout=TIMEOUT_S)
    power = spice.figures(output, ["leakage"])["leakage"] * 1e9
    if not power > 0:
        raise CharacteriseError(f"{decks.BIAS} at {setting.corner.name} draws {power:g} nW")
    return power


def workers_default():
    """The cores that this process may run on, which taskset and CI's limits narrow."""
    try:
        return len(os.sched_getaffinity(0)) or 1
    except AttributeError:
        return os.cpu_count() or 1


def characterise(cells, corners, netlists, folder=FOLDER, workers=None, points=None, config=decks.CONFIG,
                 log=print):
    """Figures of every logic cell and the leakage of pfscl_bias, by corner.

    netlists maps each cell name, pfscl_bias included, to its extracted netlist.
    """
    folder = Path(folder)
    points = tuple(item if isinstance(item, Point) else Point(*item) for item in points or grid())
    workers = workers or workers_default()
    if decks.BIAS not in netlists:
        raise CharacteriseError(f"no netlist of {decks.BIAS}, which the fixture needs")
    logic_cells = [cell for cell in cells if cell.name != decks.BIAS]
    storing = {cell.name for cell in logic_cells if getattr(cell, "storage", None)}

    # check every input before the first run
    settings = {}
    try:
        bias_netlist = decks.netlist(netlists[decks.BIAS], decks.BIAS, ("VBN", "VDD", "VSS"))
        cell_netlists = {}
        for cell in logic_cells:
            if cell.name not in netlists:
                raise CharacteriseError(f"no netlist of {cell.name}")
            if cell.name in storing:
                cell_netlists[cell.name] = sequential.netlist(netlists[cell.name], cell)
            else:
                cell_netlists[cell.name] = decks.netlist(netlists[cell.name], cell.name, cell.ports)
        for corner in corners:
            settings[corner, decks.BIAS] = decks.setting(corner, bias_netlist, bias_netlist, config)
            decks.models(settings[corner, decks.BIAS].corner)
            for cell in logic_cells:
                settings[corner, cell.name] = decks.setting(corner, cell_netlists[cell.name], bias_netlist, config)
                # every cell shares its segment's 32 tails with the fixture's stacks
                settings[corner, cell.name] = decks.segment(settings[corner, cell.name], sequential.stacks(cell))
    except (decks.DeckError, kit.KitError, sequential.SequentialError) as error:
        raise CharacteriseError(str(error)) from None

    # clear the run folders of this call
    for corner in corners:
        shutil.rmtree(folder / corner, ignore_errors=True)

    jobs = []
    for corner in corners:
        for cell in logic_cells:
            if cell.name in storing:
                for job in sequential.families(cell, corner, points):
                    jobs.append(("sequential", job, folder / corner / cell.name / job.name))
            else:
                for job in families(cell, corner, points):
                    jobs.append(("family", job, folder / corner / cell.name / job.name))
            jobs.append(("static", (cell, corner), folder / corner / cell.name / "static"))
        jobs.append(("bias", corner, folder / corner / decks.BIAS))

    def work(item):
        kind, job, place = item
        started = time.monotonic()
        if kind == "family":
            result = run_family(job, settings[job.corner, job.cell.name], place)
            log(f"{job.corner} {job.cell.name} {job.name}: {len(job.points)} points in "
                f"{time.monotonic() - started:.1f} s")
            return result
        if kind == "sequential":
            result = sequential.run_family(job, settings[job.corner, job.cell.name], place)
            log(f"{job.corner} {job.cell.name} {job.name}: {result.runs} transient runs in "
                f"{time.monotonic() - started:.1f} s")
            return result
        if kind == "static":
            cell, corner = job
            return run_static(cell, settings[corner, cell.name], place)
        return run_bias(settings[job, decks.BIAS], place)

    # run the jobs, and drop those not started once one fails
    started = time.monotonic()
    pool = ThreadPoolExecutor(max_workers=workers)
    futures = [pool.submit(work, item) for item in jobs]
    try:
        results = [future.result() for future in futures]
    except spice.SpiceError as error:
        raise CharacteriseError(f"an ngspice run failed: {error}") from None
    except sequential.SequentialError as error:
        raise CharacteriseError(str(error)) from None
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    elapsed = time.monotonic() - started
    runs = sum(len(job.points) for kind, job, _ in jobs if kind == "family")
    runs += sum(result.runs for (kind, _, _), result in zip(jobs, results) if kind == "sequential")
    log(f"{runs} transient runs in {len(jobs)} ngspice processes on {workers} workers in {elapsed:.1f} s")

    # gather the figures by corner and cell
    figures = {corner: {cell.name: (sequential.SequentialFigures(cell, corner, points=points)
                                    if cell.name in storing else Figures(cell, corner, points=points))
                        for cell in logic_cells}
               for corner in corners}
    bias = {}
    for (kind, job, _), result in zip(jobs, results):
        if kind == "sequential":
            sequential.gather(figures[job.corner][job.cell.name], result)
        elif kind == "family":
            edges, capacitance = result
            item = figures[job.corner][job.cell.name]
            item.edges[job.pin, job.side, job.edge] = edges
            item.charges[job.pin, job.side, job.edge] = capacitance
        elif kind == "static":
            cell, corner = job
            figures[corner][cell.name].leakage, figures[corner][cell.name].vbn_capacitance = result
        else:
            bias[job] = result
    return figures, bias
