# Delay, slew, energy and charge of one run

from dataclasses import dataclass
from pathlib import Path

import numpy

# An output must move by this share of the swing (VDD / 3) to count as switched
SWITCHED_SHARE = 0.5

# Over the last quarter of a run the output may still move by this share of its step
SETTLED_SHARE = 2e-3


class MeasureError(RuntimeError):
    pass


class Unsettled(MeasureError):
    """The output still moves at the end of the run."""


@dataclass(frozen=True)
class Edge:
    """Figures of one output in one run: times in ns, energy in pJ."""

    delay: float
    slew: float
    energy: float


@dataclass(frozen=True)
class Run:
    time: numpy.ndarray
    input: numpy.ndarray
    outputs: dict
    input_current: numpy.ndarray
    supply_current: numpy.ndarray


def read(path, pin, outputs):
    """A run written by wrdata with wr_singlescale and wr_vecnames."""
    path = Path(path)
    names = ["time", f"v({pin})", *[f"v({name})" for name in outputs], f"i(v{pin})", "i(vdd)"]
    try:
        with path.open() as handle:
            header = handle.readline().split()
            data = numpy.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read the run {path}: {error}") from None
    if [word.lower() for word in header] != [name.lower() for name in names]:
        raise MeasureError(f"{path} holds the columns {' '.join(header)}, not {' '.join(names)}")
    if data.shape[0] < 10 or data.shape[1] != len(names):
        raise MeasureError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, too few for a run")
    if not numpy.all(numpy.diff(data[:, 0]) > 0):
        raise MeasureError(f"{path}: time does not increase")
    return Run(data[:, 0], data[:, 1], {name: data[:, 2 + index] for index, name in enumerate(outputs)},
               data[:, -2], data[:, -1])


def crossings(time, values, level):
    """Every time at which the waveform passes the level, linearly between samples."""
    above = values >= level
    found = numpy.nonzero(above[:-1] != above[1:])[0]
    return [time[i] + (level - values[i]) * (time[i + 1] - time[i]) / (values[i + 1] - values[i]) for i in found]


def last_crossing(time, values, level, what):
    found = crossings(time, values, level)
    if not found:
        raise MeasureError(f"{what} never crosses {level:.4f} V")
    return found[-1]


def settled(time, values, what):
    """Check that a waveform has stopped moving by the end of the run."""
    step = abs(values[-1] - values[0])
    tail = values[time >= time[0] + 0.75 * (time[-1] - time[0])]
    if numpy.ptp(tail) > SETTLED_SHARE * max(step, 1e-3):
        raise Unsettled(f"{what} still moves by {numpy.ptp(tail) * 1e3:.2f} mV over the last quarter of the run")


def integral(time, values):
    return float(numpy.sum(0.5 * (values[1:] + values[:-1]) * numpy.diff(time)))


def edge(run, output, vdd, load_pf, start_ns, swing):
    """Delay and slew of an output, by the 50%, 20% and 80% points of its own start and end levels.

    The delay runs from the input's 50% point to the output's last 50% crossing. The
    energy is what VDD delivers from the start of the input edge beyond its final
    current, less the load's C VDD^2 / 2.
    """
    time = run.time
    values = run.outputs[output]
    settled(time, values, f"output {output}")
    first, final = values[0], values[-1]
    if abs(final - first) < SWITCHED_SHARE * swing:
        raise MeasureError(f"output {output} moves by {abs(final - first) * 1e3:.1f} mV, so it did not switch")
    middle = 0.5 * (run.input[0] + run.input[-1])
    start = last_crossing(time, run.input, middle, "the input")
    arrival = last_crossing(time, values, first + 0.5 * (final - first), f"output {output}")
    low = last_crossing(time, values, first + 0.2 * (final - first), f"output {output}")
    high = last_crossing(time, values, first + 0.8 * (final - first), f"output {output}")
    window = time >= start_ns * 1e-9
    delivered = -(run.supply_current[window] - run.supply_current[-1])
    energy = vdd * integral(time[window], delivered) - 0.5 * load_pf * 1e-12 * vdd ** 2
    return Edge(delay=(arrival - start) * 1e9, slew=abs(high - low) * 1e9, energy=energy * 1e12)


def input_capacitance(run, start_ns):
    """Charge that the input's source delivers beyond its final current, over the input's swing, in pF."""
    step = run.input[-1] - run.input[0]
    if abs(step) < 1e-3:
        raise MeasureError("the input does not move, so its charge gives no capacitance")
    window = run.time >= start_ns * 1e-9
    charge = integral(run.time[window], -(run.input_current[window] - run.input_current[-1]))
    return charge / step * 1e12
