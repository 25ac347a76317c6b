# Equations 32 to 37 of the reference paper

import math
from dataclasses import dataclass

from .. import devices
from ..cells.topology import snap
from .common import DesignError

P = 2
L_MIN = devices.L_MIN
W_MIN = devices.W_MIN


# Equations in SI units, with sizes in metres as the paper writes them

def swing(noise_margin, gain):
    """Equation 32."""
    check_inputs(noise_margin, gain)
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


def check_inputs(noise_margin, gain):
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
