# Design procedure of the PFSCL stage

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import bias, cells, devices, kit, mismatch, spice
from .cells.topology import NMOS, PMOS, StageSizes, load_fingers, snap, tail_fingers

P = 2
L_MIN = devices.L_MIN
W_MIN = devices.W_MIN

NOISE_MARGIN_SHARE = 0.20

LOAD_HEADROOM = 1.3

# Tail: long channel, drain kept 0.1 V above the model's saturation voltage
TAIL_LENGTH = 1.0
TAIL_MARGIN = 0.10
TAIL_RANGE = (W_MIN, 20.0)
TAIL_CORNER = "slow_1p08V_m40C"

# Centre transistor search
CENTRE_RANGE = (W_MIN, 12.0)
SEARCH_STEPS = 10
SWEEP_POINTS_PER_SWING = 400


class DesignError(ValueError):
    """A refused design; design holds what was worked out before the refusal."""

    def __init__(self, message, design=None):
        super().__init__(message)
        self.design = design


# Equations 32 to 37, in SI units with sizes in metres as the paper writes them

def swing(noise_margin, gain):
    """Equation 32."""
    _check_inputs(noise_margin, gain)
    return 2.0 * noise_margin / (1.0 - 1.0 / gain)


def load_resistance(v_swing, i_ss, p=P):
    """Equation 33."""
    return 2.0 * v_swing / (p * i_ss)


def high_current(v_swing, r_pmin, p=P):
    """Equation 34."""
    return 2.0 * v_swing / (p * r_pmin)


def load_width(i_ss, v_swing, k_p, overdrive, r_dsw, l_min=L_MIN * 1e-6, p=P):
    """Equation 35, W_P at L_Pmin.

    The printed equation divides by (1 - R_DSW 1e-6 mu_effp C_ox (VDD - |V_TP|)), whose second
    term is a length, so the load model of equation 36 is solved for W_P instead.
    """
    return p * i_ss / (2.0 * v_swing) * (l_min / (k_p * overdrive) + r_dsw * 1e-6)


def load_length(i_ss, v_swing, k_p, overdrive, r_dsw, w_min=W_MIN * 1e-6, p=P):
    """Equation 36, L_P at W_Pmin."""
    return k_p * w_min * overdrive * (2.0 * v_swing / (p * i_ss) - r_dsw * 1e-6 / w_min)


def pulldown_width(i_ss, v_swing, gain, k_n, l_min=L_MIN * 1e-6, p=P):
    """Equation 37, W_N at L_Nmin."""
    return p ** 2 * (gain / (1.0 - gain)) ** 2 * l_min * i_ss / (2.0 * k_n * v_swing ** 2)


def low_current(v_swing, gain, k_n, w_min=W_MIN * 1e-6, l_min=L_MIN * 1e-6, p=P):
    """I_LOW, the I_SS at which equation 37 gives W_Nmin."""
    return w_min * 2.0 * k_n * v_swing ** 2 / (p ** 2 * (gain / (1.0 - gain)) ** 2 * l_min)


def predicted_gain(k_n, w_n, l_n, i_ss, v_swing, p=P):
    """A_v from equation 37 read backwards; None where the model gives no gain above 1."""
    x = math.sqrt(2.0 * k_n * w_n / (l_n * i_ss)) * v_swing / p
    return x / (x - 1.0) if x > 1.0 else None


def predicted_margin(v_swing, gain):
    """NM from equation 32 read backwards."""
    return v_swing * (1.0 - 1.0 / gain) / 2.0


def _check_inputs(noise_margin, gain):
    if not gain > 1.0:
        raise DesignError(f"gain A_v = {gain:g} must exceed 1; equation 32 has no swing for it")
    if not noise_margin > 0.0:
        raise DesignError(f"noise margin {noise_margin:g} V must be positive")


def round_size(value_um, minimum):
    """Snap to the 5 nm grid, never below the kit's minimum."""
    return max(minimum, snap(value_um))


# Sizing from the equations

@dataclass(frozen=True)
class Equations:
    noise_margin: float
    gain: float
    i_ss: float
    p: int
    vdd: float
    v_swing: float
    r_p: float
    i_high: float
    i_low: float
    load_branch: str
    pulldown_branch: str
    w_p_raw: float
    l_p_raw: float
    w_n_raw: float
    w_p: float
    l_p: float
    w_n: float
    l_n: float


def size_stage(fit, i_ss, noise_margin, gain, p=P):
    """Equations 32 to 37 at one corner's fit; sizes in um."""
    v_swing = swing(noise_margin, gain)
    if not i_ss > 0.0:
        raise DesignError(f"tail current I_SS = {i_ss:g} A must be positive")
    r_p = load_resistance(v_swing, i_ss, p)
    i_high = high_current(v_swing, fit.r_pmin, p)
    overdrive = fit.vdd - fit.v_tp
    if overdrive <= 0:
        raise DesignError(f"VDD - |V_TP| = {overdrive:.3f} V at {fit.corner}; the load has no drive")

    # load: equation 35 above I_HIGH, 36 below
    if i_ss > i_high:
        load_branch = "35"
        l_p_raw = L_MIN
        w_p_raw = load_width(i_ss, v_swing, fit.k_p, overdrive, fit.r_dsw, p=p) * 1e6
    else:
        load_branch = "36"
        w_p_raw = W_MIN
        l_p_raw = load_length(i_ss, v_swing, fit.k_p, overdrive, fit.r_dsw, p=p) * 1e6
        if l_p_raw <= 0:
            raise DesignError(f"equation 36 gives L_P = {l_p_raw:.3f} um; R_DSW alone exceeds R_P")

    # switches: equation 37 above I_LOW, minimum width below
    i_low = low_current(v_swing, gain, fit.k_n, p=p)
    if i_ss > i_low:
        pulldown_branch = "37"
        w_n_raw = pulldown_width(i_ss, v_swing, gain, fit.k_n, p=p) * 1e6
    else:
        pulldown_branch = "W_Nmin"
        w_n_raw = W_MIN

    return Equations(
        noise_margin=noise_margin, gain=gain, i_ss=i_ss, p=p, vdd=fit.vdd,
        v_swing=v_swing, r_p=r_p, i_high=i_high, i_low=i_low,
        load_branch=load_branch, pulldown_branch=pulldown_branch,
        w_p_raw=w_p_raw, l_p_raw=l_p_raw, w_n_raw=w_n_raw,
        w_p=round_size(w_p_raw, W_MIN), l_p=round_size(l_p_raw, L_MIN),
        w_n=round_size(w_n_raw, W_MIN), l_n=L_MIN,
    )


# Levels and bias at one corner

class Levels(kit.Levels):
    @property
    def margin_limit(self):
        return NOISE_MARGIN_SHARE * self.swing


def levels(corner, v_swing):
    """The swing scales with VDD, as the bias loop holds it at a fixed share."""
    return Levels(corner.vdd, v_swing * corner.vdd / kit.TYPICAL.vdd)


def bias_lines(sizes, level, fingers=None):
    """VBN from the stand-in bias on a supply of its own, so the cell's supply carries only its tail."""
    return "\n".join([
        bias.subckt(sizes, fingers).rstrip(),
        f"VBIAS vbias 0 {level.vdd:g}",
        f"XBIAS vbn vbias 0 {bias.NAME}",
    ])


# Load headroom (review finding 9)

@dataclass(frozen=True)
class LoadCheck:
    corner: str
    current: float
    saturation: float

    @property
    def ratio(self):
        return self.saturation / self.current


def load_deck(corner, sizes, level):
    return "\n".join([
        f"* load headroom at {corner.name}",
        spice.header(corner).rstrip(),
        f"VDD vdd 0 {corner.vdd:g}",
        f"XDROP d 0 vdd vdd {PMOS} w={sizes.w_p:.3f}u l={sizes.l_p:.3f}u ng={load_fingers(sizes.w_p)}",
        f"VDROP d 0 {level.vdd - level.swing:.6g}",
        f"XSAT s 0 vdd vdd {PMOS} w={sizes.w_p:.3f}u l={sizes.l_p:.3f}u ng={load_fingers(sizes.w_p)}",
        "VSAT s 0 0",
        ".control",
        "op",
        "let current = i(VDROP)",
        "let saturation = i(VSAT)",
        "print current saturation",
        ".endc",
        ".end",
        "",
    ])


def check_load(checks, headroom=LOAD_HEADROOM):
    """Corners whose load saturates below headroom x I_SS.

    With its gate on VSS, the load's saturation current over its current at a
    drop of one swing is set mainly by VDD - |V_TP| against the swing, so the
    shortfalls are returned as unmet figures for the report and the pending
    list. What the nearness to saturation costs the 0 level is judged by the
    mismatch step at every corner.
    """
    measured = {check.corner for check in checks}
    missing = [corner.name for corner in kit.CORNERS if corner.name not in measured]
    if missing:
        raise DesignError(f"no load headroom measured at {', '.join(missing)}")
    return [check for check in checks if not check.saturation >= headroom * check.current]


# Tail transistor

@dataclass(frozen=True)
class TailStep:
    corner: str
    w: float
    l: float
    drain: float
    saturation_voltage: float
    switch_vgs: float
    estimate: float
    current: float


TAIL_SEARCH_FINGERS = 2


def tail_deck(corner, sizes, level, fingers=TAIL_SEARCH_FINGERS):
    limit = TAIL_MARGIN
    lines = [
        f"* tail headroom of a two-level stack at {corner.name}",
        spice.header(corner).rstrip(),
        # The search alters w only, so it keeps the finger count the layout will draw
        bias_lines(sizes, level, fingers=fingers),
        "* load, two switches fully on, tail",
        f"VDD vdd 0 {corner.vdd:g}",
        f"VON on 0 {level.low_one:.6g}",
        f"XLOAD out 0 vdd vdd {PMOS} w={sizes.w_p:.3f}u l={sizes.l_p:.3f}u ng={load_fingers(sizes.w_p)}",
        f"XUPPER out on mid 0 {NMOS} w={sizes.w_n:.3f}u l={sizes.l_n:.3f}u",
        f"XLOWER mid on tail 0 {NMOS} w={sizes.w_n:.3f}u l={sizes.l_n:.3f}u",
        f"XTAIL tail vbn 0 0 {NMOS} w={sizes.w_tail:.3f}u l={sizes.l_tail:.3f}u ng={fingers}",
        ".control",
        "setplot const",
        f"let lo = ln({TAIL_RANGE[0]:g})",
        f"let hi = ln({TAIL_RANGE[1]:g})",
        "let width = 0",
        "let ok = 0",
        f"repeat {SEARCH_STEPS}",
        "  setplot const",
        "  let width = exp((lo + hi) / 2)",
        "  let metres = width * 1e-6",
        "  alter @n.xtail.nsg13_lv_nmos[w] = $&metres",
        "  alter @n.xbias.xtail.nsg13_lv_nmos[w] = $&metres",
        "  op",
        "  let headroom = v(tail) - @n.xtail.nsg13_lv_nmos[vdss]",
        f"  let const.ok = headroom ge {limit:g}",
        "  setplot const",
        "  if ok > 0.5",
        "    let hi = ln(width)",
        "  else",
        "    let lo = ln(width)",
        "  end",
        "end",
        "setplot const",
        "let tail_width = exp(hi)",
        "let metres = tail_width * 1e-6",
        "alter @n.xtail.nsg13_lv_nmos[w] = $&metres",
        "alter @n.xbias.xtail.nsg13_lv_nmos[w] = $&metres",
        "op",
        "let tail_drain = v(tail)",
        "let tail_vdss = @n.xtail.nsg13_lv_nmos[vdss]",
        "let switch_vgs = v(on) - v(mid)",
        "let tail_current = @n.xtail.nsg13_lv_nmos[ids]",
        "print tail_width",
        "print tail_drain tail_vdss switch_vgs tail_current",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def size_tail(sizes, v_swing, folder, length=TAIL_LENGTH, fingers=TAIL_SEARCH_FINGERS):
    """Least tail width that keeps TAIL_MARGIN above saturation in a two-level stack."""
    corner = kit.corner(TAIL_CORNER)
    level = levels(corner, v_swing)
    start = replace(sizes, w_tail=TAIL_RANGE[1], l_tail=length)
    output = spice.run(tail_deck(corner, start, level, fingers), folder, name="tail")
    values = spice.figures(output, ["tail_width", "tail_drain", "tail_vdss", "switch_vgs", "tail_current"])
    if values["tail_drain"] - values["tail_vdss"] < TAIL_MARGIN:
        raise DesignError(
            f"no tail up to {TAIL_RANGE[1]:g} um keeps {TAIL_MARGIN:g} V above saturation at {corner.name}: "
            f"drain {values['tail_drain']:.3f} V, V_DSsat {values['tail_vdss']:.3f} V"
        )

    # round up, so the margin holds on the grid
    width = max(W_MIN, math.ceil(values["tail_width"] / 0.005 - 1e-6) * 0.005)
    return TailStep(
        corner=corner.name, w=round(width, 3), l=length,
        drain=values["tail_drain"], saturation_voltage=values["tail_vdss"],
        switch_vgs=values["switch_vgs"],
        estimate=level.vdd - level.swing - 2.0 * values["switch_vgs"],
        current=values["tail_current"],
    )


def fit_tail(sizes, v_swing, folder):
    """The tail step again at the scaled tail's length, with the fingers its width will be drawn in."""
    fingers = tail_fingers(sizes.w_tail)
    step = size_tail(sizes, v_swing, folder, length=sizes.l_tail, fingers=fingers)

    # one more pass where the width moved to another finger count
    if tail_fingers(step.w) != fingers:
        fingers = tail_fingers(step.w)
        step = size_tail(sizes, v_swing, folder, length=sizes.l_tail, fingers=fingers)
        if tail_fingers(step.w) != fingers:
            raise DesignError(f"the tail at L = {sizes.l_tail:g} um settles on no finger count: "
                              f"{step.w:.3f} um needs {tail_fingers(step.w)} fingers, searched with {fingers}")
    return step


# Centre transistor window (review finding 1)

def cell_lines(sizes, level):
    cell = cells.build("pfscl_buf_1", sizes)
    return "\n".join([
        cell.spice().rstrip(),
        bias_lines(sizes, level),
        "* cell on its own supply, so its current is the tail current",
        f"VDUT vdut 0 {level.vdd:g}",
        f"VA a 0 {level.high_zero:.6g}",
        "XDUT a x vbn vdut 0 pfscl_buf_1",
    ])


SWEEP_FIGURES = ("nml", "nmh", "unity", "peak", "trip")
CONST_VECTORS = ("wc", "metres", "hold", "reach", "tail_current", "tail_drain", "reference",
                 *SWEEP_FIGURES, *[f"{name}_{direction}" for name in SWEEP_FIGURES for direction in ("rise", "fall")],
                 "hysteresis", "lower_ok", "upper_ok", "lo", "hi")


def evaluate_lines(level):
    """Rising and falling DC transfer at the width in const.wc, reduced to figures in const."""
    step = level.swing / SWEEP_POINTS_PER_SWING
    start = level.vdd - 2.0 * level.swing
    middle = level.vdd - level.swing / 2.0
    # both drive levels fall on the sweep grid, so each mask picks exactly one point
    near = f"(abs(v(a) - {{}}) lt {step / 2:.6g})"
    # alter sets the channel width only; the junction areas keep the built size, which DC does not see
    lines = [
        "setplot const",
        "let metres = wc * 1e-6",
        "alter @n.xdut.xm3.nsg13_lv_nmos[w] = $&metres",
    ]
    for direction, sweep in (("rise", f"{start:.6g} {level.vdd:g} {step:.6g}"),
                             ("fall", f"{level.vdd:g} {start:.6g} {-step:.6g}")):
        lines += [
            f"dc VA {sweep}",
            "let slope = deriv(v(x))",
            "let steep = slope gt 1",
            # first and last unity-gain points; a curve with none gives +-10 and is caught below
            "let vil = vecmin(v(a) + 10 * (1 - steep))",
            "let vih = vecmax(v(a) - 10 * (1 - steep))",
            "let nml = vil - vecmax(v(x) * (v(a) eq vil))",
            "let nmh = vecmax(v(x) * (v(a) eq vih)) - vih",
            "let unity = vecmax(steep)",
            "let peak = vecmax(slope)",
        ]
        if direction == "rise":
            lines += [
                f"let trip = vecmin(v(a) + 10 * (1 - (v(x) gt {middle:.6g})))",
                f"let const.hold = vecmax(v(x) * {near.format(f'{level.high_zero:.6g}')})",
                f"let const.reach = vecmax(v(x) * {near.format(f'{level.low_one:.6g}')})",
                f"let const.tail_current = vecmax(-i(VDUT) * {near.format(f'{level.high_zero:.6g}')})",
                f"let const.tail_drain = vecmax(v(xdut.s) * {near.format(f'{level.high_zero:.6g}')})",
                "let const.reference = vecmax(-i(VBIAS))",
            ]
        else:
            lines.append(f"let trip = vecmax(v(a) - 10 * (1 - (v(x) lt {middle:.6g})))")
        # Write into const under a sweep suffix and never read const.NAME from a sweep's plot,
        # because ngspice resolves that to the sweep's own NAME when the plot has one.
        lines += [f"let const.{name}_{direction} = {name}" for name in SWEEP_FIGURES]

    # the worse sweep counts
    def least(name):
        return f"let {name} = ({name}_rise + {name}_fall - abs({name}_rise - {name}_fall)) / 2"

    lines += [
        "setplot const",
        least("nml"),
        least("nmh"),
        least("unity"),
        "let peak = (peak_rise + peak_fall + abs(peak_rise - peak_fall)) / 2",
        f"let hysteresis = trip_rise - trip_fall - {step:.6g}",
        f"let lower_ok = (hold le {level.high_zero:.6g}) and (nml ge {level.margin_limit:.6g})",
        f"let upper_ok = (unity gt 0.5) and (reach ge {level.low_one:.6g}) and (nmh ge {level.margin_limit:.6g})",
        "destroy all",
    ]
    return lines


def window_deck(corner, sizes, level):
    evaluate = evaluate_lines(level)
    low, high = CENTRE_RANGE
    lines = [
        f"* centre transistor bounds at {corner.name}",
        spice.header(corner).rstrip(),
        cell_lines(sizes, level),
        ".control",
        "setplot const",
        *[f"let {name} = 0" for name in CONST_VECTORS],
        "* ends of the range",
        f"let wc = {low:g}",
        *evaluate,
        "let lower_at_least = lower_ok",
        "let upper_at_least = upper_ok",
        f"let wc = {high:g}",
        *evaluate,
        "let lower_at_most = lower_ok",
        "let upper_at_most = upper_ok",
    ]

    # bisect both bounds on a log scale
    for bound, passing in (("lower", "hi"), ("upper", "lo")):
        failing = "lo" if passing == "hi" else "hi"
        lines += [
            f"* {bound} bound",
            f"let lo = ln({low:g})",
            f"let hi = ln({high:g})",
            f"repeat {SEARCH_STEPS}",
            "let wc = exp((lo + hi) / 2)",
            *["  " + line for line in evaluate],
            f"if {bound}_ok > 0.5",
            f"  let {passing} = ln(wc)",
            "else",
            f"  let {failing} = ln(wc)",
            "end",
            "end",
            f"let {bound} = exp({passing})",
        ]
    lines += [
        "print lower_at_least upper_at_least lower_at_most upper_at_most",
        "print lower upper",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


@dataclass(frozen=True)
class CornerBounds:
    corner: str
    lower: float
    upper: float
    lower_note: str = ""
    upper_note: str = ""


WINDOW_FIGURES = ("lower_at_least", "upper_at_least", "lower_at_most", "upper_at_most", "lower", "upper")


def read_bounds(corner, output):
    """Turn the search figures of one corner into a lower and upper bound in um."""
    values = spice.figures(output, WINDOW_FIGURES)
    low, high = CENTRE_RANGE
    lower_note = upper_note = ""
    if values["lower_at_least"] > 0.5:
        lower, lower_note = low, "holds at the least width searched"
    elif values["lower_at_most"] < 0.5:
        raise DesignError(f"at {corner} the cell loses its low state or low-side margin at every centre width up to {high:g} um")
    else:
        lower = values["lower"]
    if values["upper_at_least"] < 0.5:
        raise DesignError(f"at {corner} no centre width down to {low:g} um keeps the high level and the high-side margin")
    elif values["upper_at_most"] > 0.5:
        upper, upper_note = high, "holds at the greatest width searched"
    else:
        upper = values["upper"]
    return CornerBounds(corner, lower, upper, lower_note, upper_note)


def combine_window(bounds):
    """Greatest lower and least upper bound across corners, on the 5 nm grid."""
    if not bounds:
        raise DesignError("no corner bounds for the centre transistor")
    lower = max(item.lower for item in bounds)
    upper = min(item.upper for item in bounds)
    lower_grid = round(math.ceil(lower / 0.005 - 1e-6) * 0.005, 3)
    upper_grid = round(math.floor(upper / 0.005 + 1e-6) * 0.005, 3)
    if lower_grid > upper_grid:
        worst_lower = max(bounds, key=lambda item: item.lower).corner
        worst_upper = min(bounds, key=lambda item: item.upper).corner
        raise DesignError(
            f"centre transistor window is empty: lower bound {lower:.3f} um ({worst_lower}) "
            f"exceeds upper bound {upper:.3f} um ({worst_upper})"
        )
    return lower_grid, upper_grid


def choose_centre(lower, upper):
    """Geometric mean of the window, on the grid and inside it."""
    width = snap(math.sqrt(lower * upper))
    return check_centre(min(max(width, lower), upper), lower, upper)


def check_centre(width, lower, upper):
    if width < lower:
        raise DesignError(f"centre width {width:.3f} um is below the lower bound {lower:.3f} um")
    if width > upper:
        raise DesignError(f"centre width {width:.3f} um is above the upper bound {upper:.3f} um")
    return width


# The procedure

@dataclass(frozen=True)
class Prediction:
    corner: str
    swing: float
    i_ss: float
    gain: float
    margin: float


def predict(fit, sizes, v_swing):
    """Swing, I_SS, gain and noise margin that the fit and the equations give at one corner."""
    level = levels(kit.corner(fit.corner), v_swing)
    i_ss = level.swing / fit.load_resistance(sizes.w_p, sizes.l_p)
    gain = predicted_gain(fit.k_n, sizes.w_n * 1e-6, sizes.l_n * 1e-6, i_ss, level.swing)
    margin = predicted_margin(level.swing, gain) if gain is not None else None
    return Prediction(fit.corner, level.swing, i_ss, gain, margin)


@dataclass
class Design:
    """The procedure's result; sizes stays None when it stops before M3 is chosen."""

    equations: Equations
    sizes: StageSizes = None
    tail: TailStep = None
    bounds: list = field(default_factory=list)
    window: tuple = None
    loads: list = field(default_factory=list)
    loads_equations: list = field(default_factory=list)
    predictions: list = field(default_factory=list)
    refusal: str = ""
    load_shortfalls: list = field(default_factory=list)
    mismatch: object = None


def _refuse(result, error):
    result.refusal = str(error)
    return DesignError(str(error), result)


def design(fits, i_ss=20e-6, noise_margin=0.10, gain=2.0, kit_name=kit.KIT, folder="build/design"):
    kit.kit_dir(kit_name)
    _check_inputs(noise_margin, gain)
    missing = [corner.name for corner in kit.CORNERS if corner.name not in fits]
    if missing:
        raise DesignError(f"no device fit for {', '.join(missing)}")
    folder = Path(folder)

    # equations at the typical corner
    print("sizing from equations 32 to 37", flush=True)
    equations = size_stage(fits[kit.TYPICAL.name], i_ss, noise_margin, gain)
    sizes = StageSizes(
        w_n=equations.w_n, l_n=equations.l_n, w_centre=equations.w_n, l_centre=L_MIN,
        w_p=equations.w_p, l_p=equations.l_p, w_tail=TAIL_RANGE[1], l_tail=TAIL_LENGTH,
    )
    result = Design(equations=equations)

    # tail
    print(f"sizing the tail at {TAIL_CORNER}", flush=True)
    result.tail = size_tail(sizes, equations.v_swing, folder / "tail")
    sizes = replace(sizes, w_tail=result.tail.w)

    # centre transistor at the sizes of the equations
    try:
        result.bounds, result.window = bound_centre(sizes, equations.v_swing, folder)
        sizes = replace(sizes, w_centre=choose_centre(*result.window))
    except DesignError as error:
        raise _refuse(result, error) from None

    # loads and tail against mismatch, then the centre transistor again at their sizes
    try:
        result.mismatch = size_for_mismatch(sizes, equations.v_swing, folder / "mismatch")
        sizes = result.mismatch.sizes
        result.bounds, result.window = bound_centre(sizes, equations.v_swing, folder)
        sizes = replace(sizes, w_centre=choose_centre(*result.window))
        confirm_mismatch(result.mismatch, sizes, equations.v_swing, folder / "mismatch")
    except (DesignError, mismatch.MismatchError) as error:
        result.sizes = sizes
        raise _refuse(result, error) from None
    result.sizes = sizes
    result.predictions = [predict(fits[corner.name], sizes, equations.v_swing) for corner in kit.CORNERS]

    # load headroom at every corner, at the final sizes and at those of the equations
    result.loads = measure_loads(sizes, equations.v_swing, folder, "load")
    result.loads_equations = measure_loads(result.mismatch.base, equations.v_swing, folder, "load_equations")
    result.load_shortfalls = check_load(result.loads)
    return result


def measure_loads(sizes, v_swing, folder, name):
    checks = []
    for corner in kit.CORNERS:
        level = levels(corner, v_swing)
        output = spice.run(load_deck(corner, sizes, level), Path(folder) / corner.name, name=name)
        values = spice.figures(output, ["current", "saturation"])
        checks.append(LoadCheck(corner.name, values["current"], values["saturation"]))
    return checks


def bound_centre(sizes, v_swing, folder):
    """M3 bounds at every corner, one ngspice process per corner, and their window."""
    def run(corner):
        print(f"bounding the centre transistor at {corner.name}", flush=True)
        level = levels(corner, v_swing)
        output = spice.run(window_deck(corner, sizes, level), Path(folder) / corner.name, name="window")
        return read_bounds(corner.name, output)

    with ThreadPoolExecutor(len(kit.CORNERS)) as pool:
        bounds = list(pool.map(run, kit.CORNERS))
    return bounds, combine_window(bounds)


def size_for_mismatch(sizes, v_swing, folder):
    """Least ladder step of loads and tail that holds the output 0 three sigma under the highest 0."""
    tails = {}

    # Scale the loads and the tail's length, then let the tail step set the width at that length
    # with the scaled loads, because they carry a little more current than the small ones
    def make(base, step):
        scaled = mismatch.scale(base, step)
        print(f"sizing the tail at L = {scaled.l_tail:g} um", flush=True)
        tail = fit_tail(scaled, v_swing, Path(folder) / "tail" / f"{scaled.l_tail:.3f}")
        candidate = replace(scaled, w_tail=tail.w)
        tails[candidate] = tail
        return candidate

    def judge(name, candidate):
        corner = kit.corner(name)
        step = f"{candidate.w_p:.3f}_{candidate.w_tail:.3f}"
        return mismatch.spread(corner, candidate, levels(corner, v_swing), Path(folder) / "search" / step / name)

    step, scaled, tried = mismatch.search(sizes, judge, make=make)
    return mismatch.MismatchStep(base=sizes, step=step, sizes=scaled, tried=tried, tail=tails[scaled])


def confirm_mismatch(step, sizes, v_swing, folder):
    """The final sizes at every corner on other seeds, the split by device group, and the delay cost."""
    folder = Path(folder)
    step.sizes = sizes
    for corner in kit.CORNERS:
        print(f"mismatch at the final sizes at {corner.name}", flush=True)
        level = levels(corner, v_swing)
        step.final.append(mismatch.spread(corner, sizes, level, folder / "final" / corner.name,
                                          seed=mismatch.FINAL_SEED))
        step.groups[corner.name] = mismatch.split(corner, sizes, level, folder / "split" / corner.name)
    typical = levels(kit.TYPICAL, v_swing)
    step.delay_base = mismatch.delay(kit.TYPICAL, step.base, typical, folder / "delay_base")
    step.delay_final = mismatch.delay(kit.TYPICAL, sizes, typical, folder / "delay_final")
    failing = [spread for spread in step.final if not spread.passes]
    if failing:
        worst = min(failing, key=lambda spread: spread.sigmas)
        raise mismatch.MismatchError(
            f"at the final sizes the output 0 at {worst.corner} is {worst.sigmas:.2f} sigma under the highest 0, "
            f"short of {mismatch.SIGMAS} (mean {worst.mean:.4f} V, sigma bound {worst.bound * 1e3:.1f} mV)")
    return step


# Schematic measurement for the report

@dataclass(frozen=True)
class Measurement:
    corner: str
    swing: float
    low: float
    high: float
    gain: float
    hysteresis: float
    low_margin: float
    high_margin: float
    tail_current: float
    reference: float
    tail_drain: float

    @property
    def margin(self):
        return min(self.low_margin, self.high_margin)


MEASURED = ("hold", "reach", "peak", "hysteresis", "nml", "nmh", "unity", "tail_current", "reference",
            "tail_drain", "nml_rise", "nml_fall", "nmh_rise", "nmh_fall")


def measure_deck(corner, sizes, level):
    return "\n".join([
        f"* pfscl_buf_1 transfer at {corner.name}",
        spice.header(corner).rstrip(),
        cell_lines(sizes, level),
        ".control",
        "setplot const",
        *[f"let {name} = 0" for name in CONST_VECTORS],
        f"let wc = {sizes.w_centre:g}",
        *evaluate_lines(level),
        "print " + " ".join(MEASURED),
        ".endc",
        ".end",
        "",
    ])


def measure(sizes, v_swing, folder):
    results = []
    for corner in kit.CORNERS:
        print(f"measuring pfscl_buf_1 at {corner.name}", flush=True)
        level = levels(corner, v_swing)
        output = spice.run(measure_deck(corner, sizes, level), Path(folder) / corner.name, name="measure")
        values = spice.figures(output, MEASURED)
        if values["unity"] < 0.5:
            raise DesignError(f"pfscl_buf_1 at {corner.name} has no unity-gain point on one of its sweeps")
        results.append(Measurement(
            corner=corner.name, swing=values["reach"] - values["hold"], low=values["hold"],
            high=values["reach"], gain=values["peak"],
            hysteresis=values["hysteresis"],
            low_margin=values["nml"], high_margin=values["nmh"],
            tail_current=values["tail_current"], reference=values["reference"],
            tail_drain=values["tail_drain"],
        ))
    return results


# Report

def _load_result(check):
    return "met" if check.ratio >= LOAD_HEADROOM else "unmet, pending"


def _table(rows):
    return devices._table([[str(cell) for cell in row] for row in rows])


def _value(value, scale=1.0, digits=3):
    return "n/a" if value is None else f"{value * scale:.{digits}f}"


def report(design, measurements):
    equations = design.equations
    sizes = design.sizes
    lines = [
        ".. Generated by sumvane (python -m sumvane design); do not edit.",
        "",
        "Stage design",
        "============",
        "",
        "The PFSCL stage is sized by equations 32 to 37 of \"Impact of multi threshold transistor in "
        "positive feedback source coupled logic (PFSCL) fundamental cell\" (Appendix, Design of proposed "
        "fundamental cell XOR2 gate), with device parameters from the device fit (Device fit, one table per corner). "
        "The centre transistor M3 and the tail transistor MT have steps of their own, run in ngspice on "
        "the schematic of pfscl_buf_1 with the kit's models.",
        "",
    ]
    if design.refusal:
        lines += [
            "Refusal",
            "-------",
            "",
            f"The procedure refuses this design: {design.refusal}. "
            "The sizes below are what it had worked out when it refused, and they must not be used "
            "for a cell until the refusal is resolved.",
            "",
        ]

    # sizes
    lines += ["Sizes", "-----", ""]
    if sizes is not None:
        rows = [("device", "W (um)", "L (um)", "set by")]
        rows += [
            ("MR1, MR2 (loads)", f"{sizes.w_p:.3f}", f"{sizes.l_p:.3f}", f"equation {equations.load_branch}"),
            ("M1 (input switch)", f"{sizes.w_n:.3f}", f"{sizes.l_n:.3f}",
             "equation 37" if equations.pulldown_branch == "37" else "W_Nmin, as I_SS is below I_LOW"),
            ("M3 (centre)", f"{sizes.w_centre:.3f}", f"{sizes.l_centre:.3f}", "centre window"),
            ("MT (tail)", f"{sizes.w_tail:.3f}", f"{sizes.l_tail:.3f}", "tail headroom"),
        ]
        lines += [_table(rows), ""]
    else:
        lines += ["No sizes were chosen, because the procedure stopped before the centre transistor.", ""]

    # equations
    lines += [
        "Equations",
        "---------",
        "",
        f"You give the noise margin NM, the gain A_v and the tail current I_SS, and p = {equations.p}, "
        "so the whole tail current flows through one load and R_P x I_SS = V_SWING. "
        "The equations are evaluated with the fit of the typical corner. "
        "Sizes are rounded to the 5 nm grid and to the kit's least L of 0.13 um and W of 0.15 um.",
        "",
    ]
    rows = [("quantity", "equation", "value")]
    rows += [
        ("NM, A_v, I_SS", "input", f"{equations.noise_margin:.3f} V, {equations.gain:g}, {equations.i_ss * 1e6:.2f} uA"),
        ("V_SWING", "32", f"{equations.v_swing:.3f} V"),
        ("R_P", "33", f"{equations.r_p / 1e3:.2f} kOhm"),
        ("I_HIGH", "34", f"{equations.i_high * 1e6:.2f} uA"),
        ("I_LOW", "37 at W_Nmin", f"{equations.i_low * 1e6:.2f} uA"),
        ("load", equations.load_branch,
         f"W_P {equations.w_p_raw:.4f} um, L_P {equations.l_p_raw:.4f} um before rounding"),
        ("switch", equations.pulldown_branch, f"W_N {equations.w_n_raw:.4f} um before rounding"),
    ]
    lines += [
        _table(rows),
        "",
        "Equation 35 applies when I_SS exceeds I_HIGH and gives W_P at L_Pmin. "
        "As printed in the paper it divides by (1 - R_DSW 1e-6 mu_effp C_ox (VDD - abs(V_TP))), "
        "whose second term has the unit of a length, so the dimensions do not close. "
        "The procedure solves the load model behind equation 36, "
        "R_P = (L_P / (mu_effp C_ox (VDD - abs(V_TP))) + R_DSW 1e-6) / W_P, for W_P instead. "
        "R_Pmin is measured, while the model is fitted, so the two branches do not meet exactly at I_HIGH. "
        "Where the model misses the minimum load, a size just past I_HIGH can fall below the kit's "
        "limit and is then rounded up to it.",
        "",
    ]

    # tail
    tail = design.tail
    if tail is not None:
        lines += [
            "Tail transistor",
            "---------------",
            "",
            "The paper's equations do not size the tail. "
            f"It is first given L = {tail.l:g} um, for output resistance, and the least width that keeps its "
            f"drain {TAIL_MARGIN:g} V above the model's saturation voltage (vdss) in a two-level stack at the "
            "corner with the least headroom. "
            "The stack is a load, two switches whose gates are both at the lowest 1, and the tail, "
            "with VBN from the stand-in bias, whose replica tail takes the same size. "
            "The width is found by a bisection of "
            f"{SEARCH_STEPS} steps between {TAIL_RANGE[0]:g} um and {TAIL_RANGE[1]:g} um and rounded up. "
            "The mismatch step below scales the tail's length, and the same search then sets the width at "
            "that length with the scaled loads and the finger count that the width is drawn in.",
            "",
        ]
        final = design.mismatch.tail if design.mismatch is not None and design.mismatch.tail else None
        steps = [tail] + ([final] if final else [])
        rows = [("quantity", "sizes of the equations", *(["final sizes"] if final else []))]
        rows += [
            ("corner", *[step.corner for step in steps]),
            ("tail W/L", *[f"{step.w:.3f}/{step.l:.3f} um" for step in steps]),
            ("tail drain in the stack", *[f"{step.drain:.3f} V" for step in steps]),
            ("tail vdss", *[f"{step.saturation_voltage:.3f} V" for step in steps]),
            ("V_GS of the upper switch", *[f"{step.switch_vgs:.3f} V" for step in steps]),
            ("VDD - V_SWING - 2 V_GS", *[f"{step.estimate:.3f} V" for step in steps]),
            ("tail current in the stack", *[f"{step.current * 1e6:.2f} uA" for step in steps]),
        ]
        lines += [
            _table(rows),
            "",
            "The estimate VDD - V_SWING - 2 V_GS is negative here and would leave no headroom at all. "
            "It does not describe this stack, because both switch gates sit at the input 1 level "
            "and the lower switch is not level-shifted, so the tail drain settles about one V_GS of the "
            "lower switch below the lowest 1. The simulated drain is used instead.",
            "",
        ]

    # centre window
    if design.bounds:
        low, high = CENTRE_RANGE
        lines += [
            "Centre transistor",
            "-----------------",
            "",
            "M3 is bounded at every corner on the schematic, with the input driven from an ideal source "
            "and swept up and down across two swings below VDD. "
            "The lower bound is the least width at which an input at the highest 0 (VDD - 0.85 x V_SWING) "
            "leaves X at or below that level on the rising sweep. "
            "It must also keep the low half of the static noise margin at 20% of the swing, because that "
            "half grows with the width, so every width in the window keeps the whole margin. "
            "The upper bound is the greatest width at which an input at the lowest 1 "
            "(VDD - 0.05 x V_SWING) brings X to at least that level on the rising sweep, and the high half "
            "of the margin stays at 20% of the swing. "
            "The margins come from the unity-gain points of both sweeps, and the worse sweep counts. "
            f"Each bound is a bisection of {SEARCH_STEPS} steps on a log scale between {low:g} um and "
            f"{high:g} um, in one ngspice process per corner. "
            "Across corners the window runs from the greatest lower bound to the least upper bound, "
            "and M3 is placed at its geometric mean on the grid.",
            "",
        ]
        rows = [("corner", "lower (um)", "upper (um)", "note")]
        for item in design.bounds:
            note = "; ".join(text for text in (item.lower_note, item.upper_note) if text)
            rows.append((item.corner, f"{item.lower:.3f}", f"{item.upper:.3f}", note or "-"))
        if design.window is not None:
            rows.append(("window", f"{design.window[0]:.3f}", f"{design.window[1]:.3f}",
                         f"M3 = {sizes.w_centre:.3f} um" if sizes is not None else "-"))
        lines += [_table(rows), ""]

    # mismatch
    step = design.mismatch
    if step is not None and step.tried:
        lines += [
            "Mismatch",
            "--------",
            "",
            "Every corner of the kit is global, so a corner run gives the bias replica and every gate the same "
            "devices. Mismatch moves the output 0 of a gate apart from the replica, and the 0 must stay "
            f"{mismatch.SIGMAS} sigma under the highest 0 (VDD - 0.85 x V_SWING) at every corner. "
            "The step scales the loads and the replica load of the bias in W and L together, so their current "
            "density holds, and the tail's length, along a ladder in which the loads scale by b squared and the "
            "tail's length by b. At each step the tail step sets the tail's width again, with the scaled loads "
            "and at the scaled length, and the replica tail of the bias takes the same size. "
            "Load area is cheap over the NMOS band, while every tail finger widens the cell. "
            "The least step that passes at every corner is kept, and a ladder that ends without a pass refuses "
            "the design.",
            "",
            f"Each judgement takes {mismatch.SAMPLES} samples of pfscl_buf_1 with its input at the highest 0, "
            "each with a stand-in bias of its own, from the kit's mismatch models. "
            f"The samples run {mismatch.BATCH} to an ngspice process with fixed seeds. "
            "A corner passes when the highest 0 less the mean output 0 is at least "
            f"{mismatch.SIGMAS} times the upper end of the 95% confidence interval of sigma "
            f"({mismatch.sigma_bound(1.0, mismatch.SAMPLES):.3f} times the sample sigma at {mismatch.SAMPLES} "
            "samples). The corners are taken hardest first, and a step stops at its first failing corner.",
            "",
        ]
        rows = [("loads", "tail", "corner", "mean 0 (V)", "sigma (mV)", "bound (mV)", "headroom / bound", "result")]
        for (load, tail), spreads in step.tried:
            for spread in spreads:
                rows.append((f"x{load:g}", f"x{tail:g}", spread.corner, f"{spread.mean:.4f}",
                             f"{spread.sigma * 1e3:.1f}", f"{spread.bound * 1e3:.1f}", f"{spread.sigmas:.2f}",
                             "pass" if spread.passes else "fail"))
        lines += [_table(rows), ""]
        if step.final:
            base, final = step.base, step.sizes
            lines += [
                f"The step keeps loads x{step.step[0]:g} and a tail x{step.step[1]:g} as long: loads "
                f"{base.w_p:.3f}/{base.l_p:.3f} um become {final.w_p:.3f}/{final.l_p:.3f} um, and the tail "
                f"{base.w_tail:.3f}/{base.l_tail:.3f} um becomes {final.w_tail:.3f}/{final.l_tail:.3f} um. "
                "The centre transistor is bounded again at these sizes, and the final sizes are sampled once "
                f"more at every corner on other seeds (from {mismatch.FINAL_SEED}).",
                "",
            ]
            rows = [("corner", "highest 0 (V)", "mean 0 (V)", "sigma (mV)", "bound (mV)", "headroom / bound")]
            for spread in step.final:
                rows.append((spread.corner, f"{spread.limit:.4f}", f"{spread.mean:.4f}", f"{spread.sigma * 1e3:.1f}",
                             f"{spread.bound * 1e3:.1f}", f"{spread.sigmas:.2f}"))
            lines += [_table(rows), ""]
        if len(step.groups) == len(step.final) == len(kit.CORNERS):
            names = [name for name, _ in mismatch.GROUPS]
            lines += [
                "The split below switches mismatch on for one device group at a time "
                f"({mismatch.SPLIT_SAMPLES} samples each, seeds from {mismatch.SPLIT_SEED}). "
                "The groups add in quadrature to about the total sigma where the stage is near linear.",
                "",
            ]
            rows = [("group", *[spread.corner for spread in step.final])]
            for index, name in enumerate(names):
                rows.append((name, *[f"{step.groups[spread.corner][index][1] * 1e3:.1f}" for spread in step.final]))
            rows.append(("root sum of squares", *[
                f"{math.sqrt(sum(sigma ** 2 for _, sigma in step.groups[spread.corner])) * 1e3:.1f}"
                for spread in step.final]))
            lines += [_table(rows), ""]
        if step.delay_base and step.delay_final:
            lines += [
                "The delay cost is the mean of the rising and falling delay of a buffer driven by a buffer and "
                "loaded by four, at the typical corner on the schematic, from the middle of the swing at its "
                f"input to the middle at its output: {step.delay_base * 1e12:.0f} ps at the sizes of the "
                f"equations and {step.delay_final * 1e12:.0f} ps at the final sizes "
                f"({(step.delay_final / step.delay_base - 1) * 100:+.0f}%).",
                "",
            ]

    # load headroom
    if design.loads:
        lines += [
            "Load headroom",
            "-------------",
            "",
            "The bias sets I_SS at each corner to the current of the replica load at a drop of one swing. "
            f"The load should carry {LOAD_HEADROOM:g} times that current with its drain on VSS, so that it "
            "stays clear of saturation. "
            "With its gate on VSS, the ratio of the two currents is set by VDD - abs(V_TP) against the swing "
            "far more than by the load's size. The table gives it at the final load and at the load of the "
            "equations, which the mismatch step scaled in W and L together. "
            "The ratio is reported here, and a corner short of it stands as an unmet figure in the pending list "
            "(signoff/pending). "
            "What the nearness to saturation costs is the spread of the 0 level, which the mismatch step "
            "judges at every corner.",
            "",
        ]
        rows = [("corner", "I_SS set by the bias (uA)", "I_sat (uA)", "I_sat / I_SS", "result",
                 "I_sat / I_SS, load of the equations")]
        base = {check.corner: f"{check.ratio:.2f}" for check in design.loads_equations}
        for check in design.loads:
            rows.append((check.corner, f"{check.current * 1e6:.2f}", f"{check.saturation * 1e6:.2f}",
                         f"{check.ratio:.2f}", _load_result(check), base.get(check.corner, "-")))
        lines += [_table(rows), ""]

    # predicted against measured
    if measurements:
        predictions = {item.corner: item for item in design.predictions}
        lines += [
            "Predicted and measured",
            "----------------------",
            "",
            "The prediction at each corner takes I_SS from the fitted load model at a drop of one swing, "
            "the gain from equation 37 read backwards with the fitted mu_n C_ox, "
            "and the noise margin from equation 32 read backwards. "
            "The measurement is ngspice on the schematic of pfscl_buf_1 at the sizes above, "
            "with the input driven by an ideal source. "
            "The swing is X at the lowest 1 minus X at the highest 0 on the rising sweep, "
            "the gain is the peak slope of the DC transfer over both sweeps at a step of "
            f"V_SWING / {SWEEP_POINTS_PER_SWING}, "
            "and the noise margin is the lesser of V_IL - V_OL and V_OH - V_IH at the unity-gain points, "
            "the worse sweep counting. "
            "Where the rising and falling trip points differ, the cell has hysteresis, and the peak slope "
            "then only reflects the step of the sweep.",
            "",
        ]
        rows = [("corner", "swing pred/meas (V)", "gain pred/meas", "hysteresis (mV)",
                 "NM pred/meas (V)", "NM / swing")]
        for item in measurements:
            prediction = predictions[item.corner]
            rows.append((
                item.corner,
                f"{prediction.swing:.3f} / {item.swing:.3f}",
                f"{_value(prediction.gain, digits=2)} / {item.gain:.1f}",
                f"{max(0.0, item.hysteresis) * 1e3:.0f}",
                f"{_value(prediction.margin)} / {item.margin:.3f}",
                f"{item.margin / prediction.swing * 100:.0f}%",
            ))
        lines += [
            _table(rows),
            "",
            "The measured peak slope is many times the predicted gain. "
            "Equation 37 has no term for M3, whose positive feedback steepens the transfer as it grows "
            "and turns it into hysteresis once M3 is wide enough.",
            "",
        ]
        rows = [("corner", "V_OL (V)", "V_OH (V)", "NM low/high (V)", "I_SS pred (uA)", "tail current (uA)",
                 "replica (uA)", "tail drain (V)")]
        for item in measurements:
            prediction = predictions[item.corner]
            rows.append((
                item.corner, f"{item.low:.3f}", f"{item.high:.3f}",
                f"{item.low_margin:.3f} / {item.high_margin:.3f}",
                f"{prediction.i_ss * 1e6:.2f}", f"{item.tail_current * 1e6:.2f}",
                f"{item.reference * 1e6:.2f}", f"{item.tail_drain:.3f}",
            ))
        lines += [
            _table(rows),
            "",
            "The tail current is the supply current of the cell with the input at the highest 0. "
            "The replica column is the current of the replica stack in the stand-in bias. "
            "The two differ because the cell's tail has one switch above it and the replica's has two, "
            "so the cell's tail sits at a higher drain voltage.",
            "",
        ]

    # what was run
    lines += [
        "Simulations",
        "-----------",
        "",
        "Every simulation uses the kit's models at the four corners of the library "
        "(tt 1.20 V 25 C, ss 1.08 V 125 C, ff 1.32 V -40 C and ss 1.08 V -40 C) and the same bias. "
        "Until the bias cell exists, VBN comes from a stand-in (benches/bias_standin.spice): a replica "
        "of the two-level stack (the cell's load, two switches with their gates on VDD and the cell's tail) "
        "whose output an ideal loop holds one swing below VDD. The sign-off fixture and benches take VBN "
        "from the same subcircuit. "
        "The tail step is one ngspice process, the centre window one per corner, the mismatch samples "
        f"{mismatch.BATCH} to a process, the load headroom one operating point per corner, and the "
        "measurement above one process per corner with a rising and a falling DC sweep. "
        "Nothing here was run on an extracted netlist.",
        "",
    ]
    return "\n".join(lines)


def write_report(design, path="doc/design.rst", folder="build/design/report"):
    """Measure pfscl_buf_1 at the design's sizes and write the report."""
    measurements = []
    if design.sizes is not None:
        measurements = measure(design.sizes, design.equations.v_swing, folder)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report(design, measurements))
    return path
