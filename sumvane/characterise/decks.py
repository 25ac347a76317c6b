# ngspice decks of the characteriser

import dataclasses
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import kit, spice
from .tables import EDGE_START_NS

CONFIG = Path("signoff") / "core.toml"
BIAS = "pfscl_bias"
OPTIONS = ".options klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
SEED = ".option seed=1"

# VBN capacitance: a small-signal current at this frequency
PROBE_HZ = 1e6


class DeckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Setting:
    """The circuit around a cell at one corner: netlists, fixture and includes."""

    corner: kit.Corner
    cell_netlist: Path
    bias_netlist: Path
    fixture: str
    includes: tuple

    @property
    def vdd(self):
        return self.corner.vdd

    @property
    def levels(self):
        return kit.Levels(self.vdd)


def fixture(config=CONFIG):
    """The sign-off fixture and SPICE includes of the configuration."""
    path = Path(config)
    try:
        data = tomllib.loads(path.read_text())
        text = data["library"]["fixture"]
        includes = tuple(Path(item) for item in data.get("spice", {}).get("include", []))
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise DeckError(f"cannot read the fixture from {path}: {error}") from None
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not any(f" {BIAS}" in line for line in lines):
        raise DeckError(f"the fixture of {path} instantiates no {BIAS}")
    for include in includes:
        if not include.is_file():
            raise DeckError(f"{include}, which {path} includes, is missing")
    return "\n".join(lines), includes


def models(corner):
    """Model lines of a corner, after checking that its libraries are there."""
    folder = spice.models_dir() / "models"
    for name in (spice.MODEL_LIBRARY, spice.RESISTOR_LIBRARY):
        if not (folder / name).is_file():
            raise DeckError(f"model library {folder / name} for {corner.name} is missing")
    return spice.header(corner, resistors=True).rstrip()


def netlist(path, cell_name, ports):
    """Check that a netlist holds the cell once, with the ports of its schematic."""
    path = Path(path)
    try:
        text = path.read_text()
        found, _ = spice.subckt(text, cell_name)
    except (OSError, UnicodeDecodeError, spice.SpiceError) as error:
        raise DeckError(f"{path}: the netlist of {cell_name} is not readable: {error}") from None
    if [port.upper() for port in found] != [port.upper() for port in ports]:
        raise DeckError(f"{path}: {cell_name} has the ports {' '.join(found)}, "
                        f"not {' '.join(ports)} as in its schematic")
    return path.resolve()


STACKS = re.compile(r"^(\S+\s+VBN\s+\S+\s+\S+\s+sumvane_stacks\b.*?\bcount=)(\d+)", re.M | re.I)


def segment(setting, count):
    """The setting with the fixture's stacks set to count, the tails that the cell leaves of its segment."""
    text, found = STACKS.subn(lambda match: f"{match.group(1)}{count}", setting.fixture)
    if found != 1:
        raise DeckError(f"the fixture holds {found} sumvane_stacks lines with a count, not one, so the "
                        "tails on VBN cannot be set")
    return dataclasses.replace(setting, fixture=text)


def setting(corner_name, cell_netlist, bias_netlist, config=CONFIG):
    corner = kit.corner(corner_name)
    text, includes = fixture(config)
    return Setting(corner, Path(cell_netlist).resolve(), Path(bias_netlist).resolve(), text,
                   tuple(include.resolve() for include in includes))


def head(title, setting):
    """Title, models, options, netlists, fixture and supplies."""
    lines = [
        f"* {title}",
        models(setting.corner),
        f".param vdd={setting.vdd:g}",
        SEED,
        OPTIONS,
    ]
    lines.append(f'.include "{setting.cell_netlist}"')
    lines.append(f'.include "{setting.bias_netlist}"')
    lines += [f'.include "{include}"' for include in setting.includes]
    lines += [
        "* fixture of sign-off: VBN from pfscl_bias, on its own supply",
        setting.fixture,
        "VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
    ]
    return lines


def source(pin):
    return f"V{pin}"


def load(pin):
    return f"CLOAD_{pin}"


def ramp(levels, edge, point):
    """PWL corners of a straight input edge, time in seconds."""
    low, high = levels.high_zero, levels.low_one
    start, end = (low, high) if edge == "rise" else (high, low)
    begin = EDGE_START_NS * 1e-9
    finish = begin + point.ramp * 1e-9
    return [(0.0, start), (begin, start), (finish, end), (1e-6, end)]


def pwl(corners):
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in corners)


# The cell under test
DUT = "XDUT"


def instance(cell, name=DUT, suffix="", supply="VDD", bias="VBN"):
    nets = [f"{pin}{suffix}" for pin in (*cell.inputs, *cell.outputs)] + [bias, supply, "VSS"]
    return f"{name} {' '.join(nets)} {cell.name}"


def family(cell, setting, pin, side, edge, points, stretch=1):
    """Transient runs of one input edge in one side state, one per table point.

    Every point writes point<N>.txt with the time, the input, the outputs, and the
    currents of the input source and of VDD. stretch lengthens every run.
    """
    levels = setting.levels
    side = dict(side)
    lines = head(f"{cell.name}: {pin} {edge} with {side or 'no side inputs'} at {setting.corner.name}", setting)
    lines.append(instance(cell))
    first = points[0]
    for name in cell.inputs:
        if name == pin:
            lines.append(f"{source(name)} {name} 0 PWL({pwl(ramp(levels, edge, first))})")
        else:
            level = levels.low_one if side[name] else levels.high_zero
            lines.append(f"{source(name)} {name} 0 {level:.6g}")
    lines += [f"{load(name)} {name} 0 {first.load * 1e-12:.6g}" for name in cell.outputs]
    vectors = " ".join([f"v({pin})", *[f"v({name})" for name in cell.outputs], f"i({source(pin)})", "i(VDD)"])
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {vectors}"]
    for index, point in enumerate(points):
        lines.append(f"alter @{source(pin)}[pwl] = [ {pwl(ramp(levels, edge, point))} ]")
        lines += [f"alter {load(name)} = {point.load * 1e-12:.6g}" for name in cell.outputs]
        stop = stretch * point.run_length(max(1, len(getattr(cell, "stages", ()))))
        lines.append(f"tran {point.max_step * 1e-9:.4e} {stop * 1e-9:.6e} 0 {point.max_step * 1e-9:.4e}")
        lines.append(f"wrdata point{index}.txt {vectors}")
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def static(cell, setting, states):
    """Operating points of every input state, and the small-signal capacitance of VBN.

    A copy of the cell on its own supply and VBN source gives the capacitance, so the
    leakage of the cell under test stays its own.
    """
    levels = setting.levels
    lines = head(f"{cell.name}: leakage and VBN capacitance at {setting.corner.name}", setting)
    lines.append(instance(cell))
    lines.append(instance(cell, "XPROBE", "_PROBE", "VDD_PROBE", "VBN_PROBE"))
    lines.append("VDD_PROBE VDD_PROBE 0 {vdd}")
    lines.append("VBN_PROBE VBN_PROBE 0 DC 0 AC 1")
    first = dict(states[0])
    for name in cell.inputs:
        level = levels.low_one if first[name] else levels.high_zero
        lines.append(f"{source(name)} {name} 0 {level:.6g}")
        lines.append(f"{source(name)}_PROBE {name}_PROBE 0 {level:.6g}")
    lines += [".control"]
    for index, state in enumerate(states):
        state = dict(state)
        for name in cell.inputs:
            level = levels.low_one if state[name] else levels.high_zero
            lines.append(f"alter {source(name)} dc = {level:.6g}")
        lines.append("op")
        drawn = [f"{setting.vdd:g} * i(VDD)"]
        drawn += [f"v({name}) * i({source(name)})" for name in cell.inputs]
        lines.append(f"let leakage{index} = -({' + '.join(drawn)})")
        lines.append(f"print leakage{index}")

        # the probe's VBN follows the fixture's in the first state
        if index == 0:
            lines += [
                "let bias_level = v(VBN)",
                "alter VBN_PROBE dc = $&bias_level",
                f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
                f"let vbn_capacitance = -imag(i(VBN_PROBE)) / (2 * pi * {PROBE_HZ:g})",
                "print vbn_capacitance",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def bias_alone(setting):
    """Operating point of pfscl_bias with nothing on VBN."""
    lines = [
        f"* {BIAS} alone: leakage at {setting.corner.name}",
        models(setting.corner),
        f".param vdd={setting.vdd:g}",
        SEED,
        OPTIONS,
        f'.include "{setting.bias_netlist}"',
        "VDD VDD 0 {vdd}",
        f"XBIAS VBN VDD 0 {BIAS}",
        ".control",
        "op",
        f"let leakage = -{setting.vdd:g} * i(VDD)",
        "print leakage",
        ".endc", ".end", "",
    ]
    return "\n".join(lines)
