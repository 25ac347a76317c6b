# Cell topologies

from .topology import Cell, Device, StageSizes, load_fingers, tail_fingers, write_schematic
from .buf import pfscl_buf

CELLS = ("pfscl_buf_1",)


def build(name, sizes):
    """The topology of one library cell at the given stage sizes."""
    if name == "pfscl_buf_1":
        return pfscl_buf(sizes, name)
    raise KeyError(f"no topology for cell {name!r}")
