# Loop gain of pfscl_bias

import math
import textwrap
import warnings
from dataclasses import dataclass, replace
from pathlib import Path

import numpy

from . import bias, cells, kit, spice
from .cells import bias as bias_topology
from .cells.bias import FANOUT_LEAST, FANOUT_TAILS, BiasSizes
from .cells.topology import tail_fingers

CELL = "pfscl_bias"
OPEN = "pfscl_bias_open"
BREAK = "G"
FANOUTS = (FANOUT_LEAST, FANOUT_TAILS)
DATA = "loop.txt"

# The inductor closes the loop for the operating point and opens it for AC.
# The injection capacitor shorts the AC source onto the replica tail's gate.
BREAK_HENRY = 1e9
INJECTION_FARAD = 1.0

START_HZ = 1.0
STOP_HZ = 10e9
POINTS_PER_DECADE = 40
LEAST_POINTS = 20

# Reader limits. The phase of T at the first point must lie within
# DC_PHASE_LIMIT of 0, or the loop is not negative feedback as read. The
# dominant pole must lie FLAT_DECADES above the first point, or that point is
# not yet the DC gain.
DC_PHASE_LIMIT = 10.0
FLAT_DECADES = 1.0

# Replica error allowed at the operating point before the loop is measured
SETTLE_LIMIT = 0.01

# Least phase margin at any corner and fan-out
PHASE_MARGIN_LEAST = 60.0


class LoopError(RuntimeError):
    pass


@dataclass(frozen=True)
class LoopFigures:
    dc_gain_db: float
    unity_gain_mhz: float
    phase_margin: float
    dominant_pole_khz: float
    second_pole_mhz: float


def replica_tails(cell):
    """The replica's tail transistors, every one with its gate on VBN."""
    tails = bias_topology.replica_tails(cell)
    if not tails:
        raise LoopError(f"{cell.name} has no replica tail")
    for tail in tails:
        if tail.gate != "VBN":
            raise LoopError(f"{cell.name}: replica tail {tail.name} has its gate on {tail.gate}, not VBN")
    return tails


def open_subckt(cell):
    """The bias cell with the replica tails' gates on BREAK, brought out as a port."""
    tails = replica_tails(cell)
    devices = [replace(device, gate=BREAK) if device in tails else device for device in cell.devices]
    lines = [f".subckt {OPEN} VBN VDD VSS {BREAK}"]
    lines += [device.spice() for device in devices]
    lines.append(f".ends {OPEN}")
    return "\n".join(lines) + "\n"


def circuit_lines(corner, sizes, tails, bias_sizes=None):
    """Supply, open bias cell, break and fan-out, without analyses.

    Every tail on VBN is one of a two-level stack at its own operating point, because a tail
    with its drain on VSS has about 40% more gate capacitance than one in saturation, which
    lowers the dominant pole and overstates the phase margin. The replica's own tails hang on
    G once the loop is broken, so VBN carries a copy of each replica stack in their place.
    """
    cell = cells.build(CELL, sizes, bias_sizes)
    count = tails + len(replica_tails(cell))
    return [
        # the divider only sets REF, which is outside the loop, so its typical section serves
        spice.header(corner, resistors=True).rstrip(),
        open_subckt(cell).rstrip(),
        bias.stack(sizes).rstrip(),
        f"VSUPPLY VDD 0 {corner.vdd:g}",
        "VGROUND VSS 0 0",
        f"XB VBN VDD VSS {BREAK} {OPEN}",
        f"LBREAK VBN {BREAK} {BREAK_HENRY:g}",
        f"CINJECT {BREAK} INJECT {INJECTION_FARAD:g}",
        "VINJECT INJECT 0 DC 0 AC 1",
        *[f"XFAN{index} FAN{index} VBN VDD VSS {bias.STACK}" for index in range(1, count + 1)],
    ]


def deck(corner, sizes, tails, bias_sizes=None):
    """AC deck that writes T = -v(VBN)/v(G) to DATA."""
    return "\n".join([
        f"* loop gain of {CELL} at {corner.name} with {tails} tails",
        *circuit_lines(corner, sizes, tails, bias_sizes),
        ".control",
        "op",
        "let replica_error = v(xb.r) - v(xb.ref)",
        "print replica_error",
        f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
        "let t = -v(vbn)/v(g)",
        f"wrdata {DATA} t",
        ".endc",
        ".end",
        "",
    ])


def read_transfer(path):
    """Frequency and complex T from an ngspice wrdata file of one complex vector."""
    path = Path(path)
    try:
        # an empty file only warns, and the shape check below refuses it
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise LoopError(f"cannot read the loop data {path}: {error}") from error
    if data.shape[1] != 3 or data.shape[0] < LEAST_POINTS:
        raise LoopError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, "
                        f"not {LEAST_POINTS} or more rows of frequency, real and imaginary part")
    frequency = data[:, 0]
    if not numpy.all(numpy.isfinite(data)) or frequency[0] <= 0 or numpy.any(numpy.diff(frequency) <= 0):
        raise LoopError(f"{path} is garbled: frequencies must rise from above 0 and every value be finite")
    return frequency, data[:, 1] + 1j * data[:, 2]


def falling_crossing(frequency, values, level, what, unit):
    """Frequency where values first fall through level, interpolated in log f."""
    below = numpy.nonzero(values < level)[0]
    if below.size == 0 or below[0] == 0:
        state = "never falls" if below.size == 0 else "is already"
        raise LoopError(f"no {what}: the loop gain {state} below {level:.4g} {unit} "
                        f"between {frequency[0]:g} Hz and {frequency[-1]:g} Hz")
    index = below[0]
    x0, x1 = math.log10(frequency[index - 1]), math.log10(frequency[index])
    y0, y1 = values[index - 1], values[index]
    return float(10 ** (x0 + (level - y0) * (x1 - x0) / (y1 - y0)))


def at(frequency, values, point):
    return float(numpy.interp(math.log10(point), numpy.log10(frequency), values))


def loop_figures(frequency, transfer):
    """DC gain, unity-gain frequency, phase margin and both poles of one loop gain T."""
    gain = 20 * numpy.log10(numpy.abs(transfer))
    phase = numpy.degrees(numpy.unwrap(numpy.angle(transfer)))

    # check the sign convention at the first point
    if abs(phase[0]) > DC_PHASE_LIMIT:
        raise LoopError(f"phase of T is {phase[0]:.1f} degrees at {frequency[0]:g} Hz, not within "
                        f"{DC_PHASE_LIMIT:g} of 0, so T = -v(VBN)/v(G) is not a negative-feedback loop")

    # read the dominant pole against the first point
    dc_gain = float(gain[0])
    dominant = falling_crossing(frequency, gain, dc_gain - 3.0, "dominant pole", "dB")
    if dominant < frequency[0] * 10 ** FLAT_DECADES:
        raise LoopError(f"dominant pole at {dominant:.4g} Hz is within {FLAT_DECADES:g} decade of the first "
                        f"point ({frequency[0]:g} Hz), which is then no DC gain")

    # read unity gain and the -135 degree point
    unity = falling_crossing(frequency, gain, 0.0, "unity gain", "dB")
    second = falling_crossing(frequency, phase, -135.0, "second pole", "degrees")
    return LoopFigures(
        dc_gain_db=dc_gain,
        unity_gain_mhz=unity / 1e6,
        phase_margin=180.0 + at(frequency, phase, unity),
        dominant_pole_khz=dominant / 1e3,
        second_pole_mhz=second / 1e6,
    )


def measure(corner, sizes, tails, folder, bias_sizes=None):
    """Loop figures of the bias cell at one corner and fan-out."""
    folder = Path(folder)
    data = folder / DATA
    data.unlink(missing_ok=True)
    output = spice.run(deck(corner, sizes, tails, bias_sizes), folder, name="loop")
    error = spice.figures(output, ["replica_error"])["replica_error"]
    if abs(error) > SETTLE_LIMIT:
        raise LoopError(f"{corner.name}, {tails} tails: the replica settles {error * 1e3:.1f} mV from REF, "
                        f"so the loop has not started")
    return loop_figures(*read_transfer(data))


def sweep(sizes, folder, fanouts=FANOUTS, corners=kit.CORNERS, log=print, bias_sizes=None):
    """Loop figures by (fan-out, corner name)."""
    results = {}
    for tails in fanouts:
        for corner in corners:
            log(f"loop gain at {corner.name} with {tails} tails")
            results[tails, corner.name] = measure(corner, sizes, tails, Path(folder) / f"{corner.name}_{tails}",
                                                  bias_sizes)
    return results


def table(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    lines += [" ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    lines.append(rule)
    return "\n".join(lines)


def check_margin(results, least=PHASE_MARGIN_LEAST):
    """The least phase margin of the sweep; under least at any fan-out and corner stops the build."""
    tails, corner = min(results, key=lambda key: results[key].phase_margin)
    margin = results[tails, corner].phase_margin
    if margin < least:
        raise LoopError(f"the bias loop's phase margin is {margin:.1f} degrees at {corner} with {tails} tails, "
                        f"under {least:g}")
    return tails, corner


def report(results, sizes, bias_sizes=None):
    bias_sizes = bias_sizes or BiasSizes()
    fanouts = sorted({tails for tails, _ in results})
    corners = [corner.name for corner in kit.CORNERS if any(name == corner.name for _, name in results)]
    worst_tails, worst_corner = min(results, key=lambda key: results[key].phase_margin)
    worst = results[worst_tails, worst_corner].phase_margin
    paragraphs = [
        "This page is generated by ``python -m sumvane loop`` from the schematic of pfscl_bias at the stage "
        "sizes and bias sizes of the design step (build/design/sizes.json). Do not edit it. Run the command again whenever "
        "the stage sizes or the bias cell change.",

        f"pfscl_bias holds a replica of the two-level stack, {bias_sizes.replicas} unit stacks in parallel, "
        "held one swing below VDD. Its amplifier compares the replica's output R with REF from the divider "
        "and drives VBN, which sets the current of the replica's tails and of every tail in the row segment. "
        f"One bias cell serves {FANOUT_TAILS} drive-1 tails. The "
        "tails' gates are most of the capacitance on VBN, which sets the dominant pole, so the phase margin "
        f"falls with the fan-out. It is therefore also given at {FANOUT_LEAST} tails, the least fan-out "
        "that the cell is stated for.",

        f"The least phase margin is {worst:.1f} degrees, at {worst_corner} with {worst_tails} tails. The build "
        f"stops when it falls under {PHASE_MARGIN_LEAST:g} degrees at any corner and fan-out.",
    ]
    method = [
        "The loop is broken at the gates of the replica's tails (G) and nowhere else. An inductor of "
        f"{BREAK_HENRY / 1e9:g} GH from VBN to G closes the loop for the operating point, and AC is injected "
        f"at G through a capacitor of {INJECTION_FARAD:g} F. VBN is loaded with the fan-out, and with "
        f"{bias_sizes.replicas} more in place of the replica's own tails, whose gates hang on G once the loop "
        "is broken. Each is a two-level stack like a replica stack, with a drive-1 tail "
        f"(w = {sizes.w_tail:.3f} um, l = {sizes.l_tail:.3f} um, {tail_fingers(sizes.w_tail)} fingers) in "
        "saturation, as the gates' tails are. A tail with its drain and source on VSS has about 40% more "
        "gate capacitance and would overstate the phase margin.",

        "The loop gain is T = -v(VBN)/v(G). It is positive at low frequency for negative feedback, and a "
        f"phase of T more than {DC_PHASE_LIMIT:g} degrees from 0 at the first point stops the run. The phase "
        "margin is 180 degrees plus the phase of T at the unity-gain frequency. The dominant pole is the "
        "-3 dB point. The second pole is estimated where the phase of T reaches -135 degrees, which lies "
        "close to it while the poles are far apart.",

        f"The sweep runs from {START_HZ:g} Hz to {STOP_HZ / 1e9:g} GHz with {POINTS_PER_DECADE} points a "
        "decade. A figure that does not fall inside it stops the run, and so does a replica that settles more "
        f"than {SETTLE_LIMIT * 1e3:g} mV from REF. The divider takes the typical resistor section at every "
        "corner, because it only sets REF. You can find each deck and its data under "
        "build/loop/CORNER_TAILS.",
    ]
    lines = ["Bias loop gain", "=============="]
    for paragraph in paragraphs:
        lines += ["", textwrap.fill(paragraph, 100)]
    header = ("Corner", "DC gain (dB)", "Unity-gain frequency (MHz)", "Phase margin (deg)",
              "Dominant pole (kHz)", "Second pole (MHz)")
    for tails in fanouts:
        title = f"{tails} tails"
        rows = [header]
        for name in corners:
            figures = results[tails, name]
            rows.append((name, f"{figures.dc_gain_db:.1f}", f"{figures.unity_gain_mhz:.2f}",
                         f"{figures.phase_margin:.1f}", f"{figures.dominant_pole_khz:.2f}",
                         f"{figures.second_pole_mhz:.1f}"))
        lines += ["", title, "-" * len(title), "", table(rows)]
    lines += ["", "Measurement", "-----------"]
    for paragraph in method:
        lines += ["", textwrap.fill(paragraph, 100)]
    return "\n".join(lines) + "\n"


def write_report(results, sizes, path, bias_sizes=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report(results, sizes, bias_sizes))
    return path
