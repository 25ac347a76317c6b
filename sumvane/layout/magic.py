# Magic in batch

import re
import shutil
import subprocess
import time
from pathlib import Path

from .. import kit
from .drawing import script
from .template import LayoutError

ERROR = re.compile(r"^(SUMVANE-ERROR|error)\b|\berror:", re.IGNORECASE)
RULE = re.compile(r"^SUMVANE-DRC: (.*)$")
COUNT = re.compile(r"^SUMVANE-DRC-COUNT: (\d+)\s*$", re.MULTILINE)


def magicrc():
    path = kit.kit_dir() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not path.is_file():
        raise LayoutError(f"the kit's magicrc is missing: {path}")
    return path


def binary():
    path = shutil.which("magic")
    if path is None:
        raise LayoutError("magic is not on PATH; install Magic 8.3 (magic -dnull -noconsole "
                          "draws every cell)")
    return path


def outputs(name, build_dir):
    build = Path(build_dir).resolve()
    return {"mag": build / "mag" / f"{name}.mag",
            "gds": build / "gds" / f"{name}.gds",
            "lef": build / "lef" / f"{name}.lef"}


def run(drawing, build_dir="build", timeout=300):
    """Run Magic on one drawing in build/magic/CELL and return the view paths."""
    program = binary()
    startup = magicrc()
    views = outputs(drawing.name, build_dir)
    folder = Path(build_dir).resolve() / "magic" / drawing.name
    folder.mkdir(parents=True, exist_ok=True)
    for path in views.values():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.unlink(missing_ok=True)

    # write the script and run Magic in its folder
    tcl = folder / f"{drawing.name}.tcl"
    tcl.write_text(script(drawing))
    for key in views:
        (folder / f"{drawing.name}.{key}").unlink(missing_ok=True)
    command = [program, "-dnull", "-noconsole", "-rcfile", str(startup), tcl.name]
    start = time.monotonic()
    try:
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise LayoutError(f"magic on {drawing.name} ran past {timeout} s; see {tcl}") from None
    seconds = time.monotonic() - start
    log = folder / "magic.log"
    log.write_text(result.stdout + result.stderr)

    # judge the run, then copy the views out
    errors = [line for line in (result.stdout + result.stderr).splitlines() if ERROR.search(line)]
    rules = [match.group(1) for line in result.stdout.splitlines() if (match := RULE.match(line))]
    if result.returncode != 0:
        raise LayoutError(f"magic on {drawing.name} exited with {result.returncode}; see {log}")
    if errors:
        raise LayoutError(f"magic on {drawing.name} reported: {errors[0]} (see {log})")
    count = COUNT.search(result.stdout)
    if count is None:
        raise LayoutError(f"Magic's rule check on {drawing.name} did not run; see {log}")
    if rules or int(count.group(1)):
        raise LayoutError(f"Magic's rule check on {drawing.name} found {count.group(1)} errors: "
                          + "; ".join(rules) + f" (see {log})")
    if "SUMVANE-DONE" not in result.stdout:
        raise LayoutError(f"magic on {drawing.name} stopped before writing its views; see {log}")
    for key, path in views.items():
        written = folder / f"{drawing.name}.{key}"
        if not written.is_file() or written.stat().st_size == 0:
            raise LayoutError(f"magic on {drawing.name} did not write its {key} view {written}")
        shutil.copyfile(written, path)
    return {**{key: str(path) for key, path in views.items()}, "seconds": seconds, "log": str(log)}
