# Design figures against independent ngspice runs

import dataclasses

import numpy
import pytest

from sumvane import cells, design, kit, spice
from sumvane.design import centre, common, transfer

SIZES = cells.StageSizes(w_n=1.045, l_n=0.13, w_centre=1.2, l_centre=0.13,
                         w_p=0.6, l_p=0.78, w_tail=4.615, l_tail=2.0)
COLD_SLOW = kit.corner("slow_1p08V_m40C")
HOT_SLOW = kit.corner("slow_1p08V_125C")


def buffer_lines(corner, sizes, levels):
    return [
        cells.build("pfscl_buf_1", sizes).spice(),
        cells.build("pfscl_bias", sizes).spice(),
        ".options itl2=400",
        f"VSUPPLY VDD 0 {corner.vdd}",
        "XBIAS VBN VDD 0 pfscl_bias",
        ".nodeset v(VBN)=0.45",
        f"VIN A 0 {levels.high_zero}",
        "XCELL A X VBN VDD 0 pfscl_buf_1",
        spice.header(corner, resistors=True),
    ]


def output_zero(corner, sizes, folder):
    """X with the input at the highest 0, from a plain operating point."""
    levels = kit.Levels(corner.vdd)
    deck = "\n".join(["output zero by operating point", *buffer_lines(corner, sizes, levels),
                      ".control", "op", "let zero = v(x)", "print zero", ".endc", ".end", ""])
    return spice.figures(spice.run(deck, folder), ["zero"])["zero"]


def low_side(corner, sizes, folder):
    """Output 0 at the highest 0 and the low half of the noise margin, read in Python from two DC sweeps."""
    levels = kit.Levels(corner.vdd)
    step = levels.swing / transfer.SWEEP_POINTS_PER_SWING
    start = levels.vdd - 2 * levels.swing
    deck = "\n".join([
        "low side by DC sweeps", *buffer_lines(corner, sizes, levels),
        ".control",
        f"dc VIN {start:.6g} {levels.vdd:g} {step:.6g}",
        "wrdata rise.txt v(x)",
        f"dc VIN {levels.vdd:g} {start:.6g} {-step:.6g}",
        "wrdata fall.txt v(x)",
        ".endc", ".end", ""])
    spice.run(deck, folder)
    margins = []
    for name in ("rise", "fall"):
        data = numpy.loadtxt(folder / f"{name}.txt")
        vin, vout = data[:, 0], data[:, 1]
        order = numpy.argsort(vin)
        vin, vout = vin[order], vout[order]
        steep = numpy.nonzero(numpy.gradient(vout, vin) >= 1)[0]
        first = steep[0]
        margins.append(vin[first] - vout[first])
        if name == "rise":
            hold = vout[numpy.argmin(abs(vin - levels.high_zero))]
    return hold, min(margins)


def test_centre_lower_bound_against_sweeps(tmp_path):
    print("centre lower bound at slow_1p08V_125C, bisection against sweeps read in Python")
    level = design.levels(HOT_SLOW, kit.TYPICAL.vdd / 3)
    point = common.bias_point(HOT_SLOW, SIZES, level, tmp_path / "bias")
    output = spice.run(centre.window_deck(HOT_SLOW, SIZES, level, point), tmp_path / "window", name="window")
    lower = centre.read_bounds(HOT_SLOW.name, output).lower
    print(f"lower bound {lower:.3f} um")

    # Either the 0 level or the low half of the margin fails just under the bound, and both hold just over it
    verdicts = []
    for factor in (0.97, 1.03):
        sizes = dataclasses.replace(SIZES, w_centre=round(lower * factor, 3))
        hold, margin = low_side(HOT_SLOW, sizes, tmp_path / f"sweep{factor}")
        print(f"  M3 {sizes.w_centre:.3f} um: 0 level {hold:.4f} V against {level.high_zero:.4f} V, "
              f"low margin {margin * 1e3:.1f} mV against {level.margin_limit * 1e3:.1f} mV")
        verdicts.append(hold <= level.high_zero and margin >= level.margin_limit)
    assert verdicts == [False, True]


def test_reported_zero_level_against_operating_point(tmp_path):
    print("V_OL of the design report at slow_1p08V_m40C against an operating point")
    level = design.levels(COLD_SLOW, kit.TYPICAL.vdd / 3)
    point = common.bias_point(COLD_SLOW, SIZES, level, tmp_path / "bias")
    output = spice.run(transfer.measure_deck(COLD_SLOW, SIZES, level, point), tmp_path / "measure", name="measure")
    reported = spice.figures(output, ["hold"])["hold"]
    direct = output_zero(COLD_SLOW, SIZES, tmp_path / "direct")
    print(f"sweep {reported:.4f} V, operating point {direct:.4f} V")
    assert reported == pytest.approx(direct, abs=2e-3)
