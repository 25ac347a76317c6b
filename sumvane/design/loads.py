# Load headroom

from dataclasses import dataclass
from pathlib import Path

from .. import kit, spice
from ..cells.topology import PMOS, load_fingers
from .common import DesignError, levels

LOAD_HEADROOM = 1.3


@dataclass(frozen=True)
class LoadCheck:
    corner: str
    current: float
    saturation: float

    @property
    def ratio(self):
        return self.saturation / self.current


def load_deck(corner, sizes, level):
    return "\n".join([
        f"* load headroom at {corner.name}",
        spice.header(corner).rstrip(),
        f"VDD vdd 0 {corner.vdd:g}",
        f"XDROP d 0 vdd vdd {PMOS} w={sizes.w_p:.3f}u l={sizes.l_p:.3f}u ng={load_fingers(sizes.w_p)}",
        f"VDROP d 0 {level.vdd - level.swing:.6g}",
        f"XSAT s 0 vdd vdd {PMOS} w={sizes.w_p:.3f}u l={sizes.l_p:.3f}u ng={load_fingers(sizes.w_p)}",
        "VSAT s 0 0",
        ".control",
        "op",
        "let current = i(VDROP)",
        "let saturation = i(VSAT)",
        "print current saturation",
        ".endc",
        ".end",
        "",
    ])


def measure_loads(sizes, v_swing, folder, name):
    checks = []
    for corner in kit.CORNERS:
        level = levels(corner, v_swing)
        output = spice.run(load_deck(corner, sizes, level), Path(folder) / corner.name, name=name)
        values = spice.figures(output, ["current", "saturation"])
        checks.append(LoadCheck(corner.name, values["current"], values["saturation"]))
    return checks


def check_load(checks, headroom=LOAD_HEADROOM):
    """Corners whose load saturates below headroom x I_SS.

    With its gate on VSS, the load's saturation current over its current at a
    drop of one swing is set mainly by VDD - |V_TP| against the swing, so the
    shortfalls are returned as unmet figures for the report and the pending
    list. What the nearness to saturation costs the 0 level is judged by the
    mismatch step at every corner.
    """
    measured = {check.corner for check in checks}
    missing = [corner.name for corner in kit.CORNERS if corner.name not in measured]
    if missing:
        raise DesignError(f"no load headroom measured at {', '.join(missing)}")
    return [check for check in checks if not check.saturation >= headroom * check.current]
