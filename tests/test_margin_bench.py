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
XOR = ROOT / "cells" / "pfscl_xor2_1.spice"
BIAS = ROOT / "cells" / "pfscl_bias.spice"
FIGURES = {
    "margin": ["nm_pct", "vil", "vih", "vol", "voh", "xor_vil", "xor_vih", "xor_vol", "xor_voh",
               "worst_vil", "worst_vih", "worst_vol", "worst_voh", "buf_nm_pct", "xor_nm_pct"],
    "levels": ["zero_headroom_mv", "one_headroom_mv"],
}
DRIVEN_ZERO = "VDRIVE in 0 {vdd - 0.85*vdd/3}"
BENCH_CORNER = "slow_1p08V_125C"
COARSE = ("let step = swing / 400", "let step = swing / 100")


@pytest.fixture(scope="module", autouse=True)
def signoff_init():
    """ngspice set up as signoff runs the benches, without ngbehavior=hsa.

    With hsa, the margin bench's sweeps on the schematics take twenty to a hundred times
    the Newton iterations, and the bench runs past the ten minutes that spice.run allows
    in place of about 15 s at slow_1p08V_125C.
    """
    init = spice.spiceinit()
    lines = [line for line in init.splitlines() if not line.startswith("set ngbehavior")]
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(spice, "spiceinit", lambda: "\n".join(lines) + "\n")
        yield


@pytest.fixture(scope="module")
def bench(signoff_init, tmp_path_factory):
    """The margin bench at slow_1p08V_125C, shared by the tests that read its figures."""
    corner = kit.corner(BENCH_CORNER)
    figures = run_bench(corner, tmp_path_factory.mktemp("bench"))
    print(f"  margin bench at {corner.name}: {figures}")
    return figures


def run_bench(corner, folder, replace=(), bench="margin", cells=(BIAS, SCHEMATIC, XOR)):
    """A bench as sign-off runs it, on the committed schematics, with the supply as a parameter."""
    text = (BENCHES / f"{bench}.sp").read_text()
    for old, new in replace:
        assert old in text
        text = text.replace(old, new)
    return run_deck(corner, folder, text, FIGURES[bench], bench, cells)


def run_deck(corner, folder, text, names, bench="margin", cells=(BIAS, SCHEMATIC, XOR)):
    deck = "\n".join([
        f"{bench} bench at {corner.name}",
        spice.header(corner, resistors=True).rstrip(),
        f".param vdd={corner.vdd:g}",
        f".include {ROOT / bias.PATH}",
        *(f".include {path}" for path in cells),
        text,
    ])
    return spice.figures(spice.run(deck, folder, name=bench), names)


def schematic_head(title, corner):
    """Title, models, the committed schematics and VBN from pfscl_bias on its own."""
    return [title, spice.header(corner, resistors=True).rstrip(), SCHEMATIC.read_text(), XOR.read_text(),
            BIAS.read_text(), f"VDD VDD 0 {corner.vdd:g}", "XBIAS VBN VDD 0 pfscl_bias", ".nodeset v(VBN)=0.45"]


def sweep_deck(corner, cell_lines):
    """Rising and falling DC sweeps of VIN, with each output written to rise.txt and fall.txt."""
    levels = kit.Levels(corner.vdd)
    step = levels.swing / 400
    low = levels.vdd - 1.5 * levels.swing
    return "\n".join([
        *schematic_head("transfer by DC sweeps", corner),
        f"VIN IN 0 {corner.vdd:g}",
        *cell_lines,
        ".options itl2=400",
        ".control",
        f"dc VIN {low:.6g} {levels.vdd:g} {step:.6g}",
        "wrdata rise.txt v(x)",
        f"dc VIN {levels.vdd:g} {low:.6g} {-step:.6g}",
        "wrdata fall.txt v(x)",
        ".endc", ".end", ""])


def unity_points(folder, magnitude=False):
    """Least and greatest input at which the slope of rise.txt or fall.txt reaches 1."""
    lows, highs = [], []
    for name in ("rise", "fall"):
        data = numpy.loadtxt(Path(folder) / f"{name}.txt")
        vin, vout = data[:, 0], data[:, 1]
        order = numpy.argsort(vin)
        vin, vout = vin[order], vout[order]
        slope = numpy.gradient(vout, vin)
        steep = numpy.nonzero((numpy.abs(slope) if magnitude else slope) >= 1)[0]
        lows.append(vin[steep[0]])
        highs.append(vin[steep[-1]])
    return min(lows), max(highs)


def sweeps(corner, folder):
    """Unity-gain points of the buffer read in Python from a rising and a falling DC sweep."""
    spice.run(sweep_deck(corner, ["XCELL IN X VBN VDD 0 pfscl_buf_1"]), folder, name="sweeps")
    return unity_points(folder)


def xor_sweeps(corner, folder):
    """Unity-gain points of the XOR, each input swept with the other held by a buffer at 0 and at 1."""
    levels = kit.Levels(corner.vdd)
    lows, highs = [], []
    for swept, pins in (("A", "IN HELD"), ("B", "HELD IN")):
        for held, drive in (("zero", levels.high_zero), ("one", levels.low_one)):
            run = Path(folder) / f"{swept}_{held}"
            deck = sweep_deck(corner, [
                f"VHOLD HOLD 0 {drive:.6g}",
                "XHOLD HOLD HELD VBN VDD 0 pfscl_buf_1",
                f"XCELL {pins} X VBN VDD 0 pfscl_xor2_1",
            ])
            spice.run(deck, run, name="sweeps")
            low, high = unity_points(run, magnitude=True)
            print(f"  {swept} swept, other input at {held}: V_IL {low:.4f} V, V_IH {high:.4f} V")
            lows.append(low)
            highs.append(high)
    return min(lows), max(highs)


def xor_levels(corner, folder):
    """XOR output at each input state, both inputs from buffers driven at the highest 0 or lowest 1."""
    levels = kit.Levels(corner.vdd)
    drives = {0: levels.high_zero, 1: levels.low_one}
    states = [(a, b) for a in (0, 1) for b in (0, 1)]
    control = []
    for a, b in states:
        control += [f"alter VDA dc = {drives[a]:.6g}", f"alter VDB dc = {drives[b]:.6g}", "op",
                    f"let x_{a}{b} = v(x)", f"print x_{a}{b}"]
    deck = "\n".join([
        *schematic_head("XOR levels by operating points", corner),
        f"VDA IA 0 {levels.high_zero:.6g}",
        "XBA IA A VBN VDD 0 pfscl_buf_1",
        f"VDB IB 0 {levels.high_zero:.6g}",
        "XBB IB B VBN VDD 0 pfscl_buf_1",
        "XCELL A B X VBN VDD 0 pfscl_xor2_1",
        ".options itl2=400",
        ".control", *control, ".endc", ".end", ""])
    names = [f"x_{a}{b}" for a, b in states]
    return spice.figures(spice.run(deck, folder, name="levels"), names)


def test_levels_and_unity_points_against_sweeps(bench, tmp_path):
    print(f"buffer figures of the margin bench at {BENCH_CORNER} against an operating point and sweeps read in Python")
    corner = kit.corner(BENCH_CORNER)
    levels = kit.Levels(corner.vdd)

    # the driven 0 and 1 against operating points of the design's own measurement deck, which
    # drives the buffer's input from a source at the highest 0 and at the lowest 1
    level = design.levels(corner, 0.4)
    sizes = cells.StageSizes(*schematic_sizes())
    point = common.bias_point(corner, sizes, level, tmp_path / "bias", schematic_bias())
    design_levels = spice.figures(spice.run(transfer.measure_deck(corner, sizes, level, point),
                                            tmp_path / "measure", name="measure"), ["hold", "reach"])
    hold, reach = design_levels["hold"], design_levels["reach"]
    print(f"  driven 0 {bench['vol']:.4f} V, design sweep {hold:.4f} V")
    print(f"  driven 1 {bench['voh']:.4f} V, design sweep {reach:.4f} V, driving source at {levels.low_one:.4f} V")
    # Both take VBN from pfscl_bias at the committed sizes, the bench with the fan-out on VBN
    assert bench["vol"] == pytest.approx(hold, abs=0.5e-3)
    assert bench["voh"] == pytest.approx(reach, abs=1e-3)

    # unity-gain points within one sweep step
    vil, vih = sweeps(corner, tmp_path / "sweeps")
    print(f"  V_IL {bench['vil']:.4f} V against {vil:.4f} V, V_IH {bench['vih']:.4f} V against {vih:.4f} V")
    step = levels.swing / 400
    assert bench["vil"] == pytest.approx(vil, abs=1.5 * step)
    assert bench["vih"] == pytest.approx(vih, abs=1.5 * step)


def test_xor_unity_points_against_sweeps(bench, tmp_path):
    print(f"XOR unity-gain points of the margin bench at {BENCH_CORNER} against sweeps read in Python")
    corner = kit.corner(BENCH_CORNER)
    vil, vih = xor_sweeps(corner, tmp_path)
    print(f"  V_IL {bench['xor_vil']:.4f} V against {vil:.4f} V, V_IH {bench['xor_vih']:.4f} V against {vih:.4f} V")
    step = kit.Levels(corner.vdd).swing / 400
    assert bench["xor_vil"] == pytest.approx(vil, abs=1.5 * step)
    assert bench["xor_vih"] == pytest.approx(vih, abs=1.5 * step)


def test_xor_levels_against_operating_points(bench, tmp_path):
    print(f"XOR output levels of the margin bench at {BENCH_CORNER} against operating points")
    corner = kit.corner(BENCH_CORNER)
    levels = kit.Levels(corner.vdd)
    outputs = xor_levels(corner, tmp_path)
    print("  " + ", ".join(f"X at A B = {name[2:]}: {value:.5f} V" for name, value in outputs.items()))

    # X is 0 at equal inputs and 1 at unequal ones
    zero = max(outputs["x_00"], outputs["x_11"])
    one = min(outputs["x_01"], outputs["x_10"])
    print(f"  delivered 0 {bench['xor_vol']:.5f} V against {zero:.5f} V, 1 {bench['xor_voh']:.5f} V against {one:.5f} V")
    assert zero < levels.high_zero and one > levels.low_one
    assert bench["xor_vol"] == pytest.approx(zero, abs=0.1e-3)
    assert bench["xor_voh"] == pytest.approx(one, abs=0.1e-3)


@pytest.mark.parametrize("drive, side, cell", [
    (None, "high", "xor"),
    ("VDRIVE in 0 {vdd - 0.45*vdd/3}", "low", "buf"),
])
def test_margin_takes_the_lesser_side_in_both_orders(bench, tmp_path, drive, side, cell):
    print(f"margin bench at {BENCH_CORNER}, the {side} side of {cell} binding")
    corner = kit.corner(BENCH_CORNER)
    levels = kit.Levels(corner.vdd)
    # A step of a hundredth of the swing keeps the second run short
    figures = run_bench(corner, tmp_path, [(DRIVEN_ZERO, drive), COARSE]) if drive else bench

    # worst levels over both drivers and worst unity-gain points over both cells
    vol = max(figures["vol"], figures["xor_vol"])
    voh = min(figures["voh"], figures["xor_voh"])
    margins = {
        "buf": (figures["vil"] - vol, voh - figures["vih"]),
        "xor": (figures["xor_vil"] - vol, voh - figures["xor_vih"]),
    }
    for name, (low, high) in margins.items():
        print(f"  {name}: low side {low * 1e3:.1f} mV, high side {high * 1e3:.1f} mV, "
              f"nm_pct {figures[name + '_nm_pct']:.2f}")
        assert figures[name + "_nm_pct"] == pytest.approx(100 * min(low, high) / levels.swing, abs=0.01)
    binding = min(margins, key=lambda name: min(margins[name]))
    low, high = margins[binding]
    assert binding == cell
    assert (low < high) == (side == "low")
    assert figures["nm_pct"] == pytest.approx(100 * min(low, high) / levels.swing, abs=0.01)


@pytest.mark.parametrize("order", ["buffer first", "xor first"])
def test_worst_figures_pick_in_both_orders(tmp_path, order):
    print(f"figure lines of the margin bench on set values, the {order} in each pair")
    # each pair (buffer, XOR) with unequal values, in volts on a 0.4 V swing
    pairs = {"vil": (0.985, 0.998), "vih": (1.055, 1.058), "vol": (0.7895, 0.7953), "voh": (1.19978, 1.19983)}
    if order == "xor first":
        pairs = {name: (xor, buffer) for name, (buffer, xor) in pairs.items()}
    text = (BENCHES / "margin.sp").read_text()
    first = "let worst_vol"
    assert first in text
    block = text[text.index(first):text.index(".endc")]
    values = [f"let {name} = {buffer}\nlet xor_{name} = {xor}" for name, (buffer, xor) in pairs.items()]
    deck = "\n".join(["margin figure lines", "V1 x 0 1", "R1 x 0 1", ".control", "op", "let swing = 0.4",
                      "let peak = 50", *values, block, ".endc", ".end", ""])
    figures = spice.figures(spice.run(deck, tmp_path, name="figures"))
    print(f"  {figures}")

    worst = {"vil": min, "vih": max, "vol": max, "voh": min}
    for name, pick in worst.items():
        assert figures[f"worst_{name}"] == pytest.approx(pick(pairs[name]), abs=1e-9)
    vol, voh = figures["worst_vol"], figures["worst_voh"]
    buffer = 100 * min(pairs["vil"][0] - vol, voh - pairs["vih"][0]) / 0.4
    xor = 100 * min(pairs["vil"][1] - vol, voh - pairs["vih"][1]) / 0.4
    assert figures["buf_nm_pct"] == pytest.approx(buffer, abs=1e-6)
    assert figures["xor_nm_pct"] == pytest.approx(xor, abs=1e-6)
    assert figures["nm_pct"] == pytest.approx(min(buffer, xor), abs=1e-6)
    assert (buffer < xor) == (order == "xor first")


def test_margin_fails_when_an_xor_input_never_reaches_unity_gain(tmp_path):
    print(f"margin bench at {BENCH_CORNER} with the A input of its first XOR copy tied to the held input")
    replace = [("XXORA sweepa held xa", "XXORA held held xa"), COARSE]
    with pytest.raises(spice.SpiceError, match="exit 1"):
        run_bench(kit.corner(BENCH_CORNER), tmp_path, replace)
    log = (tmp_path / "margin.log").read_text()
    assert "Error: a sweep never reaches unity gain" in log
    assert "nm_pct =" not in log


def test_margin_bench_fails_without_the_xor(tmp_path):
    print("margin bench with the pfscl_xor2_1 schematic left out")
    with pytest.raises(spice.SpiceError, match="unknown subckt: xxora"):
        run_bench(kit.TYPICAL, tmp_path, cells=(BIAS, SCHEMATIC))


def test_levels_bench_sets_up_the_margin_circuit(tmp_path):
    print("levels bench against the margin bench's operating points at slow_1p08V_m40C")
    corner = kit.corner("slow_1p08V_m40C")
    levels = kit.Levels(corner.vdd)

    # Stop the margin bench after its operating points, which are all that this test compares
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
        run_bench(kit.TYPICAL, tmp_path, bench="levels", cells=(BIAS, XOR))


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
