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
from .cells.topology import NMOS, PMOS, tail_fingers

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

# No loop of this kind rises above its DC gain on the way to unity gain, so a rise of more
# than this marks garbled AC data, and so does a phase margin outside -180 to 180 degrees
GAIN_RISE_DB = 1.0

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


def open_subckt(cell, capacitance=None):
    """The bias cell's schematic with the replica tails' gates on BREAK, brought out as a port.

    capacitance adds, to VSS, the wiring capacitance of each named net (farad by net, any case).
    """
    tails = replica_tails(cell)
    devices = [replace(device, gate=BREAK) if device in tails else device for device in cell.devices]
    lines = [f".subckt {OPEN} VBN VDD VSS {BREAK}"]
    lines += [device.spice() for device in devices]
    wiring = {net.lower(): farad for net, farad in (capacitance or {}).items()}
    for net in cell.nets:
        if net not in ("VDD", "VSS") and net.lower() in wiring:
            lines.append(f"CW{net} {net} VSS {wiring[net.lower()]:.6g}")
    lines.append(f".ends {OPEN}")
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Finger:
    drain: str
    gate: str
    source: str
    model: str
    width_um: float
    fingers: int


def finger(words):
    """Nets (lower case), model, width and finger count of a MOS element line, or None for another element."""
    if len(words) < 6 or words[0][0].upper() not in "XM" or words[5] not in (NMOS, PMOS):
        return None
    parameters = {}
    for word in words[6:]:
        key, _, value = word.partition("=")
        parameters[key.lower()] = value
    # w is the width of all ng fingers together, and m repeats the whole device
    try:
        width = spice.number(parameters["w"]) * 1e6
        multiplier = spice.number(parameters.get("m", "1"))
        count = spice.number(parameters.get("ng", "1"))
    except (KeyError, spice.SpiceError) as error:
        raise LoopError(f"MOS line {' '.join(words)!r} has no readable width: {error}") from None
    return Finger(words[1].lower(), words[2].lower(), words[3].lower(), words[5], width * multiplier,
                  round(count * multiplier))


def extracted_body(text):
    """Ports and element lines of the extracted bias cell."""
    try:
        ports, body = spice.subckt(text, CELL)
    except spice.SpiceError as error:
        raise LoopError(f"the extracted netlist is not readable: {error}") from None
    if [port.upper() for port in ports] != ["VBN", "VDD", "VSS"]:
        raise LoopError(f"the extracted {CELL} has the ports {' '.join(ports)}, not VBN VDD VSS")
    return ports, body


def extracted_tails(body, cell):
    """Element indices of the replica tails' fingers in the extracted netlist, by the net above them.

    Extraction keeps no device names, so a replica tail is found by its place in the stack: an NMOS
    finger with its gate on VBN, between VSS and a net that an NMOS switch held on by VDD also
    takes. The fingers on each such net must add up to one of the schematic's tails.
    """
    devices = [finger(words) for words in body]
    held = {net for device in devices if device and device.model == NMOS and device.gate == "vdd"
            for net in (device.drain, device.source) if net != "vss"}
    groups = {}
    for index, device in enumerate(devices):
        if not device or device.model != NMOS or device.gate != "vbn":
            continue
        channel = {device.drain, device.source}
        if "vss" in channel and len(channel) == 2 and channel - {"vss"} <= held:
            groups.setdefault((channel - {"vss"}).pop(), []).append(index)

    # compare with the schematic's tails
    tails = replica_tails(cell)
    if len(groups) != len(tails):
        raise LoopError(f"the extracted {CELL} holds {len(groups)} replica tails, found by their place in the "
                        f"stack, where the schematic has {len(tails)}")
    for net, indices in sorted(groups.items()):
        width = sum(devices[index].width_um for index in indices)
        count = sum(devices[index].fingers for index in indices)
        for tail in tails:
            if abs(width - tail.w) <= 0.01 * tail.w and count == tail.fingers:
                break
        else:
            raise LoopError(f"the extracted replica tail under {net} is {width:.3f} um in {count} fingers, "
                            f"not {tails[0].w:.3f} um in {tails[0].fingers} as in the schematic")
    return groups


def extracted_subckt(text, cell):
    """The extracted bias cell with the replica tails' gates on BREAK, brought out as a port."""
    ports, body = extracted_body(text)
    broken = {index for indices in extracted_tails(body, cell).values() for index in indices}
    lines = [f".subckt {OPEN} {' '.join(ports)} {BREAK}"]
    for index, words in enumerate(body):
        if index in broken:
            words = [*words[:2], BREAK, *words[3:]]
        lines.append(" ".join(words))
    lines.append(f".ends {OPEN}")
    return "\n".join(lines) + "\n"


def wiring_capacitance(text):
    """Total capacitance of every net of the extracted bias cell, to any other net, in F by lower-case net."""
    _, body = extracted_body(text)
    totals = {}
    for words in body:
        if words[0][0].upper() != "C":
            continue
        if len(words) < 4:
            raise LoopError(f"capacitor line {' '.join(words)!r} has no value")
        try:
            farad = spice.number(words[3])
        except spice.SpiceError as error:
            raise LoopError(f"capacitor line {' '.join(words)!r}: {error}") from None
        for net in {words[1].lower(), words[2].lower()} - {"0"}:
            totals[net] = totals.get(net, 0.0) + farad
    return totals


def read_extracted(path):
    """Text of the netlist that signoff extract wrote for the drawn bias cell."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LoopError(f"cannot read the extracted netlist of {CELL}: {error}") from None
    try:
        extracted_body(text)
    except LoopError as error:
        raise LoopError(f"{path}: {error}") from None
    return text


def circuit_lines(corner, sizes, tails, bias_sizes=None, netlist=None, capacitance=None):
    """Supply, open bias cell, break and fan-out, without analyses.

    The bias cell is the extracted netlist's text where one is given, and else the schematic,
    with capacitance (farad by net) added on its nets.

    Every tail on VBN is one of a two-level stack at its own operating point, because a tail
    with its drain on VSS has about 40% more gate capacitance than one in saturation, which
    lowers the dominant pole and overstates the phase margin. The replica's own tails hang on
    G once the loop is broken, so VBN carries a copy of each replica stack in their place.
    """
    cell = cells.build(CELL, sizes, bias_sizes)
    count = tails + len(replica_tails(cell))
    opened = extracted_subckt(netlist, cell) if netlist is not None else open_subckt(cell, capacitance)
    return [
        # the divider only sets REF, which is outside the loop, so its typical section serves
        spice.header(corner, resistors=True).rstrip(),
        opened.rstrip(),
        # Extraction ties each floating conductor to ground through 1e15 Ohm, whose admittance
        # lies under ngspice's default pivot tolerance of 1e-13 and gave garbled AC data
        ".options pivtol=1e-20",
        bias.stack(sizes).rstrip(),
        f"VSUPPLY VDD 0 {corner.vdd:g}",
        "VGROUND VSS 0 0",
        f"XB VBN VDD VSS {BREAK} {OPEN}",
        f"LBREAK VBN {BREAK} {BREAK_HENRY:g}",
        f"CINJECT {BREAK} INJECT {INJECTION_FARAD:g}",
        "VINJECT INJECT 0 DC 0 AC 1",
        *[f"XFAN{index} FAN{index} VBN VDD VSS {bias.STACK}" for index in range(1, count + 1)],
    ]


def deck(corner, sizes, tails, bias_sizes=None, netlist=None, capacitance=None):
    """AC deck that writes T = -v(VBN)/v(G) to DATA."""
    return "\n".join([
        f"* loop gain of {CELL} at {corner.name} with {tails} tails",
        *circuit_lines(corner, sizes, tails, bias_sizes, netlist, capacitance),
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

    # refuse a gain that rises on the way to unity gain, or a margin out of range
    before = frequency <= unity
    peak = int(numpy.argmax(numpy.where(before, gain, -numpy.inf)))
    if gain[peak] > dc_gain + GAIN_RISE_DB:
        raise LoopError(f"the loop gain rises to {gain[peak]:.1f} dB at {frequency[peak]:.4g} Hz, above its "
                        f"{dc_gain:.1f} dB at the first point by more than {GAIN_RISE_DB:g} dB, so the AC data is garbled")
    margin = 180.0 + at(frequency, phase, unity)
    if not -180.0 < margin <= 180.0:
        raise LoopError(f"the phase margin reads {margin:.1f} degrees, outside -180 to 180, so the AC data is garbled")
    return LoopFigures(
        dc_gain_db=dc_gain,
        unity_gain_mhz=unity / 1e6,
        phase_margin=margin,
        dominant_pole_khz=dominant / 1e3,
        second_pole_mhz=second / 1e6,
    )


def measure(corner, sizes, tails, folder, bias_sizes=None, netlist=None, capacitance=None):
    """Loop figures of the bias cell at one corner and fan-out."""
    folder = Path(folder)
    data = folder / DATA
    data.unlink(missing_ok=True)
    output = spice.run(deck(corner, sizes, tails, bias_sizes, netlist, capacitance), folder, name="loop")
    error = spice.figures(output, ["replica_error"])["replica_error"]
    if abs(error) > SETTLE_LIMIT:
        raise LoopError(f"{corner.name}, {tails} tails: the replica settles {error * 1e3:.1f} mV from REF, "
                        f"so the loop has not started")
    return loop_figures(*read_transfer(data))


def sweep(sizes, folder, fanouts=FANOUTS, corners=kit.CORNERS, log=print, bias_sizes=None, netlist=None):
    """Loop figures by (fan-out, corner name), of the extracted netlist's text where one is given."""
    results = {}
    for tails in fanouts:
        for corner in corners:
            log(f"loop gain at {corner.name} with {tails} tails")
            results[tails, corner.name] = measure(corner, sizes, tails, Path(folder) / f"{corner.name}_{tails}",
                                                  bias_sizes, netlist)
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
        "This page is generated by ``python -m sumvane loop`` from the drawn pfscl_bias, as ``signoff extract`` "
        "writes it, at the stage sizes and bias sizes of the design step (build/design/sizes.json). Do not edit it. "
        "Run the command again whenever the stage sizes, the bias cell or its layout change.",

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
        "The loop deck takes the netlist that ``signoff extract`` writes for the drawn cell, with the "
        "capacitance of its wiring between every pair of nets, and breaks it at the gates of the replica's "
        "tails. Extraction keeps no device names, so a replica tail is found by its place in the stack: an "
        "NMOS finger with its gate on VBN, between VSS and a net that a switch held on by VDD also takes. "
        "The fingers found on each such net must add up to a tail of the schematic, and there must be "
        f"{bias_sizes.replicas} such nets, or the run stops.",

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
        "corner, because it only sets REF. Extraction ties each floating conductor to ground through "
        "1e15 Ohm, so the deck lowers ngspice's pivot tolerance to 1e-20; at the default the AC data "
        "came out garbled at one fan-out. You can find each deck and its data under build/loop/CORNER_TAILS, "
        "and the extracted netlist under build/loop/extracted.",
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
