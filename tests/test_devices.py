# Device fit tests

import numpy as np
import pytest

from sumvane import devices, kit, spice
from sumvane.devices import DeviceFitError, LoadPoint


def test_nmos_fit_recovers_square_law():
    print("fitting mu_n C_ox on a square-law sweep")
    k_n, width, length, threshold = 200e-6, 1.0, 0.13, 0.4
    gate = np.arange(0.0, 1.2, 0.001)
    current = 0.5 * k_n * width / length * np.maximum(gate - threshold, 0.0) ** 2 + 1e-15

    # gm/I_D = 2 / (V_GS - V_T) crosses 10 at 0.2 V of overdrive
    fitted, density = devices.fit_nmos(gate, current, 0.0, 10.0, width, length)
    assert fitted == pytest.approx(k_n, rel=0.02)
    assert density == pytest.approx(0.5 * k_n / length * 0.04, rel=0.02)


def test_nmos_fit_fails_without_crossing():
    gate = np.arange(0.0, 1.0, 0.01)
    current = 1e-6 * (1.0 + gate)
    with pytest.raises(DeviceFitError, match="never crosses"):
        devices.fit_nmos(gate, current, 0.0, 10.0)


def test_threshold_from_linear_region():
    print("extrapolating |V_TP| from a linear-region sweep")
    threshold, drain, beta = 0.45, devices.VTP_DRAIN, 1e-3
    gate = np.arange(0.0, 1.2, 0.005)
    current = beta * drain * np.maximum(gate - threshold - drain / 2, 0.0) + 1e-15
    assert devices.fit_threshold_p(gate, current) == pytest.approx(threshold, abs=0.01)


def test_load_fit_recovers_model():
    print("fitting the load model on exact points")
    k_p, overdrive, r_dsw = 100e-6, 0.7, 500.0
    points = []
    for w, l in devices.LOAD_POINTS:
        resistance = (l / (k_p * overdrive) + r_dsw) / w
        points.append(LoadPoint(w, l, 0.4 / resistance, 1.0, 1.2, 0.4))
    fitted_k, fitted_r, error = devices.fit_load(points, overdrive)
    assert fitted_k == pytest.approx(k_p, rel=1e-6)
    assert fitted_r == pytest.approx(r_dsw, rel=1e-6)
    assert error < 1e-9


@pytest.mark.parametrize("text, message", [
    ("", "expected a header"),
    ("v-sweep gate\n0 1\n1 2\n", "drain missing"),
    ("v-sweep gate drain\n0 0.1 1e-6\n0.1 0.2 abc\n", "garbled"),
    ("v-sweep gate drain\n0 0.1 1e-6\n0.1 0.2\n", "garbled"),
    ("v-sweep gate drain\n0 0.1 1e-6\n0.1 0.2 nan\n", "not finite"),
])
def test_garbled_sweep_fails(text, message):
    with pytest.raises(DeviceFitError, match=message):
        devices.read_sweep(text, ("gate", "drain"), "NMOS sweep")


def test_missing_load_figure_fails():
    with pytest.raises(spice.SpiceError, match="sat_0"):
        spice.figures("drop_0 = 1e-5\nsat_0 = garbage\n", ["drop_0", "sat_0"])


def test_fitted_load_against_ngspice(tmp_path):
    print("fitting the typical corner and checking its loads in ngspice")
    corner = kit.TYPICAL
    fit = devices.fit_corner(corner, tmp_path / "fit")
    drop = corner.vdd / 3.0

    # operating points of a load size that is not a fit point, at a drop of V_SWING, and of the
    # 0.15/0.2 um load with its drain on VSS
    width, length = 0.15, 0.25
    deck = "\n".join([
        "* loads at a drop of V_SWING and on VSS",
        spice.header(corner).rstrip(),
        f"VDD vdd 0 {corner.vdd:g}",
        f"XLOAD d 0 vdd vdd sg13_lv_pmos w={width}u l={length}u",
        f"VDROP d 0 {corner.vdd - drop:g}",
        "XSAT s 0 vdd vdd sg13_lv_pmos w=0.15u l=0.2u",
        "VSAT s 0 0",
        ".control", "op", "let current = i(VDROP)", "let saturated = i(VSAT)", "print current saturated",
        ".endc", ".end", "",
    ])
    figures = spice.figures(spice.run(deck, tmp_path / "point"), ["current", "saturated"])
    measured = drop / figures["current"]
    modelled = fit.load_resistance(width, length)
    print(f"R at {width}/{length} um: ngspice {measured / 1e3:.2f} kOhm, fit {modelled / 1e3:.2f} kOhm")
    assert modelled == pytest.approx(measured, rel=0.2)

    point = next(item for item in fit.load_points if (item.w, item.l) == (0.15, 0.2))
    print(f"0.15/0.2 um on VSS: fit point {point.saturation * 1e6:.2f} uA, ngspice {figures['saturated'] * 1e6:.2f} uA")
    assert figures["saturated"] > 0
    assert point.saturation == pytest.approx(figures["saturated"], rel=1e-4)

    # R_Pmin is the resistance of the least load, the one of least width and then least length,
    # whatever the order of the fit points
    least = min(fit.load_points, key=lambda item: (item.w, item.l))
    assert (least.w, least.l) == (devices.W_MIN, devices.L_MIN)
    others = [item for item in fit.load_points if item.w == least.w and item is not least]
    print(f"R_Pmin {fit.r_pmin / 1e3:.2f} kOhm; the other least-width loads "
          f"{', '.join(f'{item.resistance / 1e3:.2f}' for item in others)} kOhm")
    assert fit.r_pmin == least.resistance
    assert others and all(fit.r_pmin < item.resistance for item in others)

