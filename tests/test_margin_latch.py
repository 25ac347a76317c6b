# Margin bench of the latch and flip-flop D inputs against independent runs

from pathlib import Path

import numpy
import pytest

from sumvane import kit, spice

from test_margin_bench import BENCHES, BIAS, COARSE, ROOT, SCHEMATIC, run_deck, schematic_head, signoff_init  # noqa: F401

LATCH = ROOT / "cells" / "pfscl_dlhq_1.spice"
FLOP = ROOT / "cells" / "pfscl_dfrq_1.spice"
CELLS = (BIAS, SCHEMATIC, LATCH, FLOP)
NAMES = ["nm_pct", "vil", "vih", "vol", "voh", "latch_vol", "latch_voh", "worst_vol", "worst_voh"]
BENCH_CORNER = "slow_1p08V_125C"


def run_bench(corner, folder, replace=(), cells=CELLS):
    text = (BENCHES / "margin_latch.sp").read_text()
    for old, new in replace:
        assert old in text
        text = text.replace(old, new)
    return run_deck(corner, folder, text, NAMES, "margin_latch", cells)


@pytest.fixture(scope="module")
def bench(signoff_init, tmp_path_factory):
    corner = kit.corner(BENCH_CORNER)
    figures = run_bench(corner, tmp_path_factory.mktemp("bench"))
    print(f"  margin_latch bench at {corner.name}: {figures}")
    return figures


def unity_points(corner, folder, control, node, pins):
    """Least and greatest D at which the slope of node reaches 1, from a rising and a falling sweep read in Python."""
    levels = kit.Levels(corner.vdd)
    step = levels.swing / 400
    low = levels.vdd - 1.5 * levels.swing
    head = schematic_head("D swept by DC", corner)
    deck = "\n".join([
        *head, LATCH.read_text(), FLOP.read_text(), "XTAILS VBN 0 sumvane_tails count=29",
        f"VIN IN 0 {corner.vdd:g}", *control, f"XCELL {pins}", ".options itl2=400", ".control",
        f"dc VIN {low:.6g} {levels.vdd:g} {step:.6g}", f"wrdata rise.txt {node}",
        f"dc VIN {levels.vdd:g} {low:.6g} {-step:.6g}", f"wrdata fall.txt {node}", ".endc", ".end", ""])
    deck = deck.replace(SCHEMATIC.read_text(), SCHEMATIC.read_text() + f".include {ROOT / 'benches' / 'bias_loads.spice'}\n")
    spice.run(deck, folder, name="sweeps")
    lows, highs = [], []
    for name in ("rise", "fall"):
        data = numpy.loadtxt(Path(folder) / f"{name}.txt")
        order = numpy.argsort(data[:, 0])
        vin, vout = data[order, 0], data[order, 1]
        steep = numpy.nonzero(numpy.gradient(vout, vin) >= 1)[0]
        lows.append(vin[steep[0]])
        highs.append(vin[steep[-1]])
    return min(lows), max(highs)


def test_unity_points_against_sweeps(bench, tmp_path):
    print(f"unity-gain points of D of the margin_latch bench at {BENCH_CORNER} against sweeps read in Python")
    corner = kit.corner(BENCH_CORNER)
    one, zero = f"{bench['voh']:.6f}", f"{bench['vol']:.6f}"
    latch = unity_points(corner, tmp_path / "latch", [f"VG G 0 {one}"], "v(x)", "IN G X VBN VDD 0 pfscl_dlhq_1")
    flop = unity_points(corner, tmp_path / "flop", [f"VC C 0 {zero}", f"VR R 0 {one}"], "v(xcell.m_3)",
                        "C IN R X VBN VDD 0 pfscl_dfrq_1")
    print(f"  latch V_IL {latch[0]:.4f} V, V_IH {latch[1]:.4f} V; flip-flop V_IL {flop[0]:.4f} V, V_IH {flop[1]:.4f} V")
    print(f"  bench V_IL {bench['vil']:.4f} V, V_IH {bench['vih']:.4f} V")
    step = kit.Levels(corner.vdd).swing / 400
    assert bench["vil"] == pytest.approx(min(latch[0], flop[0]), abs=1.5 * step)
    assert bench["vih"] == pytest.approx(max(latch[1], flop[1]), abs=1.5 * step)

    # the margin from these figures, a 0 below V_IL and a 1 above V_IH
    swing = kit.Levels(corner.vdd).swing
    low, high = bench["vil"] - bench["worst_vol"], bench["worst_voh"] - bench["vih"]
    assert low > 0 and high > 0
    assert bench["nm_pct"] == pytest.approx(100 * min(low, high) / swing, abs=0.01)


@pytest.mark.parametrize("order", ["driver first", "latch first"])
def test_worst_levels_pick_in_both_orders(tmp_path, order):
    print(f"figure lines of the margin_latch bench on set values, the {order} in each pair")
    pairs = {"vol": (0.7895, 0.7953), "voh": (1.19983, 1.19978)}
    if order == "latch first":
        pairs = {name: (latch, driver) for name, (driver, latch) in pairs.items()}
    text = (BENCHES / "margin_latch.sp").read_text()
    block = text[text.index("let worst_vol"):text.index(".endc")]
    values = [f"let {name} = {driver}\nlet latch_{name} = {latch}" for name, (driver, latch) in pairs.items()]
    deck = "\n".join(["margin_latch figure lines", "V1 x 0 1", "R1 x 0 1", ".control", "op", "let swing = 0.4",
                      "let vil = 0.99", "let vih = 1.05", *values, block, ".endc", ".end", ""])
    figures = spice.figures(spice.run(deck, tmp_path, name="figures"))
    print(f"  {figures}")
    assert figures["worst_vol"] == pytest.approx(max(pairs["vol"]), abs=1e-9)
    assert figures["worst_voh"] == pytest.approx(min(pairs["voh"]), abs=1e-9)
    expected = 100 * min(0.99 - max(pairs["vol"]), min(pairs["voh"]) - 1.05) / 0.4
    assert figures["nm_pct"] == pytest.approx(expected, abs=1e-6)


def test_fails_when_d_never_reaches_unity_gain(tmp_path):
    print(f"margin_latch bench at {BENCH_CORNER} with the latch's GATE held at 0, so Q never follows D")
    replace = [("alter VGATE dc = $&const.voh", "alter VGATE dc = $&const.vol"), COARSE]
    with pytest.raises(spice.SpiceError, match="exit 1"):
        run_bench(kit.corner(BENCH_CORNER), tmp_path, replace)
    log = (tmp_path / "margin_latch.log").read_text()
    assert "Error: a sweep never reaches unity gain" in log
    assert "nm_pct =" not in log


def test_fails_without_the_flip_flop(tmp_path):
    print("margin_latch bench with the pfscl_dfrq_1 schematic left out")
    with pytest.raises(spice.SpiceError, match="unknown subckt: xflop"):
        run_bench(kit.TYPICAL, tmp_path, cells=(BIAS, SCHEMATIC, LATCH))
