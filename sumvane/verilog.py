# Verilog models

from dataclasses import dataclass
from pathlib import Path

# Specify delays are the Liberty entry at this slew and load index of each table
SLEW_INDEX = 2
LOAD_INDEX = 2
LIBERTY = "lib/sumvane_pfscl_typ_1p20V_25C.lib"

# Timing checks are the middle entry of each 3 by 3 constraint table and of each pulse-width row
CHECK_INDEX = 1


class VerilogError(RuntimeError):
    pass


@dataclass(frozen=True)
class PathDelay:
    """One module path: input to output, its Liberty condition, and rise and fall delays in ns."""

    input: str
    output: str
    when: str
    rise: float
    fall: float


@dataclass(frozen=True)
class EdgePath:
    """A path from an edge of an input (rising_edge, clear) with its rise and fall delays in ns."""

    input: str
    output: str
    kind: str
    rise: float
    fall: float
    data: str = ""


@dataclass(frozen=True)
class Limit:
    """A timing check of a sequential cell in ns: setup and hold, recovery and removal, or a pulse width."""

    task: str
    reference: str
    data: str
    values: tuple


def condition(when):
    """A Liberty condition (A&!B) as a Verilog expression."""
    return " && ".join(term.strip() for term in when.split("&"))


def specify(delays):
    from .characterise.tables import LOADS_PF, SLEWS_NS

    lines = [f"    // typ_1p20V_25C Liberty entries at input slew {SLEWS_NS[SLEW_INDEX]:g} ns and load "
             f"{LOADS_PF[LOAD_INDEX]:g} pF",
             "    specify"]
    for delay in delays:
        path = f"({delay.input} => {delay.output}) = ({delay.rise:.3f}, {delay.fall:.3f});"
        lines.append(f"        if ({condition(delay.when)}) {path}" if delay.when else f"        {path}")
    lines.append("    endspecify")
    return lines


def entry(tables, kind, cell, what, rows=SLEW_INDEX, column=LOAD_INDEX):
    try:
        return tables[kind][rows][column]
    except (KeyError, IndexError):
        raise VerilogError(f"{cell.name}: the {what} has no {kind} entry at [{rows}][{column}]") from None


def edge_paths(cell, library):
    """Delays of a sequential cell's arcs: plain, from the enable or clock edge, and from the clear."""
    from .characterise import liberty

    found = []
    for output, related, when, tables in liberty.cell_timing(library, cell.name):
        kind = liberty.timing_type(library, cell.name, output, related)
        what = f"{kind} timing of {related} to {output}"
        fall = entry(tables, "cell_fall", cell, what)
        rise = fall if kind == "clear" else entry(tables, "cell_rise", cell, what)
        data = cell.storage.get("data_in", cell.storage.get("next_state", ""))
        found.append(EdgePath(related, output, kind, rise, fall, data))
    return found


def limits(cell, library):
    """Timing checks of a sequential cell, each from its own table."""
    from .characterise import liberty

    groups = {}
    for pin, related, kind, tables in liberty.cell_checks(library, cell.name):
        groups[pin, related, kind] = tables
    edges = {"rising": "posedge", "falling": "negedge"}
    found = []
    for (pin, related, kind), tables in groups.items():
        if kind.startswith("setup_"):
            hold = groups.get((pin, related, kind.replace("setup_", "hold_")))
            if hold is None:
                raise VerilogError(f"{cell.name}: {pin} has a {kind} group and no hold group to pair it with")
            clock = f"{edges[kind.split('_')[1]]} {related}"
            for table, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                if table in tables:
                    what = f"{kind} and hold of {pin}"
                    found.append(Limit("setuphold", clock, f"{edge} {pin}",
                                       (entry(tables, table, cell, what, CHECK_INDEX, CHECK_INDEX),
                                        entry(hold, table, cell, what, CHECK_INDEX, CHECK_INDEX))))
        elif kind.startswith("recovery_"):
            removal = groups.get((pin, related, kind.replace("recovery_", "removal_")))
            if removal is None:
                raise VerilogError(f"{cell.name}: {pin} has a {kind} group and no removal group to pair it with")
            clock = f"{edges[kind.split('_')[1]]} {related}"
            for table, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                if table in tables:
                    what = f"{kind} and removal of {pin}"
                    found.append(Limit("recrem", f"{edge} {pin}", clock,
                                       (entry(tables, table, cell, what, CHECK_INDEX, CHECK_INDEX),
                                        entry(removal, table, cell, what, CHECK_INDEX, CHECK_INDEX))))
        elif kind == "min_pulse_width":
            for table, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                if table in tables:
                    value = entry(tables, table, cell, f"pulse width of {pin}", 0, CHECK_INDEX)
                    found.append(Limit("width", f"{edge} {pin}", "", (value,)))
    return found


def sequential_specify(paths, checks):
    from .characterise.sequential import CONSTRAINT_SLEWS_NS
    from .characterise.tables import LOADS_PF, SLEWS_NS

    slew = CONSTRAINT_SLEWS_NS[CHECK_INDEX]
    lines = [f"    // typ_1p20V_25C Liberty entries: delays at input slew {SLEWS_NS[SLEW_INDEX]:g} ns and load "
             f"{LOADS_PF[LOAD_INDEX]:g} pF, checks at slews of {slew:g} ns",
             "    specify"]
    for path in paths:
        if path.kind == "rising_edge":
            lines.append(f"        (posedge {path.input} => ({path.output} +: {path.data})) = ({path.rise:.3f}, {path.fall:.3f});")
        elif path.kind == "clear":
            lines.append(f"        (negedge {path.input} => ({path.output} +: 1'b0)) = "
                         f"({path.fall:.3f}, {path.fall:.3f});")
        else:
            lines.append(f"        ({path.input} => {path.output}) = ({path.rise:.3f}, {path.fall:.3f});")
    for check in checks:
        values = ", ".join(f"{value:.3f}" for value in check.values)
        events = ", ".join(event for event in (check.reference, check.data) if event)
        lines.append(f"        ${check.task}({events}, {values});")
    lines.append("    endspecify")
    return lines


def delays(cell, library):
    """Path delays of a cell from a parsed Liberty library, at the stated table entry."""
    from .characterise import liberty

    found = []
    for output, related, when, tables in liberty.cell_timing(library, cell.name):
        try:
            rise = tables["cell_rise"][SLEW_INDEX][LOAD_INDEX]
            fall = tables["cell_fall"][SLEW_INDEX][LOAD_INDEX]
        except (KeyError, IndexError):
            raise VerilogError(f"{cell.name}: the timing of {related} to {output} has no cell_rise and cell_fall "
                               f"entry at slew index {SLEW_INDEX} and load index {LOAD_INDEX}") from None
        found.append(PathDelay(related, output, when, rise, fall))
    return found


def read_delays(cells, path=None):
    """Path delays by cell name from the built Liberty file of the typical corner."""
    from . import views
    from .characterise import liberty

    path = Path(path) if path is not None else views.built(LIBERTY)
    if not any(cell.function for cell in cells):
        return {}
    if not path.is_file():
        raise VerilogError(f"{path} is missing; run 'python -m sumvane characterise' first, "
                           "since the specify delays come from it")
    try:
        library = liberty.read(path)
        found = {}
        named = {group.arguments[0] for group in library.all("cell") if group.arguments}
        for cell in cells:
            if cell.function and cell.name not in named:
                raise VerilogError(f"{path} has no cell {cell.name}; characterise it first "
                                   f"(python -m sumvane characterise {cell.name})")
            if getattr(cell, "storage", None):
                found[cell.name] = (edge_paths(cell, library), limits(cell, library))
            elif cell.function:
                found[cell.name] = delays(cell, library)
        return found
    except liberty.LibertyError as error:
        raise VerilogError(f"{path}: {error}") from None


def module(cell, path_delays=()):
    """A behavioural model; the supply and bias pins appear under USE_POWER_PINS."""
    ports = [*cell.outputs, *cell.inputs]
    # a cell that drives VBN lists it once, as its output
    supplies = [port for port in ("VBN", "VDD", "VSS") if port not in ports]
    lines = [
        f"// {cell.name}: PFSCL cell, behavioural model",
        "// Generated by sumvane from the cell topology"
        + (" and the typical Liberty file" if path_delays else "")
        + " (python -m sumvane verilog); do not edit.",
        "`timescale 1ns/1ps",
        "`default_nettype none",
        f"module {cell.name} (",
    ]
    lines += [f"    {port}," for port in ports[:-1]] + [f"    {ports[-1]}"]
    lines += [
        "`ifdef USE_POWER_PINS",
        f"    , {', '.join(supplies)}",
        "`endif",
        ");",
    ]
    lines += [f"    output wire {port};" for port in cell.outputs]
    lines += [f"    input wire {port};" for port in cell.inputs]
    lines += ["`ifdef USE_POWER_PINS", *[f"    inout wire {port};" for port in supplies], "`endif"]
    if getattr(cell, "storage", None):
        lines += storage(cell)
        if path_delays:
            lines += sequential_specify(*path_delays)
        lines += ["endmodule", "`default_nettype wire"]
        return "\n".join(lines) + "\n"
    for output, expression in cell.function.items():
        lines.append(f"    assign {output} = {expression};")
    if path_delays:
        lines += specify(path_delays)
    lines += ["endmodule", "`default_nettype wire"]
    return "\n".join(lines) + "\n"


def storage(cell):
    """The latch or flip-flop of a sequential cell and its output."""
    kind = cell.storage["kind"]
    output = cell.outputs[0]
    state = cell.function[output]
    lines = [f"    reg {state};", f"    assign {output} = {state};"]
    if kind == "latch":
        enable, data = cell.storage["enable"], cell.storage["data_in"]
        lines += [f"    always @({enable} or {data})", f"        if ({enable}) {state} <= {data};"]
    elif kind == "ff":
        clock, data, clear = cell.storage["clocked_on"], cell.storage["next_state"], cell.storage["clear"]
        if clock.startswith("!") or not clear.startswith("!"):
            raise VerilogError(f"{cell.name}: only a flip-flop on the rising clock with an active-low clear is "
                               "written")
        lines += [f"    always @(posedge {clock} or negedge {clear[1:]})",
                  f"        if (!{clear[1:]}) {state} <= 1'b0;",
                  f"        else {state} <= {data};"]
    else:
        raise VerilogError(f"{cell.name}: no model of storage of the kind {kind!r}")
    return lines


def write(cell, folder="verilog", path_delays=()):
    path = Path(folder) / f"{cell.name}.v"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(module(cell, path_delays))
    return path
