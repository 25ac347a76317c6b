# Command line

import argparse
import json
import sys
import time
from dataclasses import asdict
from pathlib import Path

from . import cells, kit, views
from .cells.bias import BiasSizes

BUILD = Path("build")
SIZES = BUILD / "design" / "sizes.json"
SIZES_COMMITTED = Path("design") / "sizes.toml"
MISMATCH_REPORT = Path("doc") / "mismatch.rst"


def log(message):
    print(f"sumvane: {message}", flush=True)


def load_sizes():
    """Stage sizes and pfscl_bias sizes of the last design step."""
    if not SIZES.is_file():
        raise SystemExit(f"sumvane: {SIZES} is missing; run 'python -m sumvane design' first")
    try:
        data = json.loads(SIZES.read_text())
        return cells.StageSizes(**data["stage"]), BiasSizes(**data["bias"])
    except (TypeError, ValueError, KeyError) as error:
        raise SystemExit(f"sumvane: {SIZES} is garbled ({error}); run 'python -m sumvane design' again")


def save_sizes(result):
    SIZES.parent.mkdir(parents=True, exist_ok=True)
    SIZES.write_text(json.dumps({"stage": asdict(result.sizes), "bias": asdict(result.bias)}, indent=1) + "\n")
    log(f"stage and bias sizes written to {SIZES}")


def fit(devices):
    kit.kit_dir()
    log("fitting device parameters at every corner")
    fits = devices.fit_all(BUILD / "fit")
    log(f"wrote {devices.write_report(fits, views.built('doc/devices.rst'))}")
    return fits


def step_design(arguments):
    """The cheap steps again, checked against the committed search, and the committed sizes."""
    from . import bias, design, devices
    from .design import sizes

    fits = fit(devices)
    committed = sizes.read(SIZES_COMMITTED)
    log(f"running the design procedure on the sizes of {SIZES_COMMITTED} (commit {committed[0]})")
    report = views.built("doc/design.rst")
    try:
        result = design.rebuild(fits, committed, folder=BUILD / "design")
    except design.DesignError as error:
        # report what was worked out, then stop on the refusal
        if error.design is not None:
            design.write_report(error.design, report, folder=BUILD / "design" / "report")
            log(f"wrote {report} with the refusal")
        raise
    log(f"wrote {design.write_report(result, report, folder=BUILD / 'design' / 'report')}")
    save_sizes(result)
    log(f"wrote {bias.write(result.sizes, views.built(str(bias.PATH)))}")


def step_size(arguments):
    """The whole procedure with the mismatch search; writes the committed sizes and the step's page."""
    from . import design, devices
    from .design import sizes

    fits = fit(devices)
    revision = sizes.commit()
    log(f"running the design procedure with the mismatch search at commit {revision}")
    started = time.monotonic()
    try:
        result = design.design(fits, folder=BUILD / "size")
    except design.DesignError as error:
        # report what was worked out, then stop on the refusal
        if error.design is not None:
            log(f"wrote {design.write_mismatch(error.design, MISMATCH_REPORT, revision)} with the refusal")
            design.write_report(error.design, BUILD / "size" / "design.rst", folder=BUILD / "size" / "report")
            log(f"wrote {BUILD / 'size' / 'design.rst'} with the refusal")
        raise
    log(f"mismatch search and final check took {time.monotonic() - started:.0f} s")
    log(f"wrote {design.write_mismatch(result, MISMATCH_REPORT, revision)}")
    log(f"wrote {sizes.write(result.start, result.sizes, result.bias, SIZES_COMMITTED, revision)}")


def library_cells(names):
    stage, bias = load_sizes()
    return [cells.build(name, stage, bias) for name in names]


def step_schematic(arguments):
    for cell in library_cells(arguments.cells):
        log(f"wrote {cells.write_schematic(cell, views.built('cells'))}")


def step_verilog(arguments):
    from . import verilog

    found = library_cells(arguments.cells)
    delays = verilog.read_delays(found)
    for cell in found:
        log(f"wrote {verilog.write(cell, views.built('verilog'), delays.get(cell.name, ()))}")


def step_layout(arguments):
    from . import layout

    for cell in library_cells(arguments.cells):
        started = time.monotonic()
        paths = layout.draw(cell, BUILD)
        log(f"drew {cell.name} in {time.monotonic() - started:.1f} s: {paths['gds']}")
    log(f"wrote {layout.write_library_lef(cells.CELLS, BUILD, views.built('lef/sumvane_pfscl.lef'))}")


def step_characterise(arguments):
    """Liberty files of the named cells and pfscl_bias, from their extracted netlists."""
    from . import characterise, extract

    kit.kit_dir()
    names = [name for name in cells.CELLS if name in arguments.cells or name == characterise.BIAS]
    folder = BUILD / "characterise"
    netlists = {}
    for name in names:
        netlists[name] = extract.run(name, BUILD / "gds", views.built("cells"), folder / "extracted")
        log(f"extracted {netlists[name]}")
    # take the areas from this build's LEF, never from the committed one, which may be older
    lef = views.built("lef/sumvane_pfscl.lef")
    if not lef.is_file():
        raise RuntimeError(f"{lef} is missing; run 'python -m sumvane layout' first")
    corners = arguments.corner or list(characterise.CORNERS)
    started = time.monotonic()
    paths = characterise.write(library_cells(names), corners, netlists, lef, views.built("lib"), folder=folder,
                               workers=arguments.workers, log=log)
    for path in paths:
        log(f"wrote {path}")
    log(f"characterised {', '.join(names)} at {', '.join(corners)} in {time.monotonic() - started:.1f} s")


def step_all(arguments):
    step_design(arguments)
    step_schematic(arguments)
    step_layout(arguments)
    step_loop(arguments)
    step_characterise(arguments)
    step_verilog(arguments)


def step_commit(arguments):
    for path in views.commit(arguments.cells):
        log(f"refreshed {path}")


def step_describe(arguments):
    """Build a cell from a description: schematic, Verilog, layout and LEF under build/described."""
    from . import layout, verilog
    from .cells import description

    folder = BUILD / "described"
    sizes, _ = load_sizes()
    for path in arguments.cells:
        cell = description.cell(description.load(path), sizes)
        log(f"wrote {cells.write_schematic(cell, folder / 'cells')}")
        log(f"wrote {verilog.write(cell, folder / 'verilog')}")
        started = time.monotonic()
        paths = layout.draw(cell, folder)
        log(f"drew {cell.name} from {path} in {time.monotonic() - started:.1f} s: {paths['gds']}, "
            f"{paths['width_um']:.2f} um wide")
        log(f"wrote {layout.write_library_lef([cell.name], folder, folder / 'lef' / 'described.lef')}")


def step_loop(arguments):
    from . import extract, loop

    kit.kit_dir()
    sizes, bias = load_sizes()
    started = time.monotonic()

    # the drawn cell, matched against the schematic of this build
    netlist = extract.run(loop.CELL, BUILD / "gds", views.built("cells"), BUILD / "loop" / "extracted")
    log(f"extracted {netlist}")
    results = loop.sweep(sizes, BUILD / "loop", log=log, bias_sizes=bias, netlist=loop.read_extracted(netlist))
    log(f"wrote {loop.write_report(results, sizes, views.built('doc/bias_loop.rst'), bias)} "
        f"in {time.monotonic() - started:.1f} s")
    tails, corner = loop.check_margin(results)
    log(f"least phase margin {results[tails, corner].phase_margin:.1f} degrees, at {corner} with {tails} tails")


STEPS = {
    "design": step_design,
    "size": step_size,
    "schematic": step_schematic,
    "verilog": step_verilog,
    "layout": step_layout,
    "all": step_all,
    "commit": step_commit,
    "describe": step_describe,
    "loop": step_loop,
    "characterise": step_characterise,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sumvane", description="Build the Sumvane PFSCL library.")
    parser.add_argument("step", choices=sorted(STEPS))
    parser.add_argument("cells", nargs="*", default=None,
                        help="library cells (every cell if none), or cell descriptions for describe")
    parser.add_argument("--corner", action="append", choices=[corner.name for corner in kit.CORNERS],
                        help="characterise: a corner to characterise (every corner of the Liberty files if none)")
    parser.add_argument("--workers", type=int, default=None,
                        help="characterise: ngspice processes at a time (default: one per core)")
    arguments = parser.parse_args(argv)
    if arguments.step == "describe":
        if not arguments.cells:
            parser.error("describe needs one or more cell descriptions (TOML)")
    else:
        arguments.cells = arguments.cells or list(cells.CELLS)
        for name in arguments.cells:
            try:
                cells.lookup(name)
            except cells.UnknownCell as error:
                parser.error(str(error))
    try:
        STEPS[arguments.step](arguments)
    except (kit.KitError, RuntimeError, ValueError) as error:
        print(f"sumvane: {error}", file=sys.stderr)
        return 1
    return 0
