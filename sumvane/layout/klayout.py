# KLayout in batch

import shutil
import subprocess
import tempfile
from pathlib import Path

from .template import LayoutError


def run(script, variables, purpose, timeout=120):
    """Run a KLayout Python script in batch with -rd variables; return its stdout and stderr joined.

    A missing klayout, a time-out or a non-zero exit raises LayoutError, with purpose
    saying what the run was for.
    """
    program = shutil.which("klayout")
    if program is None:
        raise LayoutError(f"klayout is not on PATH; it {purpose}")
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "script.py"
        path.write_text(script)
        command = [program, "-b", "-r", str(path)]
        for name, value in variables.items():
            command += ["-rd", f"{name}={value}"]
        try:
            result = subprocess.run(command, capture_output=True, text=True, timeout=timeout,
                                    stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired:
            raise LayoutError(f"klayout ran past {timeout} s; it {purpose}") from None
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise LayoutError(f"klayout exited with {result.returncode}; it {purpose}: {output.strip()[-300:]}")
    return output
