# Design figures against independent ngspice runs

import pytest

from sumvane import cells, design, kit, spice

SIZES = cells.StageSizes(w_n=1.045, l_n=0.13, w_centre=1.13, l_centre=0.13,
                         w_p=0.15, l_p=0.195, w_tail=1.455, l_tail=1.0)
COLD_SLOW = kit.corner("slow_1p08V_m40C")


def output_zero(corner, sizes, folder):
    """X with the input at the highest 0, from a plain operating point."""
    levels = kit.Levels(corner.vdd)
    deck = "\n".join([
        "output zero by operating point",
        cells.build("pfscl_buf_1", sizes).spice(),
        f"VSUPPLY VDD 0 {corner.vdd}",
        f"XREF R 0 VDD VDD sg13_lv_pmos w={sizes.w_p}u l={sizes.l_p}u",
        f"VREF RS 0 {corner.vdd - levels.swing}",
        "VMEASURE R RS 0",
        "FCOPY VDD VBN VMEASURE 1",
        f"XDIODE VBN VBN 0 0 sg13_lv_nmos w={sizes.w_tail}u l={sizes.l_tail}u ng={cells.tail_fingers(sizes.w_tail)}",
        f"VIN A 0 {levels.high_zero}",
        "XCELL A X VBN VDD 0 pfscl_buf_1",
        spice.header(corner),
        ".control", "op", "let zero = v(x)", "print zero", ".endc", ".end", "",
    ])
    return spice.figures(spice.run(deck, folder), ["zero"])["zero"]


def test_centre_lower_bound_against_operating_points(tmp_path):
    print("centre lower bound at slow_1p08V_m40C, bisection against two operating points")
    level = design.levels(COLD_SLOW, kit.TYPICAL.vdd / 3)
    output = spice.run(design.window_deck(COLD_SLOW, SIZES, level), tmp_path / "window", name="window")
    lower = design.read_bounds(COLD_SLOW.name, output).lower
    print(f"lower bound {lower:.3f} um")

    # The hold test binds at this corner, so the output 0 crosses the highest 0 at the bound
    below = output_zero(COLD_SLOW, cells.StageSizes(**{**SIZES.__dict__, "w_centre": round(lower * 0.97, 3)}), tmp_path / "below")
    above = output_zero(COLD_SLOW, cells.StageSizes(**{**SIZES.__dict__, "w_centre": round(lower * 1.03, 3)}), tmp_path / "above")
    limit = kit.Levels(COLD_SLOW.vdd).high_zero
    print(f"X at 0.97 x bound {below:.4f} V, at 1.03 x bound {above:.4f} V, limit {limit:.4f} V")
    assert below > limit >= above


def test_reported_zero_level_against_operating_point(tmp_path):
    print("V_OL of the design report at slow_1p08V_m40C against an operating point")
    level = design.levels(COLD_SLOW, kit.TYPICAL.vdd / 3)
    output = spice.run(design.measure_deck(COLD_SLOW, SIZES, level), tmp_path / "measure", name="measure")
    reported = spice.figures(output, ["hold"])["hold"]
    direct = output_zero(COLD_SLOW, SIZES, tmp_path / "direct")
    print(f"sweep {reported:.4f} V, operating point {direct:.4f} V")
    assert reported == pytest.approx(direct, abs=2e-3)
