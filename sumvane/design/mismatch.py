# Mismatch step of the stage design

import math
import os
import statistics
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from .. import cells, extract, kit, loop, spice
from ..cells.bias import FANOUT_LEAST, REPLICA_ROLES, BiasSizes
from ..cells.topology import snap
from .common import BIAS, BIAS_NODESET, bias_cell, bias_lines, instance, levels, reference, stage_device
from .tail import fit_tail

SIGMAS = 3
SAMPLES = 200
SPLIT_SAMPLES = 100
BATCH = 25

# Fixed seeds: batch or sample k of a run takes its base plus k
SEARCH_SEED = 1000
FINAL_SEED = 3000
SPLIT_SEED = 5000
JOINT_SEED = 7000
AMPLIFIER_SEED = 9000

# A bias sample takes its run's seed plus this, so that it never shares a seed with a
# batch of the gate's own samples
BIAS_SEEDS = 100000

# z of the two-sided 95% interval; its upper end is the bound that is judged
CONFIDENCE_Z = 1.959964

# Ladder of the search: the loads scale by b squared in W and L and the tail by b,
# because load area is cheap over the NMOS band while every tail finger widens the
# cell. The design step keeps the tail's scaled length and sets its width again.
TAIL_SCALES = (1.0, 1.25, 1.5, 1.75, 2.0, 2.25, 2.5)
LADDER = tuple((round(scale * scale, 4), scale) for scale in TAIL_SCALES)

# Unit stacks of the bias replica, tried least first at each step of the ladder, because
# they cost one bias cell's current and no gate area
REPLICAS = (1, 2, 4)

# The amplifier's input-referred offset, pair and mirrors together, may add no more than
# this share of the cell's own variance. Its mirrors grow in area at a fixed W/L until it
# does, while their gate load lowers the loop's second pole, so the phase margin at the
# least fan-out bounds them. Longer mirrors at a fixed width were tried and dropped:
# at 1.5 times the length the loop settles at slow_1p08V_m40C with T negative at DC.
# The ladder ends where the NMOS mirror's single finger still fits the NMOS band.
AMPLIFIER_SHARE = 0.20
MIRROR_SCALES = (1.0, 1.25, 1.5)
PHASE_MARGIN = 60.0

# The bias share by sampling and by slope times the spread of VBN must agree this well
AGREEMENT = 0.30
VBN_STEP = 0.002

# The cold slow corner has the least load headroom, so it fails first
CORNER_ORDER = ("slow_1p08V_m40C", "slow_1p08V_125C", "typ_1p20V_25C", "fast_1p32V_m40C")
BIAS_CORNER = "slow_1p08V_m40C"

# Device groups of pfscl_bias, by role
BIAS_GROUPS = (
    ("replica", REPLICA_ROLES),
    ("amplifier pair", ("pair_reference", "pair_replica")),
    ("mirrors", ("diode_a", "diode_b", "copy_a", "copy_b", "mirror_diode", "mirror_output")),
    ("divider", ("divider_top", "divider_middle", "divider_bottom")),
    ("amplifier tail and start-up", ("amplifier_tail", "startup_pullup", "startup_sense", "startup_kick",
                                     "vbn_capacitor")),
)
AMPLIFIER = ("amplifier pair", "mirrors")


class MismatchError(ValueError):
    """A refused mismatch step; tried holds the search's steps where it got that far."""

    def __init__(self, message, tried=None):
        super().__init__(message)
        self.tried = tried
        self.step = None


class FinalSpreadError(MismatchError):
    """The final sizes miss on other seeds; the step's totals hold the figures."""


class AmplifierError(MismatchError):
    """No mirror serves a count of stacks; trials holds what was tried."""

    def __init__(self, message, trials):
        super().__init__(message)
        self.trials = trials


def groups(cell):
    """The cell's device groups of the split, by their lines."""
    names = {role: stage_device(cell, role).name for role in ("tail", "input", "centre", "input_load", "output_load")}
    return (
        (f"output load {names['output_load']}", (f"X{names['output_load']}",)),
        (f"tail {names['tail']}", (f"X{names['tail']}",)),
        (f"switches {names['input']}, {names['centre']} and input load {names['input_load']}",
         tuple(f"X{names[role]}" for role in ("input", "centre", "input_load"))),
    )


def bias_groups(cell):
    """pfscl_bias's device groups by their lines; every device falls in exactly one."""
    result = []
    for name, roles in BIAS_GROUPS:
        lines = tuple(f"X{device.name}" for device in cell.devices if device.role in roles)
        if not lines:
            raise MismatchError(f"{cell.name} has no device in the bias group {name}")
        result.append((name, lines))
    placed = [line for _, lines in result for line in lines]
    missing = sorted({f"X{device.name}" for device in cell.devices} - set(placed))
    if missing:
        raise MismatchError(f"{cell.name}: {', '.join(missing)} fall in no bias group")
    return tuple(result)


def amplifier_lines(cell):
    return {line for name, lines in bias_groups(cell) if name in AMPLIFIER for line in lines}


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


def skewness(values):
    """Sample skewness (the adjusted Fisher-Pearson coefficient)."""
    count = len(values)
    if count < 3:
        raise MismatchError(f"a skew needs three or more samples, not {count}")
    mean = statistics.fmean(values)
    second = sum((value - mean) ** 2 for value in values) / count
    third = sum((value - mean) ** 3 for value in values) / count
    if second == 0:
        return 0.0
    return third / second ** 1.5 * math.sqrt(count * (count - 1)) / (count - 2)


class Margin:
    """Headroom under the highest 0, judged against the upper bound on sigma."""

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


@dataclass(frozen=True)
class Spread(Margin):
    """Output 0 levels of one corner's samples against the highest 0."""

    corner: str
    count: int
    mean: float
    sigma: float
    limit: float
    lowest: float = None
    highest: float = None
    skew: float = None

    @classmethod
    def of(cls, corner, zeros, limit):
        if len(zeros) < 2:
            raise MismatchError(f"{corner}: {len(zeros)} samples of the output 0; two or more are needed")
        skew = skewness(zeros) if len(zeros) > 2 else None
        return cls(corner, len(zeros), statistics.mean(zeros), statistics.stdev(zeros), limit,
                   min(zeros), max(zeros), skew)

    @property
    def bound(self):
        return sigma_bound(self.sigma, self.count)


@dataclass(frozen=True)
class Total(Margin):
    """The cell's own spread at the nominal VBN and the bias cell's share, added in quadrature.

    The bias share moves the mean by its samples' mean less the 0 level on the nominal bias.
    bias is None where the cell's own spread fails alone, or where no amplifier serves (reason),
    so the bias cell was not sampled.
    """

    cell: Spread
    bias: Spread = None
    nominal: float = None
    reason: str = ""

    @property
    def corner(self):
        return self.cell.corner

    @property
    def limit(self):
        return self.cell.limit

    @property
    def count(self):
        return min(self.cell.count, self.bias.count) if self.bias else self.cell.count

    @property
    def mean(self):
        return self.cell.mean + (self.bias.mean - self.nominal if self.bias else 0.0)

    @property
    def sigma(self):
        return math.hypot(self.cell.sigma, self.bias.sigma if self.bias else 0.0)

    @property
    def bound(self):
        return math.hypot(self.cell.bound, self.bias.bound if self.bias else 0.0)

    @property
    def passes(self):
        return self.bias is not None and super().passes


def scale(sizes, step):
    """Loads and tail scaled in W and L together, so their current density holds."""
    load, tail = step[:2]
    return replace(sizes, w_p=snap(sizes.w_p * load), l_p=snap(sizes.l_p * load),
                   w_tail=snap(sizes.w_tail * tail), l_tail=snap(sizes.l_tail * tail))


def mirrors(bias_sizes, factor, replicas):
    """The bias sizes with k replica stacks and both mirrors factor times the default area at its W/L."""
    base, root = BiasSizes(), math.sqrt(factor)
    return replace(bias_sizes, replicas=replicas,
                   w_mirror_p=snap(base.w_mirror_p * root), l_mirror_p=snap(base.l_mirror_p * root),
                   w_mirror_n=snap(base.w_mirror_n * root), l_mirror_n=snap(base.l_mirror_n * root))


def mirror_factor(bias_sizes):
    """Area of the PMOS mirrors against the default."""
    base = BiasSizes()
    return bias_sizes.w_mirror_p * bias_sizes.l_mirror_p / (base.w_mirror_p * base.l_mirror_p)


def step_name(step):
    text = f"loads x{step[0]:g}, tail x{step[1]:g}"
    return text + (f", {step[2]} replica stacks" if len(step) > 2 else "")


def search(sizes, judge, ladder=LADDER, corners=CORNER_ORDER, make=scale, accept=None):
    """Least ladder step whose spread passes at every corner; judge(corner, sizes) gives a Spread.

    accept(step, candidate), where given, confirms a passing step; a step it turns down leaves the
    search going on to the next.
    """
    tried = []
    for step in ladder:
        candidate = make(sizes, step)
        spreads = []
        for corner in corners:
            print(f"mismatch step: {step_name(step)} at {corner}", flush=True)
            spreads.append(judge(corner, candidate))
            if not spreads[-1].passes:
                break
        tried.append((step, spreads))
        if len(spreads) == len(corners) and all(spread.passes for spread in spreads):
            try:
                if accept is None or accept(step, candidate):
                    return step, candidate, tried
            except MismatchError as error:
                error.tried = error.tried or tried
                raise
    step, spreads = tried[-1]
    worst = min(spreads, key=lambda spread: spread.sigmas) if all(item.passes for item in spreads) else spreads[-1]
    if worst.passes:
        raise MismatchError(f"no step of the mismatch ladder up to {step_name(step)} passes its final check on "
                            "other seeds", tried)
    raise MismatchError(
        f"no step of the mismatch ladder up to {step_name(step)} keeps the output 0 "
        f"{SIGMAS} sigma under the highest 0: at {worst.corner} the mean is {worst.mean:.4f} V against "
        f"{worst.limit:.4f} V with a sigma bound of {worst.bound * 1e3:.1f} mV ({worst.sigmas:.2f} sigma, "
        f"{worst.count} samples)", tried)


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


def cell_deck(corner, sizes, level, vbn, count, seed, keep=None):
    """count buffers with their input at the highest 0, on one VBN source at the nominal bias."""
    cell = reference(sizes)
    lines = [
        f"* output 0 of {cell.name} under its own mismatch at {corner.name}, seed {seed}",
        f".options seed={seed}",
        spice.header(corner, mismatch=True).rstrip(),
        masked(cell.spice(), keep).rstrip(),
        f"VDD vdd 0 {level.vdd:g}",
        f"VA a 0 {level.high_zero:.6g}",
        f"VVBN vbn 0 {vbn:.9g}",
    ]
    for index in range(count):
        lines.append(instance(cell, f"XDUT{index}", {"X": f"x{index}", "VSS": "0"}))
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


def bias_deck(corner, sizes, bias_sizes, level, seed, keep=None, cell_mismatch=False):
    """One pfscl_bias under mismatch and a buffer on its VBN; the buffer's own mismatch is off
    unless cell_mismatch."""
    cell = reference(sizes)
    bias = bias_cell(sizes, bias_sizes)
    return "\n".join([
        f"* output 0 of {cell.name} on a mismatched {BIAS} at {corner.name}, seed {seed}",
        f".options seed={seed} itl2=400",
        spice.header(corner, mismatch=True, resistors=True).rstrip(),
        masked(bias.spice(), keep).rstrip(),
        (cell.spice() if cell_mismatch else masked(cell.spice(), set())).rstrip(),
        f"VDD vdd 0 {level.vdd:g}",
        f"VA a 0 {level.high_zero:.6g}",
        f"XBIAS vbn vdd 0 {BIAS}",
        f".nodeset v(vbn)={BIAS_NODESET:g}",
        instance(cell, "XDUT", {"VSS": "0"}),
        ".control",
        "op",
        "let zero = v(x)",
        "let bias = v(vbn)",
        "print zero bias",
        ".endc",
        ".end",
        "",
    ])


def nominal_deck(corner, sizes, bias_sizes, level, step=VBN_STEP):
    """The 0 level on the nominal bias, and on a VBN source at its VBN and a step either side."""
    cell = reference(sizes)
    return "\n".join([
        f"* output 0 of {cell.name} on the nominal {BIAS} and its slope in VBN at {corner.name}",
        spice.header(corner, resistors=True).rstrip(),
        cell.spice().rstrip(),
        bias_lines(sizes, level, bias_sizes=bias_sizes),
        f"VDD vdd 0 {level.vdd:g}",
        f"VA a 0 {level.high_zero:.6g}",
        instance(cell, "XDUT", {"VSS": "0"}),
        f"VSTEP vstep 0 {BIAS_NODESET:g}",
        instance(cell, "XSTEP", {"X": "xs", "VBN": "vstep", "VSS": "0"}),
        ".control",
        # make the vectors in const first, as let const.NAME only writes one that is there
        "setplot const",
        *[f"let {name} = 0" for name in ("vbn0", "zero0", "zero_source", "zero_below", "zero_above")],
        "op",
        "let const.vbn0 = v(vbn)",
        "let const.zero0 = v(x)",
        "let vstep = const.vbn0",
        "alter VSTEP dc = $&vstep",
        "op",
        "let const.zero_source = v(xs)",
        f"let vstep = const.vbn0 - {step:g}",
        "alter VSTEP dc = $&vstep",
        "op",
        "let const.zero_below = v(xs)",
        f"let vstep = const.vbn0 + {step:g}",
        "alter VSTEP dc = $&vstep",
        "op",
        "let const.zero_above = v(xs)",
        "setplot const",
        f"let slope = (zero_above - zero_below) / {2 * step:g}",
        "let nominal_vbn = vbn0",
        "let nominal_zero = zero0",
        "let source_zero = zero_source",
        "print nominal_vbn nominal_zero source_zero slope",
        ".endc",
        ".end",
        "",
    ])


@dataclass(frozen=True)
class Nominal:
    corner: str
    vbn: float
    zero: float
    slope: float


# Source and bias cell must give the same 0 level, or the cell's own samples sit elsewhere
SOURCE_AGREEMENT = 1e-4


def nominal(corner, sizes, bias_sizes, level, folder):
    """VBN and the 0 level on the nominal bias cell, and the 0 level's slope in VBN."""
    output = spice.run(nominal_deck(corner, sizes, bias_sizes, level), folder, name="nominal")
    values = spice.figures(output, ["nominal_vbn", "nominal_zero", "source_zero", "slope"])
    if abs(values["source_zero"] - values["nominal_zero"]) > SOURCE_AGREEMENT:
        raise MismatchError(
            f"{corner.name}: the 0 level on a VBN source at the bias cell's {values['nominal_vbn']:.6f} V is "
            f"{values['source_zero']:.6f} V against {values['nominal_zero']:.6f} V on the bias cell")
    return Nominal(corner.name, values["nominal_vbn"], values["nominal_zero"], values["slope"])


def read_zeros(output, count):
    values = spice.figures(output, [f"zero{index}" for index in range(count)])
    return [values[f"zero{index}"] for index in range(count)]


def workers():
    return max(1, len(os.sched_getaffinity(0)))


def parallel(function, items):
    with ThreadPoolExecutor(workers()) as pool:
        return list(pool.map(function, items))


def cell_samples(corner, sizes, level, vbn, count, seed, folder, keep=None):
    """Output 0 levels of count samples of the cell's own devices, in batches of BATCH."""
    batches = [(index, min(BATCH, count - start)) for index, start in enumerate(range(0, count, BATCH))]

    def run(batch):
        index, size = batch
        deck = cell_deck(corner, sizes, level, vbn, size, seed + index, keep)
        return read_zeros(spice.run(deck, Path(folder) / f"batch{index}", name="samples"), size)

    return [value for values in parallel(run, batches) for value in values]


def bias_samples(corner, sizes, bias_sizes, level, count, seed, folder, keep=None, cell_mismatch=False):
    """(0 level, VBN) of count bias cells under mismatch, one ngspice process each.

    A deck of several loops falls back on gmin stepping over all of them, which costs far
    more than the model load of one process a sample.
    """
    def run(index):
        deck = bias_deck(corner, sizes, bias_sizes, level, BIAS_SEEDS + seed + index, keep, cell_mismatch)
        values = spice.figures(spice.run(deck, Path(folder) / f"sample{index}", name="sample"), ["zero", "bias"])
        return values["zero"], values["bias"]

    return parallel(run, range(count))


def cell_spread(corner, sizes, level, vbn, folder, count=SAMPLES, seed=SEARCH_SEED, keep=None):
    return Spread.of(corner.name, cell_samples(corner, sizes, level, vbn, count, seed, folder, keep), level.high_zero)


@dataclass(frozen=True)
class BiasShare:
    """The bias cell's share of the 0 level, sampled, and as slope times the spread of VBN."""

    spread: Spread
    vbn_sigma: float
    slope: float

    @property
    def estimate(self):
        return abs(self.slope) * self.vbn_sigma

    @property
    def ratio(self):
        """Sampled share over slope times VBN spread."""
        return self.spread.sigma / self.estimate if self.estimate > 0 else math.inf

    @property
    def agrees(self):
        return abs(self.ratio - 1.0) <= AGREEMENT


def bias_share(corner, sizes, bias_sizes, level, slope, folder, count=SAMPLES, seed=SEARCH_SEED, keep=None):
    pairs = bias_samples(corner, sizes, bias_sizes, level, count, seed, folder, keep)
    zeros = [zero for zero, _ in pairs]
    vbns = [vbn for _, vbn in pairs]
    if len(vbns) < 2:
        raise MismatchError(f"{corner.name}: {len(vbns)} bias samples; two or more are needed")
    return BiasShare(Spread.of(corner.name, zeros, level.high_zero), statistics.stdev(vbns), slope)


def check_agreement(share):
    if not share.agrees:
        raise MismatchError(
            f"at {share.spread.corner} the bias cell's share of the 0 level is {share.spread.sigma * 1e3:.2f} mV "
            f"sampled but {share.estimate * 1e3:.2f} mV as slope times the spread of VBN "
            f"({share.slope:.2f} V/V x {share.vbn_sigma * 1e3:.3f} mV), a ratio of {share.ratio:.2f}, "
            f"outside 1 +- {AGREEMENT:g}")
    return share


# Delay cost

def delay_deck(corner, sizes, level, bias_sizes=None):
    """A buffer between a driving buffer and four loads, on a ramp between the drive levels."""
    cell = reference(sizes)
    middle = level.vdd - level.swing / 2
    low, high = level.high_zero, level.low_one
    lines = [
        f"* fan-out-4 delay of {cell.name} at {corner.name}",
        spice.header(corner, resistors=True).rstrip(),
        cell.spice().rstrip(),
        bias_lines(sizes, level, bias_sizes=bias_sizes),
        f"VDD vdd 0 {level.vdd:g}",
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


def delay(corner, sizes, level, folder, bias_sizes=None):
    """Mean of the rising and falling fan-out-4 delay in seconds."""
    cell_name = reference(sizes).name
    output = spice.run(delay_deck(corner, sizes, level, bias_sizes), folder, name="delay")
    values = spice.figures(output, ["rise_delay", "fall_delay"])
    for name, value in values.items():
        if not value > 0:
            raise MismatchError(f"{cell_name} {name.replace('_', ' ')} at {corner.name} is {value:g} s")
    return (values["rise_delay"] + values["fall_delay"]) / 2.0


# The amplifier

@dataclass(frozen=True)
class AmplifierTrial:
    replicas: int
    factor: float
    sigma: float
    cell_sigma: float
    phase_margin: float = None

    @property
    def share(self):
        return (self.sigma / self.cell_sigma) ** 2 if self.cell_sigma > 0 else math.inf

    @property
    def meets(self):
        return self.share <= AMPLIFIER_SHARE


def phase_margin(sizes, bias_sizes, folder):
    """Least phase margin of the drawn loop at the least fan-out over every corner.

    The candidate is drawn and extracted, as the views step judges it, because the wiring of
    the drawn cell lowers the margin against its schematic, most at the cold slow corner.
    """
    folder = Path(folder)
    netlist = loop.read_extracted(extract.drawn(cells.build(loop.CELL, sizes, bias_sizes), folder / "drawn"))
    return min(loop.measure(corner, sizes, FANOUT_LEAST, folder / corner.name, bias_sizes, netlist).phase_margin
               for corner in kit.CORNERS)


def size_amplifier(sizes, bias_sizes, replicas, cell_sigma, slope, v_swing, folder, seed=AMPLIFIER_SEED,
                   factors=MIRROR_SCALES, margin=phase_margin):
    """Least mirror area whose amplifier offset meets its share, then the phase margin it leaves.

    Gives the bias sizes and the trials; a MismatchError says why no mirror serves these stacks.
    """
    corner = kit.corner(BIAS_CORNER)
    level = levels(corner, v_swing)
    trials = []
    for factor in factors:
        candidate = mirrors(bias_sizes, factor, replicas)
        keep = amplifier_lines(bias_cell(sizes, candidate))
        print(f"amplifier offset with {replicas} replica stacks and mirrors x{factor:g} at {corner.name}", flush=True)
        share = bias_share(corner, sizes, candidate, level, slope, Path(folder) / f"{replicas}_{factor:g}",
                           seed=seed, keep=keep)
        trial = AmplifierTrial(replicas, factor, share.spread.sigma, cell_sigma)
        if trial.meets:
            trial = replace(trial, phase_margin=margin(sizes, candidate, Path(folder) / f"loop_{replicas}_{factor:g}"))
            trials.append(trial)
            if trial.phase_margin < PHASE_MARGIN:
                raise AmplifierError(
                    f"mirrors of x{factor:g} the area meet the amplifier's offset share ({trial.share:.2f} of the cell's "
                    f"own variance) but leave a phase margin of {trial.phase_margin:.1f} degrees at {FANOUT_LEAST} "
                    f"tails, under {PHASE_MARGIN:g}", trials)
            return candidate, trials
        trials.append(trial)
    worst = trials[-1]
    raise AmplifierError(
        f"no mirror area up to x{factors[-1]:g} holds the amplifier's offset to {AMPLIFIER_SHARE:g} of the cell's "
        f"own variance at {corner.name}: {worst.sigma * 1e3:.2f} mV against {worst.cell_sigma * 1e3:.2f} mV "
        f"({worst.share:.2f})", trials)


# The step

@dataclass
class MismatchStep:
    base: cells.StageSizes
    step: tuple = None
    sizes: cells.StageSizes = None
    bias: BiasSizes = None
    tail: object = None
    tried: list = field(default_factory=list)
    amplifier: list = field(default_factory=list)
    final: list = field(default_factory=list)
    shares: dict = field(default_factory=dict)
    joint: list = field(default_factory=list)
    groups: dict = field(default_factory=dict)
    delay_base: float = None
    delay_final: float = None
    amplifier_final: AmplifierTrial = None
    rejected: list = field(default_factory=list)


def split(corner, sizes, bias_sizes, level, vbn, folder, count=SPLIT_SAMPLES, seed=SPLIT_SEED):
    """Sigma of the output 0 with mismatch on one device group at a time."""
    folder = Path(folder)
    result = [(name, cell_spread(corner, sizes, level, vbn, folder / f"group{index}", count, seed, set(keep)).sigma)
              for index, (name, keep) in enumerate(groups(reference(sizes)))]
    for index, (name, keep) in enumerate(bias_groups(bias_cell(sizes, bias_sizes))):
        pairs = bias_samples(corner, sizes, bias_sizes, level, count, seed, folder / f"bias{index}", set(keep))
        result.append((f"bias cell: {name}", statistics.stdev([zero for zero, _ in pairs])))
    return result


def size_for_mismatch(sizes, v_swing, folder, bias_sizes=None, ladder=LADDER, replicas=REPLICAS, accept=None):
    """Least ladder step of loads and tail, then of replica stacks, that holds the output 0 three
    sigma under the highest 0 with the bias cell's share added.

    accept(step, stage sizes, bias sizes, tail step), where given, is the final check of a passing
    step; a step that it turns down leaves the search going on.
    """
    folder = Path(folder)
    bias_sizes = bias_sizes or BiasSizes()
    tails, nominals, own, amplifiers, trials = {}, {}, {}, {}, []

    # Scale the loads and the tail's length, then let the tail step set the width at that length
    # with the scaled loads, because they carry a little more current than the small ones
    stages = {}

    def make(base, step):
        key = step[:2]
        if key not in stages:
            scaled = scale(base, key)
            print(f"sizing the tail at L = {scaled.l_tail:g} um", flush=True)
            tail = fit_tail(scaled, v_swing, folder / "tail" / f"{scaled.l_tail:.3f}", bias_sizes)
            stages[key] = replace(scaled, w_tail=tail.w)
            tails[stages[key]] = tail
        return stages[key], step[2]

    # The cell's own samples sit on the VBN of the bias cell at its starting sizes, so the
    # bias share's mean is taken against the 0 level there
    def reference_point(name, stage):
        if (name, stage) not in nominals:
            corner = kit.corner(name)
            nominals[name, stage] = nominal(corner, stage, bias_sizes, levels(corner, v_swing),
                                            folder / "nominal" / f"{stage.w_p:.3f}_{stage.w_tail:.3f}" / name)
        return nominals[name, stage]

    def own_spread(name, stage):
        if (name, stage) not in own:
            corner = kit.corner(name)
            point = reference_point(name, stage)
            own[name, stage] = cell_spread(corner, stage, levels(corner, v_swing), point.vbn,
                                           folder / "search" / f"{stage.w_p:.3f}_{stage.w_tail:.3f}" / name)
        return own[name, stage]

    # An amplifier that no mirror serves fails the candidate, not the design
    def amplifier(stage, count):
        if (stage, count) not in amplifiers:
            cell = own_spread(BIAS_CORNER, stage)
            slope = reference_point(BIAS_CORNER, stage).slope
            try:
                amplifiers[stage, count], found = size_amplifier(
                    stage, bias_sizes, count, cell.sigma, slope, v_swing,
                    folder / "amplifier" / f"{stage.w_p:.3f}_{stage.w_tail:.3f}")
            except AmplifierError as error:
                amplifiers[stage, count], found = str(error), error.trials
            trials.extend(found)
        return amplifiers[stage, count]

    def judge(name, candidate):
        stage, count = candidate
        cell = own_spread(name, stage)
        alone = Total(cell)
        if alone.headroom < SIGMAS * alone.bound:
            return alone
        bias = amplifier(stage, count)
        if isinstance(bias, str):
            return Total(cell, reason=bias)
        corner = kit.corner(name)
        point = reference_point(name, stage)
        share = bias_share(corner, stage, bias, levels(corner, v_swing), point.slope,
                           folder / "search" / f"{stage.w_p:.3f}_{stage.w_tail:.3f}_{count}" / name)
        return Total(cell, share.spread, point.zero)

    def accepted(step, candidate):
        stage, count = candidate
        return accept(step, stage, amplifiers[stage, count], tails[stage])

    steps = [(*step, count) for step in ladder for count in replicas]
    try:
        step, (stage, count), tried = search(sizes, judge, ladder=steps, make=make,
                                             accept=accepted if accept else None)
    except MismatchError as error:
        error.step = error.step or MismatchStep(base=sizes)
        error.step.tried = error.step.tried or error.tried or []
        error.step.amplifier = error.step.amplifier or trials
        raise
    result = MismatchStep(base=sizes, step=step, sizes=stage, bias=amplifiers[stage, count], tried=tried,
                          tail=tails[stage], amplifier=trials)
    return result


def confirm_mismatch(step, sizes, v_swing, folder):
    """The final sizes at every corner on other seeds: the total and its parts, the two ways to the
    bias share, a joint draw for the distribution, the amplifier's share, the split and the delay."""
    folder = Path(folder)
    step.sizes = sizes
    bias = step.bias
    for corner in kit.CORNERS:
        print(f"mismatch at the final sizes at {corner.name}", flush=True)
        level = levels(corner, v_swing)
        here = folder / "final" / corner.name
        point = nominal(corner, sizes, bias, level, here / "nominal")
        cell = cell_spread(corner, sizes, level, point.vbn, here / "cell", seed=FINAL_SEED)
        share = bias_share(corner, sizes, bias, level, point.slope, here / "bias", seed=FINAL_SEED)
        step.final.append(Total(cell, share.spread, point.zero))
        step.shares[corner.name] = share
        joint = [zero for zero, _ in bias_samples(corner, sizes, bias, level, SAMPLES, JOINT_SEED, here / "joint",
                                                  cell_mismatch=True)]
        step.joint.append(Spread.of(corner.name, joint, level.high_zero))
        step.groups[corner.name] = split(corner, sizes, bias, level, point.vbn, folder / "split" / corner.name)
        if corner.name == BIAS_CORNER:
            keep = amplifier_lines(bias_cell(sizes, bias))
            amplifier = bias_share(corner, sizes, bias, level, point.slope, here / "amplifier",
                                   seed=FINAL_SEED, keep=keep)
            step.amplifier_final = AmplifierTrial(bias.replicas, mirror_factor(bias), amplifier.spread.sigma,
                                                  cell.sigma)
    typical = levels(kit.TYPICAL, v_swing)
    step.delay_base = delay(kit.TYPICAL, step.base, typical, folder / "delay_base")
    step.delay_final = delay(kit.TYPICAL, sizes, typical, folder / "delay_final", bias)

    # refuse on the spread, then on the two ways to the bias share, then on the amplifier
    failing = [item for item in step.final if not item.passes]
    if failing:
        worst = min(failing, key=lambda item: item.sigmas)
        raise FinalSpreadError(
            f"at the final sizes the output 0 at {worst.corner} is {worst.sigmas:.2f} sigma under the highest 0, "
            f"short of {SIGMAS} (mean {worst.mean:.4f} V, sigma bound {worst.bound * 1e3:.1f} mV)")
    check_agreement(step.shares[BIAS_CORNER])
    if not step.amplifier_final.meets:
        final = step.amplifier_final
        raise MismatchError(
            f"at the final sizes the amplifier adds {final.share:.2f} of the cell's own variance at {BIAS_CORNER} "
            f"({final.sigma * 1e3:.2f} mV against {final.cell_sigma * 1e3:.2f} mV), over {AMPLIFIER_SHARE:g}")
    return step
