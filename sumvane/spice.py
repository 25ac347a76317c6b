# ngspice runs with the kit's models

import os
import re
import shutil
import subprocess
from pathlib import Path

from . import kit

MODEL_LIBRARY = "cornerMOSlv.lib"
RESISTOR_LIBRARY = "cornerRES.lib"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class SpiceError(RuntimeError):
    pass


def ngspice_binary():
    path = shutil.which("ngspice")
    if path is None:
        raise SpiceError("ngspice is not on PATH")
    return path


def models_dir():
    return kit.kit_dir() / "libs.tech" / "ngspice"


def header(corner, mismatch=False, resistors=False):
    """Model and temperature lines for one corner; resistors adds the rppd models."""
    suffix = "_mismatch" if mismatch else ""
    lines = [f".lib {models_dir() / 'models' / MODEL_LIBRARY} mos_{corner.process}{suffix}"]
    if resistors:
        lines.append(f".lib {models_dir() / 'models' / RESISTOR_LIBRARY} res_typ{suffix}")
    lines.append(f".temp {corner.temp:g}")
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = models_dir() / "osdi"
    lines = [f"osdi '{osdi / name}'" for name in OSDI]
    return "\n".join(["set ngbehavior=hsa", "set num_threads=1", *lines]) + "\n"


def run(deck, folder, name="deck", timeout=600):
    """Run one deck in batch in its own folder and return its output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK=kit.KIT)
    try:
        result = subprocess.run(
            [ngspice_binary(), "-b", path.name],
            cwd=folder, capture_output=True, text=True, timeout=timeout, env=environment,
        )
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"ngspice timed out after {timeout} s on {path}") from error
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0 or re.search(r"^\s*Error\b|fatal|could not find|no such", output, re.I | re.M):
        tail = "\n".join(output.splitlines()[-15:])
        raise SpiceError(f"ngspice failed on {path} (exit {result.returncode}):\n{tail}")
    return output


def figures(output, names=None):
    """Read 'name = value' lines; every name asked for must be there."""
    values = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    if names is not None:
        missing = [name for name in names if name.lower() not in values]
        if missing:
            raise SpiceError(f"ngspice printed no value for {', '.join(missing)}")
        return {name: values[name.lower()] for name in names}
    return values


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


def number(text):
    """A SPICE number with its scale suffix (0.765u, 2.3e-15, 57f)."""
    match = NUMBER.match(text.strip())
    if not match:
        raise SpiceError(f"{text!r} is no SPICE number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def subckt(text, name):
    """Ports and element lines (as word lists, continuations joined) of one subcircuit in a netlist."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    starts = [index for index, line in enumerate(lines)
              if line.split()[0].lower() == ".subckt" and len(line.split()) > 1 and line.split()[1] == name]
    if len(starts) != 1:
        raise SpiceError(f"the netlist holds {len(starts)} subcircuits named {name}, not one")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if lines[index].split()[0].lower() == ".ends"]
    if not ends:
        raise SpiceError(f"the subcircuit {name} has no .ends")
    ports = [word for word in lines[start].split()[2:] if "=" not in word]
    body = [line.split() for line in lines[start + 1:ends[0]]]
    for words in body:
        if words[0].startswith("."):
            raise SpiceError(f"the subcircuit {name} holds a control line {' '.join(words)!r}")
    return ports, body
