# Layout generator for Magic

from . import bias, gds, magic
from .drawing import Box, Drawing, script
from .lef import write_library_lef
from . import cell as stages
from .template import SITE_NAME, SITE_WIDTH, ROW_HEIGHT, LayoutError, cell_width, check_width

__all__ = ["LayoutError", "draw", "plan", "script", "write_library_lef", "check_width",
           "cell_width", "Box", "Drawing", "SITE_NAME", "SITE_WIDTH", "ROW_HEIGHT"]


def plan(cell):
    """The drawing of a cell, from its stages or from the plan of its own kind."""
    if cell.layout == "bias":
        return bias.plan(cell)
    return stages.plan(cell)


def draw(cell, build_dir="build"):
    """Draw one cell with Magic; return the paths of its .mag, GDS and LEF."""
    drawing = plan(cell)
    result = magic.run(drawing, build_dir)

    # add the layers that Magic leaves off its rppd bars
    gds.add_boxes(result["gds"], drawing.name, drawing.notes.get("gds", []))
    result["width_um"] = drawing.width / 1000
    result["area_um2"] = drawing.width * ROW_HEIGHT / 1e6
    result["notes"] = dict(drawing.notes)
    return result
