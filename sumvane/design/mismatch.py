# Mismatch step of the stage design

import math
import os
import statistics
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from .. import cells, kit, spice
from ..cells.topology import snap
from .common import STANDIN, instance, levels, reference, stage_device, standin
from .tail import fit_tail

SIGMAS = 3
SAMPLES = 200
SPLIT_SAMPLES = 100
BATCH = 25

# Fixed seeds: batch k of a run takes its base plus k
SEARCH_SEED = 1000
FINAL_SEED = 3000
SPLIT_SEED = 5000

# z of the two-sided 95% interval; its upper end is the bound that is judged
CONFIDENCE_Z = 1.959964

# Ladder of the search: the loads scale by b squared in W and L and the tail by b,
# because load area is cheap over the NMOS band while every tail finger widens the
# cell. The design step keeps the tail's scaled length and sets its width again.
TAIL_SCALES = (1.0, 1.25, 1.5, 1.75, 2.0, 2.25, 2.5)
LADDER = tuple((round(scale * scale, 4), scale) for scale in TAIL_SCALES)

# The cold slow corner has the least load headroom, so it fails first
CORNER_ORDER = ("slow_1p08V_m40C", "slow_1p08V_125C", "typ_1p20V_25C", "fast_1p32V_m40C")

# Device groups of the split in the stand-in bias, by their lines
REPLICA_GROUPS = (
    ("replica load", ("XLOAD",)),
    ("replica tail", ("XTAIL",)),
    ("replica switches", ("XUPPER", "XLOWER")),
)


class MismatchError(ValueError):
    pass


def groups(cell):
    """Device groups of the split, by their lines in the cell and in the stand-in bias."""
    names = {role: stage_device(cell, role).name for role in ("tail", "input", "centre", "input_load", "output_load")}
    return (
        (f"output load {names['output_load']}", (f"X{names['output_load']}",)),
        (f"tail {names['tail']}", (f"X{names['tail']}",)),
        (f"switches {names['input']}, {names['centre']} and input load {names['input_load']}",
         tuple(f"X{names[role]}" for role in ("input", "centre", "input_load"))),
        *REPLICA_GROUPS,
    )


def sigma_bound(sigma, count, z=CONFIDENCE_Z):
    """Upper end of the 95% interval of sigma from count samples (Wilson-Hilferty chi-square)."""
    if count < 2:
        raise MismatchError(f"a sigma needs two or more samples, not {count}")
    freedom = count - 1
    term = 2.0 / (9.0 * freedom)
    chi_square = freedom * (1.0 - term - z * math.sqrt(term)) ** 3
    if chi_square <= 0:
        raise MismatchError(f"{count} samples are too few for a bound on sigma")
    return sigma * math.sqrt(freedom / chi_square)


@dataclass(frozen=True)
class Spread:
    """Output 0 levels of one corner's samples against the highest 0."""

    corner: str
    count: int
    mean: float
    sigma: float
    limit: float

    @classmethod
    def of(cls, corner, zeros, limit):
        if len(zeros) < 2:
            raise MismatchError(f"{corner}: {len(zeros)} samples of the output 0; two or more are needed")
        return cls(corner, len(zeros), statistics.mean(zeros), statistics.stdev(zeros), limit)

    @property
    def bound(self):
        return sigma_bound(self.sigma, self.count)

    @property
    def headroom(self):
        return self.limit - self.mean

    @property
    def sigmas(self):
        """Headroom in units of the bound on sigma."""
        return self.headroom / self.bound if self.bound > 0 else math.inf

    @property
    def passes(self):
        return self.count >= SAMPLES and self.headroom >= SIGMAS * self.bound


def scale(sizes, step):
    """Loads and tail scaled in W and L together, so their current density holds."""
    load, tail = step
    return replace(sizes, w_p=snap(sizes.w_p * load), l_p=snap(sizes.l_p * load),
                   w_tail=snap(sizes.w_tail * tail), l_tail=snap(sizes.l_tail * tail))


def search(sizes, judge, ladder=LADDER, corners=CORNER_ORDER, make=scale):
    """Least ladder step whose spread passes at every corner; judge(corner, sizes) gives a Spread."""
    tried = []
    for step in ladder:
        candidate = make(sizes, step)
        spreads = []
        for corner in corners:
            print(f"mismatch step: loads x{step[0]:g}, tail x{step[1]:g} at {corner}", flush=True)
            spreads.append(judge(corner, candidate))
            if not spreads[-1].passes:
                break
        tried.append((step, spreads))
        if len(spreads) == len(corners) and all(spread.passes for spread in spreads):
            return step, candidate, tried
    step, spreads = tried[-1]
    worst = spreads[-1]
    raise MismatchError(
        f"no step of the mismatch ladder up to loads x{step[0]:g} and tail x{step[1]:g} keeps the output 0 "
        f"{SIGMAS} sigma under the highest 0: at {worst.corner} the mean is {worst.mean:.4f} V against "
        f"{worst.limit:.4f} V with a sigma bound of {worst.bound * 1e3:.1f} mV ({worst.sigmas:.2f} sigma, "
        f"{worst.count} samples)")


# Sample decks

def masked(subckt, keep):
    """Switch mismatch off on every device line not named in keep; None keeps all."""
    if keep is None:
        return subckt
    lines = []
    for line in subckt.splitlines():
        name = line.split()[0] if line.strip() else ""
        if name[:1].upper() == "X" and name not in keep:
            line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def sample_deck(corner, sizes, level, count, seed, keep=None):
    """count buffers with their input at the highest 0, each with a stand-in bias of its own."""
    cell = reference(sizes)
    lines = [
        f"* output 0 of {cell.name} under mismatch at {corner.name}, seed {seed}",
        f".options seed={seed}",
        spice.header(corner, mismatch=True).rstrip(),
        masked(cell.spice(), keep).rstrip(),
        masked(standin(sizes), keep).rstrip(),
        f"VDD vdd 0 {level.vdd:g}",
        f"VA a 0 {level.high_zero:.6g}",
    ]
    for index in range(count):
        lines += [f"XBIAS{index} vbn{index} vdd 0 {STANDIN}",
                  instance(cell, f"XDUT{index}", {"X": f"x{index}", "VBN": f"vbn{index}", "VSS": "0"})]
    lines += [
        ".control",
        "op",
        *[f"let zero{index} = v(x{index})" for index in range(count)],
        "print " + " ".join(f"zero{index}" for index in range(count)),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_zeros(output, count):
    values = spice.figures(output, [f"zero{index}" for index in range(count)])
    return [values[f"zero{index}"] for index in range(count)]


def workers():
    return max(1, len(os.sched_getaffinity(0)))


def sample(corner, sizes, level, count, seed, folder, keep=None):
    """Output 0 levels of count samples, run in batches of BATCH in parallel ngspice processes."""
    batches = [(index, min(BATCH, count - start)) for index, start in enumerate(range(0, count, BATCH))]

    def run(batch):
        index, size = batch
        deck = sample_deck(corner, sizes, level, size, seed + index, keep)
        return read_zeros(spice.run(deck, Path(folder) / f"batch{index}", name="samples"), size)

    with ThreadPoolExecutor(workers()) as pool:
        return [value for values in pool.map(run, batches) for value in values]


def spread(corner, sizes, level, folder, count=SAMPLES, seed=SEARCH_SEED, keep=None):
    zeros = sample(corner, sizes, level, count, seed, folder, keep)
    return Spread.of(corner.name, zeros, level.high_zero)


# Delay cost

def delay_deck(corner, sizes, level):
    """A buffer between a driving buffer and four loads, on a ramp between the drive levels."""
    cell = reference(sizes)
    middle = level.vdd - level.swing / 2
    low, high = level.high_zero, level.low_one
    lines = [
        f"* fan-out-4 delay of {cell.name} at {corner.name}",
        spice.header(corner).rstrip(),
        cell.spice().rstrip(),
        standin(sizes).rstrip(),
        f"VDD vdd 0 {level.vdd:g}",
        f"XBIAS vbn vdd 0 {STANDIN}",
        f"VIN in 0 PWL(0 {low:.6g} 1n {low:.6g} 1.1n {high:.6g} 4n {high:.6g} 4.1n {low:.6g})",
        instance(cell, "XDRIVE", {"A": "in", "X": "a", "VSS": "0"}),
        instance(cell, "XDUT", {"VSS": "0"}),
        *[instance(cell, f"XLOAD{index}", {"A": "x", "X": f"y{index}", "VSS": "0"}) for index in range(4)],
        ".control",
        "tran 1p 7n",
        # skip the first half nanosecond, where the operating point settles
        f"meas tran rise_delay trig v(a) val={middle:.6g} td=0.5n rise=1 targ v(x) val={middle:.6g} td=0.5n rise=1",
        f"meas tran fall_delay trig v(a) val={middle:.6g} td=0.5n fall=1 targ v(x) val={middle:.6g} td=0.5n fall=1",
        "print rise_delay fall_delay",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def delay(corner, sizes, level, folder):
    """Mean of the rising and falling fan-out-4 delay in seconds."""
    cell_name = reference(sizes).name
    output = spice.run(delay_deck(corner, sizes, level), folder, name="delay")
    values = spice.figures(output, ["rise_delay", "fall_delay"])
    for name, value in values.items():
        if not value > 0:
            raise MismatchError(f"{cell_name} {name.replace('_', ' ')} at {corner.name} is {value:g} s")
    return (values["rise_delay"] + values["fall_delay"]) / 2.0


# The step

@dataclass
class MismatchStep:
    base: cells.StageSizes
    step: tuple = None
    sizes: cells.StageSizes = None
    tail: object = None
    tried: list = field(default_factory=list)
    final: list = field(default_factory=list)
    groups: dict = field(default_factory=dict)
    delay_base: float = None
    delay_final: float = None


def split(corner, sizes, level, folder, count=SPLIT_SAMPLES, seed=SPLIT_SEED):
    """Sigma of the output 0 with mismatch on one device group at a time."""
    return [(name, spread(corner, sizes, level, Path(folder) / f"group{index}", count, seed, set(keep)).sigma)
            for index, (name, keep) in enumerate(groups(reference(sizes)))]


# Sizing against mismatch

def size_for_mismatch(sizes, v_swing, folder):
    """Least ladder step of loads and tail that holds the output 0 three sigma under the highest 0."""
    tails = {}

    # Scale the loads and the tail's length, then let the tail step set the width at that length
    # with the scaled loads, because they carry a little more current than the small ones
    def make(base, step):
        scaled = scale(base, step)
        print(f"sizing the tail at L = {scaled.l_tail:g} um", flush=True)
        tail = fit_tail(scaled, v_swing, Path(folder) / "tail" / f"{scaled.l_tail:.3f}")
        candidate = replace(scaled, w_tail=tail.w)
        tails[candidate] = tail
        return candidate

    def judge(name, candidate):
        corner = kit.corner(name)
        step = f"{candidate.w_p:.3f}_{candidate.w_tail:.3f}"
        return spread(corner, candidate, levels(corner, v_swing), Path(folder) / "search" / step / name)

    step, scaled, tried = search(sizes, judge, make=make)
    return MismatchStep(base=sizes, step=step, sizes=scaled, tried=tried, tail=tails[scaled])


def confirm_mismatch(step, sizes, v_swing, folder):
    """The final sizes at every corner on other seeds, the split by device group, and the delay cost."""
    folder = Path(folder)
    step.sizes = sizes
    for corner in kit.CORNERS:
        print(f"mismatch at the final sizes at {corner.name}", flush=True)
        level = levels(corner, v_swing)
        step.final.append(spread(corner, sizes, level, folder / "final" / corner.name, seed=FINAL_SEED))
        step.groups[corner.name] = split(corner, sizes, level, folder / "split" / corner.name)
    typical = levels(kit.TYPICAL, v_swing)
    step.delay_base = delay(kit.TYPICAL, step.base, typical, folder / "delay_base")
    step.delay_final = delay(kit.TYPICAL, sizes, typical, folder / "delay_final")
    failing = [item for item in step.final if not item.passes]
    if failing:
        worst = min(failing, key=lambda item: item.sigmas)
        raise MismatchError(
            f"at the final sizes the output 0 at {worst.corner} is {worst.sigmas:.2f} sigma under the highest 0, "
            f"short of {SIGMAS} (mean {worst.mean:.4f} V, sigma bound {worst.bound * 1e3:.1f} mV)")
    return step
