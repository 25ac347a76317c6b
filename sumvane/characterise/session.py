# An ngspice process driven line by line

import os
import re
import queue
import shutil
import subprocess
import threading
from pathlib import Path

import numpy

from .. import kit, spice

# A command that prints nothing for this long is taken as a hung ngspice
QUIET_S = 1800

FAILED = re.compile(r"^\s*Error\b|fatal|could not find|no such|timestep too small|simulation\(s\) aborted|"
                    r"run simulation\(s\) aborted", re.I | re.M)


STDBUF = ("stdbuf", "-oL", "-eL") if shutil.which("stdbuf") else ()


class SessionError(RuntimeError):
    pass


class Session:
    """One ngspice in pipe mode on one deck: the models load once, then each run is a command.

    Every run writes its vectors with wrdata to one file, which the caller reads
    before the next run.
    """

    def __init__(self, deck, folder, name="session"):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(spice.spiceinit())
        self.path = self.folder / f"{name}.sp"
        self.path.write_text(deck)
        self.log_path = self.folder / f"{name}.log"
        self.log = self.log_path.open("w")
        self.count = 0
        self.runs = 0
        environment = dict(os.environ, OMP_NUM_THREADS="1", PDK=kit.KIT)
        try:
            # line-buffered, so that each marker reaches the reader as it is printed
            command = [*STDBUF, spice.ngspice_binary(), "-p", self.path.name]
            self.process = subprocess.Popen(command, cwd=self.folder,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True, env=environment)
        except OSError as error:
            self.log.close()
            raise SessionError(f"cannot start ngspice on {self.path}: {error}") from None
        # a thread reads the output, so a buffered line is never left waiting on select
        self.lines = queue.Queue()
        self.reader = threading.Thread(target=self.read_output, daemon=True)
        self.reader.start()
        self.command(["set wr_singlescale", "set wr_vecnames", "set num_threads=1"])

    def read_output(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put("")

    def command(self, lines):
        """Send the lines, wait for ngspice to finish them, and return what it printed."""
        self.count += 1
        marker = f"sumvane_done_{self.count}"
        try:
            self.process.stdin.write("\n".join([*lines, f"echo {marker}", ""]))
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise SessionError(f"ngspice on {self.path} has stopped: {self.tail()}") from None
        printed = []
        while True:
            try:
                line = self.lines.get(timeout=QUIET_S)
            except queue.Empty:
                self.stop()
                raise SessionError(f"ngspice on {self.path} printed nothing for {QUIET_S} s") from None
            if not line:
                self.process.wait()
                raise SessionError(f"ngspice on {self.path} ended (exit {self.process.returncode}): "
                                   f"{''.join(printed[-15:])}")
            self.log.write(line)
            if line.strip() == marker:
                self.log.flush()
                break
            printed.append(line)
        output = "".join(printed)
        found = FAILED.search(output)
        if found:
            raise SessionError(f"ngspice failed on {self.path}: {output.strip().splitlines()[-15:]}")
        return output

    def tail(self):
        self.log.flush()
        return " ".join(self.log_path.read_text().splitlines()[-10:])

    def transient(self, sources, loads, step_ns, stop_ns, vectors):
        """One transient run: PWL corners by source, capacitance in pF by element; the vectors as arrays."""
        lines = [f"alter @{name}[pwl] = [ {spice_pwl(corners)} ]" for name, corners in sources.items()]
        lines += [f"alter {name} = {value * 1e-12:.6g}" for name, value in loads.items()]
        target = "run.txt"
        (self.folder / target).unlink(missing_ok=True)
        lines += [f"tran {step_ns * 1e-9:.4e} {stop_ns * 1e-9:.6e} 0 {step_ns * 1e-9:.4e}",
                  f"wrdata {target} {' '.join(vectors)}", "destroy all"]
        self.command(lines)
        self.runs += 1
        return read(self.folder / target, vectors)

    def stop(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.stdin.close()
            except (BrokenPipeError, OSError):
                pass
            try:
                self.process.wait(timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        if not self.log.closed:
            self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.stop()


def spice_pwl(corners):
    """PWL corners in ns and V as SPICE's seconds and volts."""
    return " ".join(f"{time * 1e-9:.6e} {value:.6g}" for time, value in corners)


def read(path, vectors):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    names = ["time", *vectors]
    try:
        with path.open() as handle:
            header = handle.readline().split()
            data = numpy.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise SessionError(f"cannot read the run {path}: {error}") from None
    if [word.lower() for word in header] != [name.lower() for name in names]:
        raise SessionError(f"{path} holds the columns {' '.join(header)}, not {' '.join(names)}")
    if data.shape[0] < 10 or data.shape[1] != len(names):
        raise SessionError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, too few for a run")
    if not numpy.all(numpy.diff(data[:, 0]) > 0):
        raise SessionError(f"{path}: time does not increase")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}
