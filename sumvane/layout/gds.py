# Layers added to Magic's GDS

import shutil
import subprocess
import tempfile
from pathlib import Path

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
    program = shutil.which("klayout")
    if program is None:
        raise LayoutError("klayout is not on PATH; it adds the rppd implant layers to the GDS")
    listed = ";".join(",".join(str(value) for value in (*layer, *box)) for layer, box in boxes)
    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "add_boxes.py"
        script.write_text(SCRIPT)
        command = [program, "-b", "-r", str(script), "-rd", f"gds={path}", "-rd", f"name={name}",
                   "-rd", f"boxes={listed}"]
        try:
            result = subprocess.run(command, capture_output=True, text=True, timeout=timeout,
                                    stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired:
            raise LayoutError(f"klayout ran past {timeout} s on {path}") from None
    output = result.stdout + result.stderr
    if result.returncode != 0 or "ADDED" not in result.stdout:
        raise LayoutError(f"klayout could not add layers to {path}: {output.strip()[-300:]}")
