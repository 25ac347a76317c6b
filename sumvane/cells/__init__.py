# Cell topologies and their registry

from . import bias, buf, dfrq, dlhq, xor2
from .topology import Cell, Device, Join, Resistor, Stage, StageSizes, Strip, load_fingers, tail_fingers, write_schematic

# library cell name to the module that gives its devices, layout plan and sizing
TOPOLOGIES = {name: module for module in (bias, buf, xor2, dlhq, dfrq) for name in module.NAMES}
CELLS = tuple(TOPOLOGIES)

# the cell that the design procedure sizes the fundamental stage on
REFERENCE = "pfscl_buf_1"


class UnknownCell(KeyError):
    def __str__(self):
        return self.args[0]


def lookup(name):
    """The module of a library cell."""
    if name not in TOPOLOGIES:
        raise UnknownCell(f"no cell {name!r} in the library; known cells: {', '.join(CELLS)}")
    return TOPOLOGIES[name]


def build(name, sizes, bias_sizes=None):
    """The topology of one library cell at the given stage sizes, and pfscl_bias at its own sizes."""
    module = lookup(name)
    if module is bias and bias_sizes is not None:
        return module.cell(sizes, name, bias=bias_sizes)
    return module.cell(sizes, name)
