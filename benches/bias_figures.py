#!/usr/bin/env python3
# Figures of the bias bench

import math
import os
import sys
import tomllib
from pathlib import Path

WAVES = "bias_waves.txt"
COLUMNS = ("time", "vdd", "replica", "stack", "vbn", "control", "bias_current", "stack_current")
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "core.limits.toml"

MIN_ROWS = 20
SETTLED_S = 50e-9
STARTUP_BAND = 0.05

# A loop whose settled swing is under half of VDD/3 has not started, whatever
# its band says, so it reads the whole window as its start-up time
STARTED_SHARE = 0.5

# A dip under 1 mV counts as none, because the overshoot would be a ratio of noise
MIN_DIP_V = 1e-3


class FigureError(Exception):
    pass


def read(path):
    """Columns of the bench's wrdata table by name."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path} is missing; the deck wrote no waveforms")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or [name.lower() for name in lines[0]] != list(COLUMNS):
        found = " ".join(lines[0]) if lines else "nothing"
        raise FigureError(f"{path}: header {found!r}, expected {' '.join(COLUMNS)!r}")
    rows = lines[1:]
    if len(rows) < MIN_ROWS:
        raise FigureError(f"{path}: {len(rows)} rows, expected at least {MIN_ROWS}")

    # parse every row, all finite and of full length
    table = []
    for number, row in enumerate(rows, start=2):
        if len(row) != len(COLUMNS):
            raise FigureError(f"{path}, line {number}: {len(row)} values, expected {len(COLUMNS)}")
        try:
            values = [float(value) for value in row]
        except ValueError:
            raise FigureError(f"{path}, line {number}: garbled value in {' '.join(row)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise FigureError(f"{path}, line {number}: a value is not finite")
        table.append(values)
    waves = {name: [row[index] for row in table] for index, name in enumerate(COLUMNS)}

    # check that time runs forward
    time = waves["time"]
    for index in range(1, len(time)):
        if time[index] <= time[index - 1]:
            raise FigureError(f"{path}: time does not increase at {time[index]:.6g} s (row {index + 1})")
    return waves


def average(waves, name, start, stop):
    """Time-weighted mean of a column between two instants."""
    time, values = waves["time"], waves[name]
    area = span = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right > left:
            area += (right - left) * (values[index - 1] + values[index]) / 2
            span += right - left
    if span <= 0:
        raise FigureError(f"no samples of {name} between {start:.6g} s and {stop:.6g} s")
    return area / span


def instants(waves):
    """End of the supply ramp and the step instant."""
    time, vdd, control = waves["time"], waves["vdd"], waves["control"]
    supply = vdd[-1]
    if supply <= 0:
        raise FigureError(f"the supply ends at {supply:.4g} V")
    ramp_end = next(t for t, v in zip(time, vdd) if v >= supply - 1e-4)
    step = next((t for t, c in zip(time, control) if c > 1e-3), None)
    if step is None:
        raise FigureError("the step control never rises, so there is no step")
    if step - ramp_end < SETTLED_S or time[-1] - step < SETTLED_S:
        raise FigureError(f"the ramp ends at {ramp_end:.6g} s and the step is at {step:.6g} s "
                          f"in a window to {time[-1]:.6g} s; each stretch needs {SETTLED_S:.3g} s")
    return ramp_end, step


def startup(waves, ramp_end, step, settled, nominal):
    """Time from the end of the ramp until the replica swing stays within its band, in s."""
    window = step - ramp_end
    if settled < STARTED_SHARE * nominal:
        return window
    band = STARTUP_BAND * settled
    time = waves["time"]
    deviation = [abs(v - r - settled) for v, r in zip(waves["vdd"], waves["replica"])]
    stretch = [index for index, t in enumerate(time) if ramp_end <= t < step]

    # treat a swing still moving just before the step as never settled
    if any(deviation[index] > band for index in stretch if time[index] >= step - SETTLED_S):
        return window

    # find the last sample outside the band, then interpolate the way back in
    outside = [index for index in stretch if deviation[index] > band]
    if not outside:
        return 0.0
    last = outside[-1]
    share = (deviation[last] - band) / (deviation[last] - deviation[last + 1])
    return time[last] + share * (time[last + 1] - time[last]) - ramp_end


def overshoot(waves, step):
    """VBN above its final value after the dip, as a share of the dip, in %."""
    time, vbn = waves["time"], waves["vbn"]
    final = average(waves, "vbn", time[-1] - SETTLED_S, time[-1])
    after = [index for index, t in enumerate(time) if t >= step]
    least = min(after, key=lambda index: vbn[index])
    dip = final - vbn[least]
    if dip < MIN_DIP_V:
        raise FigureError(f"VBN shows no dip after the step ({dip * 1e3:.3f} mV under its final {final:.4f} V)")
    peak = max(vbn[least:])
    return max(0.0, 100 * (peak - final) / dip)


def figures(waves):
    """(name, value) of every figure in print order; the overshoot comes last, as it can fail alone."""
    ramp_end, step = instants(waves)
    start = step - SETTLED_S
    vdd = average(waves, "vdd", start, step)
    nominal = vdd / 3
    replica_swing = vdd - average(waves, "replica", start, step)
    stack_swing = vdd - average(waves, "stack", start, step)
    replica_error = 100 * (replica_swing / nominal - 1)
    stack_error = 100 * (stack_swing / nominal - 1)
    yield "swing_error_pct", max(replica_error, stack_error, key=abs)
    yield "replica_error_pct", replica_error
    yield "stack_error_pct", stack_error
    yield "startup_ns", 1e9 * startup(waves, ramp_end, step, replica_swing, nominal)
    yield "tail_ua", 1e6 * average(waves, "stack_current", start, step)
    yield "supply_ua", 1e6 * average(waves, "bias_current", start, step)
    yield "vbn_v", average(waves, "vbn", start, step)
    yield "overshoot_pct", overshoot(waves, step)


def limits(path=LIMITS):
    """Specification rows of the bias bench by figure name."""
    rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    return {row["figure"].split(".", 1)[1]: row for row in rows if row["figure"].startswith("bias.")}


def judge(values, rows=None):
    """Rows that the figures fail, each as (row, figure, value), the way sign-off judges them."""
    rows = limits() if rows is None else rows
    failures = []
    for figure, row in rows.items():
        value = values[figure]
        low = "min" in row and value < row["min"]
        high = "max" in row and value > row["max"]
        # a lone max is not met by a negative figure
        negative = "max" in row and "min" not in row and value < 0
        if low or high or negative:
            failures.append((row["name"], figure, value))
    return failures


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("bias_figures: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    # print each figure as it is worked out, so a failed run still shows the others
    try:
        for name, value in figures(read(Path(folder) / WAVES)):
            text = f"{value:.4f}"
            print(f"{name} = {'0.0000' if float(text) == 0 else text}", flush=True)
    except FigureError as error:
        print(f"bias_figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
