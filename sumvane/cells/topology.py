# Devices, cells and SPICE schematics

from dataclasses import dataclass, field
from pathlib import Path

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
RPPD = "rppd"
GRID_UM = 0.005

# The tail is drawn in an even number of fingers, each contacted under the VBN
# rail, and no finger wider than this, which still fits the NMOS band under
# 1 um loads. Its bias replica must copy the same fingers, because narrow
# fingers carry measurably less current per um.
TAIL_FINGER_UM = 0.8

# A load wider than this is drawn in two fingers, which the schematic and the
# bias replica must also carry, because a finger of half the width carries
# measurably less current per um
LOAD_FINGER_UM = 0.5
LOAD_FINGERS_DRAWN = 2


def snap(value_um):
    """Round a size to the 5 nm grid."""
    return round(round(value_um / GRID_UM) * GRID_UM, 3)


def tail_fingers(width_um):
    """The least even finger count that keeps every tail finger within TAIL_FINGER_UM."""
    if not width_um > 0:
        raise ValueError(f"tail width must be positive, not {width_um}")
    count = 2
    while width_um / count > TAIL_FINGER_UM + 1e-9:
        count += 2
    return count


def load_fingers(width_um):
    """One finger up to LOAD_FINGER_UM, two beyond it."""
    if not width_um > 0:
        raise ValueError(f"load width must be positive, not {width_um}")
    count = 1 if width_um <= LOAD_FINGER_UM + 1e-9 else 2
    if width_um / count > LOAD_FINGER_UM + 1e-9:
        raise ValueError(f"a load of {width_um} um needs more than {LOAD_FINGERS_DRAWN} fingers of "
                         f"{LOAD_FINGER_UM} um, which the layout does not draw")
    return count


@dataclass(frozen=True)
class StageSizes:
    """Sizes of one drive-1 PFSCL stage, in um."""

    w_n: float
    l_n: float
    w_centre: float
    l_centre: float
    w_p: float
    l_p: float
    w_tail: float
    l_tail: float


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    fingers: int = 1
    stage: str = ""
    role: str = ""

    @property
    def terminals(self):
        return (self.drain, self.gate, self.source, self.bulk)

    def spice(self):
        return (f"X{self.name} {self.drain} {self.gate} {self.source} {self.bulk} {self.model} "
                f"w={self.w:.3f}u l={self.l:.3f}u ng={self.fingers}")


@dataclass(frozen=True)
class Resistor:
    """A straight rppd bar from plus to minus over the substrate (bulk)."""

    name: str
    model: str
    plus: str
    minus: str
    bulk: str
    w: float
    l: float
    stage: str = ""
    role: str = ""

    @property
    def terminals(self):
        return (self.plus, self.minus, self.bulk)

    def spice(self):
        return f"X{self.name} {self.plus} {self.minus} {self.bulk} {self.model} w={self.w:.3f}u l={self.l:.3f}u b=0"


@dataclass(frozen=True)
class Strip:
    """Devices of one diffusion strip by role, left to right, and the net each joint shares."""

    roles: tuple
    shared: tuple


@dataclass(frozen=True)
class Stage:
    """One stage of a cell: its kind, its signal nets, and the suffix of its device and node names."""

    name: str
    kind: str
    inputs: tuple
    output: str
    suffix: str = ""
    # the net name of YN where another stage or a port takes it
    complement: str = ""
    # layout plan: the stage drawn mirrored, its inputs and YN at its right edge
    mirrored: bool = False

    def net(self, node):
        """A node inside the stage, named apart from the other stages' nodes."""
        if node == "YN" and self.complement:
            return self.complement
        return f"{node}_{self.suffix}" if self.suffix else node

    def device(self, name):
        return f"{name}_{self.suffix}" if self.suffix else name


@dataclass(frozen=True)
class Join:
    """A net that one stage drives and the next takes as its input."""

    net: str
    source: str
    target: str


@dataclass
class Cell:
    name: str
    inputs: tuple
    outputs: tuple
    devices: list = field(default_factory=list)
    function: dict = field(default_factory=dict)
    note: str = ""
    stages: list = field(default_factory=list)
    joins: list = field(default_factory=list)
    # "stages" draws the cell from its stages and joins; a cell of its own kind names its layout
    layout: str = "stages"
    # a sequential cell's storage as Liberty states it: kind ("latch" or "ff") and its controls
    storage: dict = field(default_factory=dict)

    def stage(self, name):
        for stage in self.stages:
            if stage.name == name:
                return stage
        raise KeyError(f"{self.name} has no stage {name!r}")

    def device(self, stage, role):
        """The one device of a role in a stage."""
        found = [device for device in self.devices if device.stage == stage and device.role == role]
        if len(found) != 1:
            raise KeyError(f"{self.name} has {len(found)} devices of role {role!r} in stage {stage!r}")
        return found[0]

    @property
    def ports(self):
        return (*self.inputs, *[port for port in self.outputs if port != "VBN"], "VBN", "VDD", "VSS")

    @property
    def nets(self):
        names = []
        for device in self.devices:
            for net in device.terminals:
                if net not in names:
                    names.append(net)
        return names

    def spice(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [device.spice() for device in self.devices]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


def write_schematic(cell, folder):
    """Write CELL.spice from the topology into the folder."""
    path = Path(folder) / f"{cell.name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    text = (f"* {cell.name}: PFSCL schematic\n"
            "* Generated by sumvane from the cell topology (python -m sumvane schematic); do not edit.\n"
            + cell.spice())
    path.write_text(text)
    return path
