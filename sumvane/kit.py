# Kit, corners and logic levels

import os
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


CORNERS = (
    Corner("typ_1p20V_25C", "tt", 1.20, 25.0),
    Corner("slow_1p08V_125C", "ss", 1.08, 125.0),
    Corner("fast_1p32V_m40C", "ff", 1.32, -40.0),
    Corner("slow_1p08V_m40C", "ss", 1.08, -40.0),
)
TYPICAL = CORNERS[0]


def corner(name):
    for item in CORNERS:
        if item.name == name:
            return item
    raise KitError(f"unknown corner {name!r}; known: {', '.join(c.name for c in CORNERS)}")


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    return Path(root)


def kit_dir(name=KIT):
    if name != KIT:
        raise KitError(f"kit {name!r} is not supported; Sumvane is drawn for {KIT} only")
    path = pdk_root() / name
    if not path.is_dir():
        raise KitError(f"kit {name!r} not found under PDK_ROOT ({path})")
    return path


HIGH_ZERO_SHARE = 0.85
LOW_ONE_SHARE = 0.05


@dataclass(frozen=True)
class Levels:
    """PFSCL logic levels at one supply: a 1 is VDD, a 0 is VDD minus the swing (VDD/3 unless given)."""

    vdd: float
    swing: float = None

    def __post_init__(self):
        if self.swing is None:
            object.__setattr__(self, "swing", self.vdd / 3.0)

    @property
    def high_zero(self):
        return self.vdd - HIGH_ZERO_SHARE * self.swing

    @property
    def low_one(self):
        return self.vdd - LOW_ONE_SHARE * self.swing


# Signoff takes level expressions in vdd
HIGH_ZERO_EXPR = "vdd - 0.85*vdd/3"
LOW_ONE_EXPR = "vdd - 0.05*vdd/3"
