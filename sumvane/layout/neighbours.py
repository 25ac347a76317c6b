# NWell of the kit cells beside a row

import json
from pathlib import Path

from .. import kit
from . import klayout
from .template import NMOS_TO_NWELL, LayoutError

NWELL = (31, 0)
BOUNDARY = (189, 4)

# Runs inside KLayout: one JSON line per cell, or an ERROR line
SCRIPT = """
import json
import pya

layout = pya.Layout()
layout.read(gds)
nwell = layout.find_layer(%d, %d)
boundary = layout.find_layer(%d, %d)
reach = %d
for name in names.split(","):
    cell = layout.cell(name)
    if cell is None:
        print(f"ERROR: no cell {name} in {gds}")
        continue
    outline = pya.Region(cell.begin_shapes_rec(boundary)).bbox() if boundary is not None else pya.Box()
    if outline.empty():
        print(f"ERROR: {name} has no prBoundary")
        continue
    wells = pya.Region(cell.begin_shapes_rec(nwell)).merged() if nwell is not None else pya.Region()
    sides = {}
    for side, window in (("left", pya.Box(outline.left - 10**6, -10**6, outline.left + reach, 10**6)),
                         ("right", pya.Box(outline.right - reach, -10**6, outline.right + 10**6, 10**6))):
        near = (wells & pya.Region(window)).bbox()
        if near.empty():
            sides[side] = None
            continue
        overhang = outline.left - near.left if side == "left" else near.right - outline.right
        sides[side] = [max(0, overhang), near.bottom - outline.bottom]
    print("EDGE " + json.dumps({"cell": name, **sides}))
""" % (*NWELL, *BOUNDARY, NMOS_TO_NWELL)


def kit_gds():
    return kit.kit_dir() / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"


def edge_wells(names, gds=None, timeout=120):
    """NWell at each side edge of kit cells, as {cell: {side: (overhang, bottom) or None}} in nm.

    The bottom is the lowest NWell within NMOS_TO_NWELL of the edge on the cell's
    own side or past it, from the bottom of the cell outline.
    """
    if not names:
        raise LayoutError("no kit cells named for the edge wells")
    gds = Path(gds) if gds else kit_gds()
    if not gds.is_file():
        raise LayoutError(f"the kit's cell GDS is missing: {gds}")

    # run KLayout in batch, then read one line per cell
    output = klayout.run(SCRIPT, {"gds": gds, "names": ",".join(names)}, f"reads the kit cells' wells in {gds.name}",
                         timeout)
    errors = [line for line in output.splitlines() if line.startswith("ERROR:")]
    if errors:
        raise LayoutError(f"klayout on {gds.name}: {errors[0][7:]}")
    found = {}
    for line in output.splitlines():
        if not line.startswith("EDGE "):
            continue
        try:
            record = json.loads(line[5:])
            found[record["cell"]] = {side: tuple(record[side]) if record[side] else None
                                     for side in ("left", "right")}
        except (ValueError, KeyError, TypeError) as error:
            raise LayoutError(f"klayout gave a garbled edge line ({error}): {line}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise LayoutError(f"klayout reported no edge wells for {', '.join(missing)}")
    return found
