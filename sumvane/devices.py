# Device fit for the design equations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import kit, spice
from .cells.topology import NMOS, PMOS

L_MIN = 0.13
W_MIN = 0.15

# Plan values behind the NMOS fit: A_v = 2 and p = 2 at a swing of VDD/3
PLAN_GAIN = 2.0
PLAN_P = 2
SWING_FRACTION = 1.0 / 3.0

# NMOS fit bench: W = 1 um at L_Nmin, source held near the tail node
N_WIDTH = 1.0
SOURCE_FRACTION = 0.4
SWEEP_STEP = 0.005

# PMOS threshold bench: the minimum load in its linear region
VTP_DRAIN = 0.05

# Load points: the W_Pmin column (equation 36) and the L_Pmin row (equation 35)
LOAD_POINTS = (
    (W_MIN, 0.13), (W_MIN, 0.20), (W_MIN, 0.30), (W_MIN, 0.45),
    (0.30, L_MIN), (0.60, L_MIN),
)


class DeviceFitError(RuntimeError):
    pass


@dataclass(frozen=True)
class LoadPoint:
    w: float
    l: float
    current: float
    saturation: float
    vdd: float
    drop: float

    @property
    def resistance(self):
        return self.drop / self.current

    @property
    def headroom(self):
        return self.saturation / self.current


@dataclass(frozen=True)
class DeviceFit:
    """Fitted parameters at one corner; sizes in um, R_DSW in Ohm um, SI otherwise."""

    corner: str
    vdd: float
    temp: float
    v_swing: float
    k_n: float
    gm_over_id: float
    density_n: float
    k_p: float
    v_tp: float
    r_dsw: float
    r_pmin: float
    i_low: float
    load_points: tuple = field(default=())
    load_error: float = 0.0

    @property
    def overdrive_p(self):
        return self.vdd - self.v_tp

    def load_resistance(self, w, l):
        """Load model R(W, L) of equation 36, sizes in um."""
        return (l / (self.k_p * self.overdrive_p) + self.r_dsw) / w


def gm_target(v_swing, gain=PLAN_GAIN, p=PLAN_P):
    """The gm/I_D that equation 37 asks of a switch carrying I_SS."""
    return gain / (gain - 1.0) * p / v_swing


def read_sweep(text, names, what="sweep"):
    """Columns of a wrdata table with a header line; every name must be there."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise DeviceFitError(f"{what}: ngspice wrote {len(lines)} lines, expected a header and a table")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise DeviceFitError(f"{what}: columns {', '.join(missing)} missing from header {' '.join(lines[0])!r}")
    try:
        table = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise DeviceFitError(f"{what}: garbled table from ngspice ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise DeviceFitError(f"{what}: garbled table from ngspice (rows of unequal length)")
    if not np.all(np.isfinite(table)):
        raise DeviceFitError(f"{what}: ngspice wrote a value that is not finite")
    return {name: table[:, header.index(name.lower())] for name in names}


def fit_nmos(gate, current, source, target, width=N_WIDTH, length=L_MIN):
    """mu_n C_ox from gm/I_D at the target inversion level of equation 37."""
    if np.any(np.diff(gate) <= 0) or np.any(current <= 0):
        raise DeviceFitError("NMOS sweep: gate not rising or current not positive")
    ratio = np.gradient(np.log(current), gate)
    above = np.nonzero(ratio >= target)[0]
    if len(above) == 0 or above[-1] == len(ratio) - 1:
        raise DeviceFitError(f"NMOS sweep: gm/I_D never crosses {target:.2f} 1/V (peak {ratio.max():.2f})")

    # interpolate the crossing on the falling side of gm/I_D
    index = above[-1]
    share = (ratio[index] - target) / (ratio[index] - ratio[index + 1])
    density = (current[index] + share * (current[index + 1] - current[index])) / width
    k_n = target ** 2 * density * length / 2.0
    return k_n, density


def fit_threshold_p(source_gate, current, drain=VTP_DRAIN):
    """|V_TP| by linear extrapolation at the peak transconductance."""
    if np.any(np.diff(source_gate) <= 0) or np.any(current < 0):
        raise DeviceFitError("PMOS sweep: gate drive not rising or current negative")
    slope = np.gradient(current, source_gate)
    index = int(np.argmax(slope))
    if slope[index] <= 0:
        raise DeviceFitError("PMOS sweep: no transconductance")
    return source_gate[index] - current[index] / slope[index] - drain / 2.0


def fit_load(points, overdrive):
    """k_p and R_DSW of R(W, L) = (L / (k_p (VDD - |V_TP|)) + R_DSW) / W, least relative error."""
    width = np.array([point.w for point in points])
    length = np.array([point.l for point in points])
    resistance = np.array([point.resistance for point in points])
    matrix = np.vstack([length / (width * resistance), 1.0 / (width * resistance)]).T
    (slope, r_dsw), *_ = np.linalg.lstsq(matrix, np.ones(len(points)), rcond=None)
    if slope <= 0 or overdrive <= 0:
        raise DeviceFitError(f"load fit: slope {slope:.4g} Ohm and overdrive {overdrive:.3f} V must be positive")
    model = (slope * length + r_dsw) / width
    error = float(np.max(np.abs(model / resistance - 1.0)))
    return 1.0 / (slope * overdrive), float(r_dsw), error


def deck(corner):
    vdd = corner.vdd
    drop = SWING_FRACTION * vdd
    source = SOURCE_FRACTION * vdd
    lines = [
        f"* device fit at {corner.name}",
        spice.header(corner).rstrip(),
        f"VDD vdd 0 {vdd:g}",
        "",
        "* switch at L_Nmin, source near the tail node",
        f"XSW nd ng ns 0 {NMOS} w={N_WIDTH:g}u l={L_MIN:g}u",
        f"VNS ns 0 {source:g}",
        f"VND nd 0 {vdd - drop / 2:g}",
        f"VNG ng 0 {source:g}",
        "",
        "* minimum PMOS in its linear region",
        f"XVT pd pg vdd vdd {PMOS} w={W_MIN:g}u l={L_MIN:g}u",
        f"VPD pd 0 {vdd - VTP_DRAIN:g}",
        f"VPG pg 0 {vdd:g}",
        "",
        "* load at a drop of V_SWING and on VSS",
        f"XLD ld 0 vdd vdd {PMOS} w={W_MIN:g}u l={L_MIN:g}u",
        f"VLD ld 0 {vdd - drop:g}",
        f"XLS ls 0 vdd vdd {PMOS} w={W_MIN:g}u l={L_MIN:g}u",
        "VLS ls 0 0",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc VNG {source:g} {source + vdd:g} {SWEEP_STEP:g}",
        "let gate = v(ng) - v(ns)",
        "let drain = -i(VND)",
        "wrdata nmos.txt gate drain",
        f"dc VPG {vdd:g} 0 {-SWEEP_STEP:g}",
        f"let gate = {vdd:g} - v(pg)",
        "let drain = i(VPD)",
        "wrdata pmos.txt gate drain",
    ]

    # step the load sizes in one process
    for index, (w, l) in enumerate(LOAD_POINTS):
        lines += [
            f"alter @n.xld.nsg13_lv_pmos[w] = {w * 1e-6:.4g}",
            f"alter @n.xld.nsg13_lv_pmos[l] = {l * 1e-6:.4g}",
            f"alter @n.xls.nsg13_lv_pmos[w] = {w * 1e-6:.4g}",
            f"alter @n.xls.nsg13_lv_pmos[l] = {l * 1e-6:.4g}",
            "op",
            f"let drop_{index} = i(VLD)",
            f"let sat_{index} = i(VLS)",
            f"print drop_{index} sat_{index}",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def fit_corner(corner, folder):
    """Run the fit benches of one corner in one ngspice process."""
    if isinstance(corner, str):
        corner = kit.corner(corner)
    folder = Path(folder)
    output = spice.run(deck(corner), folder, name="fit")
    drop = SWING_FRACTION * corner.vdd

    # read the two sweeps
    nmos = read_sweep(_text(folder / "nmos.txt"), ("gate", "drain"), "NMOS sweep")
    pmos = read_sweep(_text(folder / "pmos.txt"), ("gate", "drain"), "PMOS sweep")
    target = gm_target(drop)
    k_n, density = fit_nmos(nmos["gate"], nmos["drain"], SOURCE_FRACTION * corner.vdd, target)
    v_tp = fit_threshold_p(pmos["gate"], pmos["drain"])

    # load points and the load model
    names = [f"{kind}_{index}" for index in range(len(LOAD_POINTS)) for kind in ("drop", "sat")]
    values = spice.figures(output, names)
    points = tuple(
        LoadPoint(w, l, values[f"drop_{index}"], values[f"sat_{index}"], corner.vdd, drop)
        for index, (w, l) in enumerate(LOAD_POINTS)
    )
    for point in points:
        if point.current <= 0 or point.saturation <= 0:
            raise DeviceFitError(f"load {point.w}/{point.l} um carries no current at {corner.name}")
    k_p, r_dsw, error = fit_load(points, corner.vdd - v_tp)

    return DeviceFit(
        corner=corner.name, vdd=corner.vdd, temp=corner.temp, v_swing=drop,
        k_n=k_n, gm_over_id=target, density_n=density,
        k_p=k_p, v_tp=v_tp, r_dsw=r_dsw, r_pmin=points[0].resistance,
        i_low=density * W_MIN, load_points=points, load_error=error,
    )


def _text(path):
    if not path.is_file():
        raise DeviceFitError(f"ngspice wrote no {path.name} in {path.parent}")
    return path.read_text()


def fit_all(folder):
    fits = {}
    for corner in kit.CORNERS:
        print(f"fitting devices at {corner.name}", flush=True)
        fits[corner.name] = fit_corner(corner, Path(folder) / corner.name)
    return fits


def _table(rows):
    widths = [max(len(str(row[column])) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    text += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    text.append(rule)
    return "\n".join(text)


def report(fits):
    lines = [
        ".. Generated by sumvane (python -m sumvane design); do not edit.",
        "",
        "Device fit",
        "==========",
        "",
        "The design equations of \"Impact of multi threshold transistor in positive feedback source "
        "coupled logic (PFSCL) fundamental cell\" (Appendix) take their device parameters from "
        "ngspice runs of sg13_lv_nmos and sg13_lv_pmos with the kit's models. "
        "Each corner is fitted in one ngspice process.",
        "",
        f"mu_n C_ox is fitted from gm/I_D of a {N_WIDTH:g}/{L_MIN:g} um NMOS with its source at "
        f"{SOURCE_FRACTION:g} x VDD and its drain at VDD - V_SWING / 2. "
        "Equation 37 sets gm/I_D of a switch that carries I_SS to A_v / (A_v - 1) x p / V_SWING, "
        "which is 10 1/V at 1.20 V with A_v = 2 and p = 2. "
        "The fit is taken where the sweep crosses that value, so k_n = (gm/I_D)^2 x J x L_Nmin / 2 "
        "with J the current per um of width there, and I_LOW is J x W_Nmin.",
        "",
        f"|V_TP| is extrapolated from the peak transconductance of a {W_MIN:g}/{L_MIN:g} um PMOS at "
        f"|V_DS| = {VTP_DRAIN:g} V. "
        "The load is a PMOS with its gate on VSS, and its resistance is V/I at a drop of "
        "V_SWING = VDD / 3, where it is close to saturation. "
        "R_Pmin is that resistance of the minimum load. "
        "mu_p C_ox and R_DSW come from a least-relative-error fit of "
        "R(W, L) = (L / (mu_p C_ox (VDD - |V_TP|)) + R_DSW) / W to the points below, "
        "which follow the W_Pmin column of equation 36 and the L_Pmin row of equation 35. "
        "Narrow loads conduct more per um of width than the model allows, so the fit error is "
        "largest at the ends of the two lines. I_sat is the current with the drain on VSS.",
        "",
    ]
    for name, fit in fits.items():
        lines += [name, "-" * len(name), ""]
        rows = [("parameter", "value")]
        rows += [
            ("VDD, temperature", f"{fit.vdd:.2f} V, {fit.temp:g} C"),
            ("V_SWING", f"{fit.v_swing:.3f} V"),
            ("mu_n C_ox", f"{fit.k_n * 1e6:.1f} uA/V^2"),
            ("gm/I_D of the fit", f"{fit.gm_over_id:.2f} 1/V at {fit.density_n * 1e6:.2f} uA/um"),
            ("I_LOW", f"{fit.i_low * 1e6:.2f} uA"),
            ("abs(V_TP)", f"{fit.v_tp:.3f} V"),
            ("mu_p C_ox", f"{fit.k_p * 1e6:.1f} uA/V^2"),
            ("R_DSW", f"{fit.r_dsw:.0f} Ohm um"),
            ("R_Pmin", f"{fit.r_pmin / 1e3:.2f} kOhm"),
            ("load model error", f"{fit.load_error * 100:.0f}% at worst"),
        ]
        lines += [_table(rows), ""]
        rows = [("W/L (um)", "I at V_SWING (uA)", "R (kOhm)", "model (kOhm)", "I_sat (uA)", "I_sat / I")]
        for point in fit.load_points:
            rows.append((
                f"{point.w:g}/{point.l:g}", f"{point.current * 1e6:.2f}", f"{point.resistance / 1e3:.2f}",
                f"{fit.load_resistance(point.w, point.l) / 1e3:.2f}", f"{point.saturation * 1e6:.2f}",
                f"{point.headroom:.2f}",
            ))
        lines += [_table(rows), ""]
    return "\n".join(lines)


def write_report(fits, path="doc/devices.rst"):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report(fits))
    return path
