# Layers added to Magic's GDS

from . import klayout
from .template import LayoutError

# Runs inside KLayout: adds boxes (in nm) to the top cell and writes the file back
SCRIPT = """
import pya

layout = pya.Layout()
layout.read(gds)
cell = layout.cell(name)
if cell is None:
    print(f"ERROR: no cell {name} in {gds}")
else:
    scale = 0.001 / layout.dbu
    for line in boxes.split(";"):
        layer, datatype, x0, y0, x1, y1 = (int(value) for value in line.split(","))
        index = layout.layer(layer, datatype)
        cell.shapes(index).insert(pya.Box(round(x0 * scale), round(y0 * scale), round(x1 * scale), round(y1 * scale)))
    layout.write(gds)
    print("ADDED")
"""


def add_boxes(path, name, boxes, timeout=120):
    """Add (layer, (x0, y0, x1, y1)) boxes in nm to the top cell of a GDS file, in place."""
    if not boxes:
        return
    listed = ";".join(",".join(str(value) for value in (*layer, *box)) for layer, box in boxes)
    output = klayout.run(SCRIPT, {"gds": path, "name": name, "boxes": listed},
                         f"adds the rppd implant layers to {path}", timeout)
    if "ADDED" not in output:
        raise LayoutError(f"klayout could not add layers to {path}: {output.strip()[-300:]}")
