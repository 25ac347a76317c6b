#!/usr/bin/env python3
# Delay of a path of seven PFSCL cells: ngspice on the extracted cells against OpenSTA
# on the Liberty files, for the figures of the characterisation guide (Measurement).
# Outside CI: make path-sta, after the design, schematic and layout steps.
#
# The path is pfscl_buf_1, pfscl_xor2_1 with B at 0, pfscl_buf_1, pfscl_xor2_1 with B
# at 1, pfscl_buf_1, pfscl_xor2_1 with B at 1 and pfscl_buf_1, each output on the next
# cell's A, with 5 fF on the last output. In ngspice VBN comes from pfscl_bias with the
# rest of the 32 tails of its segment, A is a straight ramp between the drive levels,
# and the delay runs from A's 50% point to the last output's last crossing of the middle
# of its own start and end voltages, as in a table entry. Each run is made again with
# half the time step. OpenSTA reads the same path as Verilog with the corner's Liberty
# file, B fixed by set_case_analysis.

import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sumvane import extract, spice  # noqa: E402
from sumvane.characterise import decks, measure, tables  # noqa: E402

BUILD = ROOT / "build"
FOLDER = BUILD / "path"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
SLEWS_NS = (0.05, 0.4)
EDGES = ("rise", "fall")
LOAD_PF = 0.005
BIAS = "pfscl_bias"
BUFFER = "pfscl_buf_1"
GATE = "pfscl_xor2_1"

# (cell, level of B) in order from the input; B is None for the buffer
PATH = ((BUFFER, None), (GATE, 0), (BUFFER, None), (GATE, 1), (BUFFER, None), (GATE, 1), (BUFFER, None))

# Stages in series in each cell, for the run's length. Each stage has one tail on VBN,
# and the fixture's stacks make up the 32 tails of the segment.
STAGES = {BUFFER: 1, GATE: 2}
SEGMENT_TAILS = 32

ARRIVAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$", re.M)


class PathError(RuntimeError):
    pass


@dataclass(frozen=True)
class Result:
    corner: str
    slew: float
    edge: str
    spice_ns: float
    half_step_ns: float
    sta_ns: float

    @property
    def share(self):
        """How much more delay OpenSTA gives than ngspice, in percent."""
        return 100.0 * (self.sta_ns / self.spice_ns - 1.0)


def nets():
    """Input and output net of every cell of the path, from A to X."""
    names = ["A", *[f"N{index}" for index in range(1, len(PATH))], "X"]
    return list(zip(names[:-1], names[1:]))


def deck(setting, gate_netlist, edge, slew, step, stop):
    """ngspice deck of the path on the extracted netlists, writing path.txt."""
    levels = setting.levels
    lines = decks.head(f"path of {len(PATH)} cells: A {edge} at slew {slew:g} ns at {setting.corner.name}", setting)
    lines.append(f'.include "{Path(gate_netlist).resolve()}"')
    for index, ((cell, side), (net_in, net_out)) in enumerate(zip(PATH, nets()), start=1):
        if side is None:
            lines.append(f"X{index} {net_in} {net_out} VBN VDD VSS {cell}")
        else:
            lines.append(f"X{index} {net_in} B{side} {net_out} VBN VDD VSS {cell}")
    lines.append(f"VB0 B0 0 {levels.high_zero:.6g}")
    lines.append(f"VB1 B1 0 {levels.low_one:.6g}")
    point = tables.Point(slew, LOAD_PF)
    lines.append(f"VA A 0 PWL({decks.pwl(decks.ramp(levels, edge, point))})")
    lines.append(f"CLOAD X 0 {LOAD_PF * 1e-12:.6g}")
    vectors = "v(A) v(X) i(VA) i(VDD)"
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {vectors}",
              f"tran {step * 1e-9:.4e} {stop * 1e-9:.6e} 0 {step * 1e-9:.4e}",
              f"wrdata path.txt {vectors}", ".endc", ".end", ""]
    return "\n".join(lines)


def spice_delay(setting, gate_netlist, edge, slew, step, folder):
    """Path delay in ns from one ngspice run."""
    point = tables.Point(slew, LOAD_PF)
    stop = point.run_length(sum(STAGES[cell] for cell, _ in PATH))
    folder = Path(folder)
    (folder / "path.txt").unlink(missing_ok=True)
    spice.run(deck(setting, gate_netlist, edge, slew, step, stop), folder, "path")
    run = measure.read(folder / "path.txt", "A", ["X"])
    found = measure.edge(run, "X", setting.vdd, LOAD_PF, tables.EDGE_START_NS, setting.levels.swing)
    return found.delay


def verilog():
    """The path as a Verilog netlist for OpenSTA."""
    lines = ["// path of seven PFSCL cells; written by benches/path_sta.py",
             "module path7 (A, B0, B1, X);", "  input A, B0, B1;", "  output X;"]
    inner = [net for net, _ in nets()[1:]]
    lines.append(f"  wire {', '.join(inner)};")
    for index, ((cell, side), (net_in, net_out)) in enumerate(zip(PATH, nets()), start=1):
        pins = [f".A({net_in})"]
        if side is not None:
            pins.append(f".B(B{side})")
        pins.append(f".X({net_out})")
        lines.append(f"  {cell} u{index} ({', '.join(pins)});")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def sta_script(liberty, netlist, edge, slew):
    return "\n".join([
        f"read_liberty {Path(liberty).resolve()}",
        f"read_verilog {Path(netlist).resolve()}",
        "link_design path7",
        "set_case_analysis 0 [get_ports B0]",
        "set_case_analysis 1 [get_ports B1]",
        f"set_input_transition {slew:g} [get_ports A]",
        f"set_load {LOAD_PF:g} [get_ports X]",
        f"report_checks -unconstrained -path_delay max -{edge}_from [get_ports A] -to [get_ports X] "
        "-fields {slew cap input_pins} -digits 4",
        "",
    ])


def arrival(report):
    """The data arrival time of the one path in an OpenSTA report, in ns."""
    found = ARRIVAL.findall(report)
    if len(found) != 1:
        raise PathError(f"the OpenSTA report gives {len(found)} data arrival times, not one:\n{report[-2000:]}")
    return float(found[0])


def sta_delay(liberty, edge, slew, folder):
    """Path delay in ns from OpenSTA."""
    binary = shutil.which("sta")
    if binary is None:
        raise PathError("sta is not on PATH, so the path cannot be timed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "path7.v"
    netlist.write_text(verilog())
    script = folder / "path.tcl"
    script.write_text(sta_script(liberty, netlist, edge, slew))
    result = subprocess.run([binary, "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True)
    report = result.stdout + result.stderr
    (folder / "sta.txt").write_text(report)
    if result.returncode != 0 or re.search(r"^(Error|Warning)", report, re.M):
        raise PathError(f"OpenSTA on {script} failed or warned (exit {result.returncode}):\n{report[-2000:]}")
    return arrival(report)


def span(results, edge):
    """The results of an input edge with the least and the greatest share."""
    found = [result for result in results if result.edge == edge]
    if not found:
        raise PathError(f"no result for a {edge} input")
    return (min(found, key=lambda result: result.share), max(found, key=lambda result: result.share))


def stacks():
    """Tails that the fixture's stacks add so that VBN serves a whole segment."""
    return SEGMENT_TAILS - sum(STAGES[cell] for cell, _ in PATH)


def main():
    # the configuration names its includes from the project's root
    os.chdir(ROOT)
    netlists = {}
    for name in (BIAS, BUFFER, GATE):
        netlists[name] = extract.run(name, BUILD / "gds", BUILD / "views" / "cells", FOLDER / "extracted")
    count = stacks()
    results = []
    for corner in CORNERS:
        setting = decks.segment(decks.setting(corner, netlists[BUFFER], netlists[BIAS]), count)
        liberty = ROOT / "lib" / f"sumvane_pfscl_{corner}.lib"
        for slew in SLEWS_NS:
            step = tables.Point(slew, LOAD_PF).max_step
            for edge in EDGES:
                folder = FOLDER / f"{corner}_{slew:g}_{edge}"
                figures = [spice_delay(setting, netlists[GATE], edge, slew, each, folder / name)
                           for each, name in ((step, "step"), (step / 2, "half"))]
                results.append(Result(corner, slew, edge, *figures, sta_delay(liberty, edge, slew, folder / "sta")))
                last = results[-1]
                print(f"{corner} slew {slew:g} ns A {edge}: ngspice {last.spice_ns:.4f} ns "
                      f"(half step {last.half_step_ns:.4f}), OpenSTA {last.sta_ns:.4f} ns, "
                      f"{last.share:+.1f}%", flush=True)
    for edge in EDGES:
        least, worst = span(results, edge)
        print(f"A {edge}: OpenSTA gives {least.share:.1f}% to {worst.share:.1f}% more delay than ngspice "
              f"(greatest at {worst.corner}, slew {worst.slew:g} ns)")
    moved = max(abs(result.half_step_ns - result.spice_ns) for result in results)
    print(f"half the time step moved an ngspice delay by at most {moved * 1e3:.2f} ps")


if __name__ == "__main__":
    try:
        main()
    except (PathError, extract.ExtractError, decks.DeckError, measure.MeasureError, spice.SpiceError) as error:
        print(f"path_sta: {error}", file=sys.stderr)
        sys.exit(1)
