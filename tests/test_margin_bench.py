# Margin and levels benches against independent runs

from pathlib import Path

import numpy
import pytest

from sumvane import bias, cells, design, kit, spice
from sumvane.design import common, transfer
from sumvane.design import sizes as committed_sizes

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
SCHEMATIC = ROOT / "cells" / "pfscl_buf_1.spice"
BIAS = ROOT / "cells" / "pfscl_bias.spice"
FIGURES = {
    "margin": ["nm_pct", "vil", "vih", "vol", "voh"],
    "levels": ["zero_headroom_mv", "one_headroom_mv"],
}
DRIVEN_ZERO = "VDRIVE in 0 {vdd - 0.85*vdd/3}"


def run_bench(corner, folder, replace=None, bench="margin", cells=(BIAS, SCHEMATIC)):
    """A bench as sign-off runs it, on the committed schematics, with the supply as a parameter."""
    text = (BENCHES / f"{bench}.sp").read_text()
    if replace:
        assert replace[0] in text
        text = text.replace(*replace)
    return run_deck(corner, folder, text, FIGURES[bench], bench, cells)


def run_deck(corner, folder, text, names, bench="margin", cells=(BIAS, SCHEMATIC)):
    deck = "\n".join([
        f"{bench} bench at {corner.name}",
        spice.header(corner, resistors=True).rstrip(),
        f".param vdd={corner.vdd:g}",
        f".include {ROOT / bias.PATH}",
        *(f".include {path}" for path in cells),
        text,
    ])
    return spice.figures(spice.run(deck, folder, name=bench), names)


def sweeps(corner, folder):
    """Unity-gain points of the buffer read in Python from a rising and a falling DC sweep."""
    levels = kit.Levels(corner.vdd)
    step = levels.swing / 400
    low = levels.vdd - 1.5 * levels.swing
    deck = "\n".join([
        "transfer by DC sweeps",
        spice.header(corner, resistors=True).rstrip(),
        SCHEMATIC.read_text(),
        BIAS.read_text(),
        f"VDD VDD 0 {corner.vdd:g}",
        "XBIAS VBN VDD 0 pfscl_bias",
        f"VIN A 0 {corner.vdd:g}",
        "XCELL A X VBN VDD 0 pfscl_buf_1",
        ".options itl2=400",
        ".control",
        f"dc VIN {low:.6g} {levels.vdd:g} {step:.6g}",
        "wrdata rise.txt v(x)",
        f"dc VIN {levels.vdd:g} {low:.6g} {-step:.6g}",
        "wrdata fall.txt v(x)",
        ".endc", ".end", ""])
    spice.run(deck, folder, name="sweeps")
    lows, highs = [], []
    for name in ("rise", "fall"):
        data = numpy.loadtxt(Path(folder) / f"{name}.txt")
        vin, vout = data[:, 0], data[:, 1]
        order = numpy.argsort(vin)
        vin, vout = vin[order], vout[order]
        steep = numpy.nonzero(numpy.gradient(vout, vin) >= 1)[0]
        lows.append(vin[steep[0]])
        highs.append(vin[steep[-1]])
    return min(lows), max(highs)


def test_levels_and_unity_points_against_sweeps(tmp_path):
    print("margin bench at slow_1p08V_125C against an operating point and sweeps read in Python")
    corner = kit.corner("slow_1p08V_125C")
    levels = kit.Levels(corner.vdd)
    figures = run_bench(corner, tmp_path / "bench")
    print(f"  bench: {figures}")

    # the driven 0 and 1 against operating points of the design's own measurement deck, which
    # drives the buffer's input from a source at the highest 0 and at the lowest 1
    level = design.levels(corner, 0.4)
    sizes = cells.StageSizes(*schematic_sizes())
    point = common.bias_point(corner, sizes, level, tmp_path / "bias", schematic_bias())
    design_levels = spice.figures(spice.run(transfer.measure_deck(corner, sizes, level, point),
                                            tmp_path / "measure", name="measure"), ["hold", "reach"])
    hold, reach = design_levels["hold"], design_levels["reach"]
    print(f"  driven 0 {figures['vol']:.4f} V, design sweep {hold:.4f} V")
    print(f"  driven 1 {figures['voh']:.4f} V, design sweep {reach:.4f} V, driving source at {levels.low_one:.4f} V")
    # Both take VBN from pfscl_bias at the committed sizes, the bench with the fan-out on VBN
    assert figures["vol"] == pytest.approx(hold, abs=0.5e-3)
    assert figures["voh"] == pytest.approx(reach, abs=1e-3)

    # unity-gain points within one sweep step, and the margin as the lesser side
    vil, vih = sweeps(corner, tmp_path / "sweeps")
    print(f"  V_IL {figures['vil']:.4f} V against {vil:.4f} V, V_IH {figures['vih']:.4f} V against {vih:.4f} V")
    step = levels.swing / 400
    assert figures["vil"] == pytest.approx(vil, abs=1.5 * step)
    assert figures["vih"] == pytest.approx(vih, abs=1.5 * step)
    low, high = figures["vil"] - figures["vol"], figures["voh"] - figures["vih"]
    assert figures["nm_pct"] == pytest.approx(100 * min(low, high) / levels.swing, abs=0.01)


@pytest.mark.parametrize("drive, binding", [(None, "high"), ("VDRIVE in 0 {vdd - 0.45*vdd/3}", "low")])
def test_margin_takes_the_lesser_side_in_both_orders(tmp_path, drive, binding):
    print(f"margin bench at the typical corner, the {binding} side binding")
    corner = kit.TYPICAL
    levels = kit.Levels(corner.vdd)
    figures = run_bench(corner, tmp_path, (DRIVEN_ZERO, drive) if drive else None)
    low, high = figures["vil"] - figures["vol"], figures["voh"] - figures["vih"]
    print(f"  low side {low * 1e3:.1f} mV, high side {high * 1e3:.1f} mV, nm_pct {figures['nm_pct']:.2f}")
    assert (low < high) == (binding == "low")
    assert figures["nm_pct"] == pytest.approx(100 * min(low, high) / levels.swing, abs=0.01)


def test_levels_bench_sets_up_the_margin_circuit(tmp_path):
    print("levels bench against the margin bench's operating points at slow_1p08V_m40C")
    corner = kit.corner("slow_1p08V_m40C")
    levels = kit.Levels(corner.vdd)

    # Stop the margin bench after its operating points, because on the schematics at
    # this corner every point of its sweeps falls back on gmin stepping (over 10 min)
    sweeps_start = "let low = vsupply - 1.5 * swing"
    text = (BENCHES / "margin.sp").read_text()
    assert sweeps_start in text
    ops = text[:text.index(sweeps_start)] + "print vol voh\n.endc\n.end\n"
    margin = run_deck(corner, tmp_path / "margin", ops, ["vol", "voh"])
    headroom = run_bench(corner, tmp_path / "levels", bench="levels")
    zero = levels.high_zero - headroom["zero_headroom_mv"] * 1e-3
    one = levels.low_one + headroom["one_headroom_mv"] * 1e-3
    print(f"  delivered 0: levels {zero:.5f} V, margin {margin['vol']:.5f} V")
    print(f"  delivered 1: levels {one:.5f} V, margin {margin['voh']:.5f} V")
    print(f"  headroom: 0 {headroom['zero_headroom_mv']:.2f} mV, 1 {headroom['one_headroom_mv']:.2f} mV")
    assert zero == pytest.approx(margin["vol"], abs=1e-4)
    assert one == pytest.approx(margin["voh"], abs=1e-4)

    # a 0 well inside its window and a 1 just under VDD, so neither sense is swapped
    assert 20 < headroom["zero_headroom_mv"] < 0.85e3 * levels.swing
    assert 0 < headroom["one_headroom_mv"] < 0.05e3 * levels.swing


def test_levels_bench_fails_without_the_buffer(tmp_path):
    print("levels bench with the pfscl_buf_1 schematic left out")
    with pytest.raises(spice.SpiceError, match="unknown subckt: xdrive"):
        run_bench(kit.TYPICAL, tmp_path, bench="levels", cells=(BIAS,))


def schematic_bias():
    """Bias sizes that the committed schematics were built with."""
    return committed_sizes.read(ROOT / committed_sizes.PATH)[3]


def schematic_sizes():
    """Stage sizes read back from the committed schematic."""
    sizes = {}
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split()
        if words and words[0] in ("XM1", "XM3", "XMR2", "XMT"):
            values = dict(word.split("=") for word in words[6:])
            sizes[words[0]] = (float(values["w"].rstrip("u")), float(values["l"].rstrip("u")))
    return (*sizes["XM1"], *sizes["XM3"], *sizes["XMR2"], *sizes["XMT"])
