# Layout generator for Magic

from . import magic
from .drawing import Box, Drawing, script
from .lef import write_library_lef
from .cell import plan
from .template import SITE_NAME, SITE_WIDTH, ROW_HEIGHT, LayoutError, cell_width, check_width

__all__ = ["LayoutError", "draw", "plan", "script", "write_library_lef", "check_width",
           "cell_width", "Box", "Drawing", "SITE_NAME", "SITE_WIDTH", "ROW_HEIGHT"]


def draw(cell, build_dir="build"):
    """Draw one cell with Magic; return the paths of its .mag, GDS and LEF."""
    drawing = plan(cell)
    result = magic.run(drawing, build_dir)
    result["width_um"] = drawing.width / 1000
    result["area_um2"] = drawing.width * ROW_HEIGHT / 1e6
    result["notes"] = dict(drawing.notes)
    return result
