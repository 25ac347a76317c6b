# Loop gain readers and the bias loop against a hand calculation

import dataclasses
import math
import re

import numpy
import pytest

from rst_tables import sections, tables
from sumvane import bias, cells, kit, loop, spice
from sumvane.cells.bias import BiasSizes
from sumvane.cells.topology import NMOS

SIZES = cells.StageSizes(w_n=1.045, l_n=0.13, w_centre=1.2, l_centre=0.13, w_p=0.6, l_p=0.78,
                         w_tail=4.615, l_tail=2.0)
GRID = numpy.logspace(0, 10, 401)


def two_poles(frequency, gain, first, second):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def exact(gain, first, second):
    """Unity gain, phase margin, -3 dB point and -135 degree point of two_poles, solved in closed form."""
    def where(magnitude):
        # solve (1 + u/a)(1 + u/b) = (gain/magnitude)^2 for u = f^2
        a, b = first ** 2, second ** 2
        k = (gain / magnitude) ** 2
        qa, qb, qc = 1 / (a * b), 1 / a + 1 / b, 1 - k
        return math.sqrt((-qb + math.sqrt(qb * qb - 4 * qa * qc)) / (2 * qa))

    unity = where(1.0)
    margin = 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))
    start = abs(two_poles(GRID[0], gain, first, second))
    dominant = where(start / 10 ** (3 / 20))
    total = first + second
    second_point = (total + math.sqrt(total ** 2 + 4 * first * second)) / 2
    return unity, margin, dominant, second_point


def written(folder, frequency, transfer, name="loop.txt"):
    path = folder / name
    numpy.savetxt(path, numpy.column_stack([frequency, transfer.real, transfer.imag]))
    return path


def read(folder, frequency, transfer):
    return loop.loop_figures(*loop.read_transfer(written(folder, frequency, transfer)))


def test_two_poles_in_either_order(tmp_path):
    gain, low, high = 2000.0, 1.8e3, 25e6
    unity, margin, dominant, second = exact(gain, low, high)
    print(f"two poles, {low:g} Hz and {high:g} Hz: unity gain {unity / 1e6:.3f} MHz, margin {margin:.2f} deg")
    for first, second_pole in ((low, high), (high, low)):
        figures = read(tmp_path, GRID, two_poles(GRID, gain, first, second_pole))
        print(f"  poles given as {first:g} Hz, {second_pole:g} Hz: unity gain {figures.unity_gain_mhz:.3f} MHz, "
              f"margin {figures.phase_margin:.2f} deg, poles {figures.dominant_pole_khz:.3f} kHz and "
              f"{figures.second_pole_mhz:.2f} MHz")
        assert figures.dc_gain_db == pytest.approx(20 * math.log10(gain), abs=0.01)
        assert figures.unity_gain_mhz * 1e6 == pytest.approx(unity, rel=0.005)
        assert figures.phase_margin == pytest.approx(margin, abs=0.2)
        assert figures.dominant_pole_khz * 1e3 == pytest.approx(dominant, rel=0.005)
        assert figures.dominant_pole_khz * 1e3 == pytest.approx(low, rel=0.01)
        assert figures.second_pole_mhz * 1e6 == pytest.approx(second, rel=0.005)
        assert figures.second_pole_mhz * 1e6 == pytest.approx(high, rel=0.01)


def test_close_poles_give_the_low_margin(tmp_path):
    gain, low, high = 1e4, 1e3, 1e6
    unity, margin, _, _ = exact(gain, low, high)
    print(f"poles a decade under unity gain: margin {margin:.2f} deg")
    figures = read(tmp_path, GRID, two_poles(GRID, gain, low, high))
    assert figures.phase_margin == pytest.approx(margin, abs=0.2)
    assert figures.unity_gain_mhz * 1e6 == pytest.approx(unity, rel=0.005)


def test_no_unity_gain_crossing_raises(tmp_path):
    print("loop gain under 1 from the start, and still over 1 at the last point")
    for gain, second in ((0.5, 1e8), (1e9, 1e11)):
        with pytest.raises(loop.LoopError, match="unity gain"):
            read(tmp_path, GRID, two_poles(GRID, gain, 1e3, second))


@pytest.mark.parametrize("high, index, figure, what", [
    (1e6, 0, "unity_gain_mhz", "unity gain"),
    (1e8, 3, "second_pole_mhz", "second pole"),
])
def test_crossing_at_the_end_of_the_sweep(tmp_path, high, index, figure, what):
    gain, low = 1e4, 1e3
    crossing = exact(gain, low, high)[index]
    print(f"sweep ending 3% either side of the {what} ({crossing / 1e6:.3f} MHz)")
    for factor, passes in ((0.97, False), (1.03, True)):
        grid = numpy.logspace(0, math.log10(crossing * factor), 300)
        transfer = two_poles(grid, gain, low, high)
        if passes:
            assert getattr(read(tmp_path, grid, transfer), figure) * 1e6 == pytest.approx(crossing, rel=0.005)
        else:
            with pytest.raises(loop.LoopError, match=what):
                read(tmp_path, grid, transfer)


def test_dominant_pole_near_the_first_point(tmp_path):
    print(f"dominant pole just either side of {loop.FLAT_DECADES:g} decade above the first point")
    for decades, passes in ((loop.FLAT_DECADES - 0.05, False), (loop.FLAT_DECADES + 0.05, True)):
        transfer = two_poles(GRID, 1e4, GRID[0] * 10 ** decades, 1e9)
        if passes:
            read(tmp_path, GRID, transfer)
        else:
            with pytest.raises(loop.LoopError, match="dominant pole"):
                read(tmp_path, GRID, transfer)


def test_phase_at_the_first_point(tmp_path):
    print(f"loop gain turned just either side of {loop.DC_PHASE_LIMIT:g} degrees, and of the wrong sign")
    transfer = two_poles(GRID, 2000.0, 1.8e3, 25e6)
    for turn, passes in ((loop.DC_PHASE_LIMIT - 1, True), (loop.DC_PHASE_LIMIT + 1, False), (180, False)):
        turned = transfer * numpy.exp(1j * math.radians(turn))
        if passes:
            read(tmp_path, GRID, turned)
        else:
            with pytest.raises(loop.LoopError, match="negative-feedback"):
                read(tmp_path, GRID, turned)


def test_garbled_or_missing_data_raises(tmp_path):
    print("missing, empty, garbled, short, two-column, falling and non-finite data files")
    transfer = two_poles(GRID, 2000.0, 1.8e3, 25e6)
    table = numpy.column_stack([GRID, transfer.real, transfer.imag])
    (tmp_path / "empty.txt").write_text("")
    (tmp_path / "garbled.txt").write_text("1.0 2.0 3.0\n1.1 two 3.0\n")
    numpy.savetxt(tmp_path / "short.txt", table[:loop.LEAST_POINTS - 1])
    numpy.savetxt(tmp_path / "enough.txt", table[:loop.LEAST_POINTS])
    assert loop.read_transfer(tmp_path / "enough.txt")[0].size == loop.LEAST_POINTS
    numpy.savetxt(tmp_path / "columns.txt", table[:, :2])
    numpy.savetxt(tmp_path / "falling.txt", table[::-1])
    broken = table.copy()
    broken[100, 1] = numpy.nan
    numpy.savetxt(tmp_path / "nan.txt", broken)
    for name in ("missing", "empty", "garbled", "short", "columns", "falling", "nan"):
        with pytest.raises(loop.LoopError):
            loop.read_transfer(tmp_path / f"{name}.txt")


def made_up_figures(tails, number):
    """Loop figures of fan-out tails at the corner of that number, each column in a range of its own."""
    return loop.LoopFigures(dc_gain_db=40.0 + tails + number, unity_gain_mhz=tails / 10 + number / 100,
                            phase_margin=80.0 - tails / 4 - number, dominant_pole_khz=10.0 * tails + number,
                            second_pole_mhz=100.0 + tails + number)


def test_report_has_one_table_per_fanout():
    print("report of made-up figures, every fan-out, corner and column different")
    results = {(tails, corner.name): made_up_figures(tails, number)
               for tails in loop.FANOUTS for number, corner in enumerate(kit.CORNERS)}
    text = loop.report(results, SIZES)
    lines = text.splitlines()
    assert lines[0] == "Bias loop gain"
    assert "generated by ``python -m sumvane loop`` from the drawn pfscl_bias" in lines[3]

    # whole rows of each table, in the order of the header's columns
    found = sections(text)
    assert [title for title in found if title.endswith(" tails")] == [f"{tails} tails" for tails in loop.FANOUTS]
    header = ["Corner", "DC gain (dB)", "Unity-gain frequency (MHz)", "Phase margin (deg)", "Dominant pole (kHz)",
              "Second pole (MHz)"]
    for tails in loop.FANOUTS:
        rows = tables(found[f"{tails} tails"])[0]
        expected = []
        for number, corner in enumerate(kit.CORNERS):
            figures = made_up_figures(tails, number)
            expected.append([corner.name, f"{figures.dc_gain_db:.1f}", f"{figures.unity_gain_mhz:.2f}",
                             f"{figures.phase_margin:.1f}", f"{figures.dominant_pole_khz:.2f}",
                             f"{figures.second_pole_mhz:.1f}"])
        print(f"{tails} tails: {rows}")
        assert rows == [header] + expected

    # the least margin is at the greatest fan-out and the last corner
    least = made_up_figures(loop.FANOUT_TAILS, len(kit.CORNERS) - 1).phase_margin
    assert f"{least:.1f} degrees, at {kit.CORNERS[-1].name} with {loop.FANOUT_TAILS} tails" in text
    assert f"One bias cell serves {loop.FANOUT_TAILS} drive-1 tails" in text.replace("\n", " ")
    assert not re.search(r"[{}]", text)


def test_report_names_the_least_margin_in_either_order():
    print("the least phase margin at the least fan-out and the first corner")
    results = {(tails, corner.name): made_up_figures(tails, number)
               for tails in loop.FANOUTS for number, corner in enumerate(kit.CORNERS)}
    first = (loop.FANOUT_LEAST, kit.CORNERS[0].name)
    results[first] = dataclasses.replace(results[first], phase_margin=61.0)
    text = loop.report(results, SIZES)
    assert f"61.0 degrees, at {kit.CORNERS[0].name} with {loop.FANOUT_LEAST} tails" in text


def test_replica_tails_load_vbn_in_the_deck(tmp_path):
    print("12 tails of fan-out with one and with four replica stacks: a stack on VBN for each")
    corner = kit.corner("slow_1p08V_m40C")
    for replicas in (1, 4):
        deck = loop.deck(corner, SIZES, 12, BiasSizes(replicas=replicas))
        stacks = [line for line in deck.splitlines() if line.startswith("XFAN")]
        assert len(stacks) == 12 + replicas and all(line.split()[2] == "VBN" for line in stacks)
        opened = [line for line in deck.splitlines() if line.startswith("XMRT")]
        assert len(opened) == replicas
        assert all(line.split()[2] == loop.BREAK for line in opened)

    # each stack's tail has the gate capacitance of a replica tail, well under that of a tail on VSS
    lines = loop.circuit_lines(corner, SIZES, 12, BiasSizes(replicas=4))
    terms = ["@n.xb.xmrt1.nsg13_lv_nmos[cgg]", "@n.xfan16.xtail.nsg13_lv_nmos[cgg]"]
    run = "\n".join(["replica and fan-out gate capacitance", *lines, bias.tails(SIZES),
                     "XONVSS VBN VSS sumvane_tails count=1", ".control", "op",
                     *[f"let c{index} = {term}" for index, term in enumerate(terms)],
                     "let c2 = @n.xonvss.xtail.nsg13_lv_nmos[cgg]", "print c0 c1 c2", ".endc", ".end", ""])
    values = spice.figures(spice.run(run, tmp_path, name="cgg"), ["c0", "c1", "c2"])
    print(f"replica tail {values['c0'] * 1e15:.1f} fF, fan-out stack's tail {values['c1'] * 1e15:.1f} fF, "
          f"tail with its drain on VSS {values['c2'] * 1e15:.1f} fF")
    assert values["c1"] == pytest.approx(values["c0"], rel=0.01)
    assert values["c2"] > 1.2 * values["c0"]


def test_bias_without_a_replica_stack_is_refused():
    with pytest.raises(ValueError, match="one or more replica stacks, not 0"):
        BiasSizes(replicas=0)
    with pytest.raises(ValueError, match="one or more replica stacks"):
        cells.build(loop.CELL, SIZES, BiasSizes(replicas=-1))


@pytest.mark.parametrize("low", [0, 1])
def test_margin_check_takes_the_least_in_either_order(low):
    print("phase margins of 59.9 and 64 degrees, the low one first and last")
    names = [corner.name for corner in kit.CORNERS[:2]]
    margins = [64.0, 64.0]
    margins[low] = 59.9
    results = {(12, name): loop.LoopFigures(65.0, 3.0, margin, 1.8, 25.0) for name, margin in zip(names, margins)}
    with pytest.raises(loop.LoopError, match=f"59.9 degrees at {names[low]} with 12 tails"):
        loop.check_margin(results)
    margins[low] = 60.1
    results = {(12, name): loop.LoopFigures(65.0, 3.0, margin, 1.8, 25.0) for name, margin in zip(names, margins)}
    assert loop.check_margin(results) == (12, names[low])


def operating_point(corner, tails, folder):
    """VBN, the pair's gm and the summed capacitance on VBN at the closed loop's operating point."""
    cell = cells.build(loop.CELL, SIZES)
    replica_tails = loop.replica_tails(cell)
    terms = [f"@n.xfan{index}.xtail.n{NMOS}[cgg]" for index in range(1, tails + len(replica_tails) + 1)]
    for device in cell.devices:
        if not isinstance(device, cells.Device):
            continue
        prefix = f"@n.xb.x{device.name.lower()}.n{device.model}"
        if device.gate == "VBN" and device not in replica_tails:
            terms.append(f"{prefix}[cgg]")
        if device.drain == "VBN":
            terms.append(f"{prefix}[cdd]")
        if device.source == "VBN":
            terms.append(f"{prefix}[css]")
    deck = "\n".join([
        "operating point of the open bias loop", *loop.circuit_lines(corner, SIZES, tails),
        ".control", "op",
        "let vbn = v(vbn)",
        "let pair_gm = @n.xb.xmib.nsg13_lv_nmos[gm]",
        f"let capacitance = {' + '.join(terms)}",
        "print vbn pair_gm capacitance",
        ".endc", ".end", ""])
    return spice.figures(spice.run(deck, folder, name="op"), ["vbn", "pair_gm", "capacitance"])


def replica_gain(corner, tails, vbn, folder, step=1e-3):
    """dV(R)/dVBN with VBN forced, so the amplifier's output is overridden and the loop open."""
    deck = "\n".join([
        "replica gain with VBN forced", *loop.circuit_lines(corner, SIZES, tails),
        f"VFORCE VBN 0 DC {vbn:.6f}",
        ".control",
        f"alter VFORCE dc = {vbn - step / 2:.6f}", "op", "let r_low = v(xb.r)", "print r_low",
        f"alter VFORCE dc = {vbn + step / 2:.6f}", "op", "let r_high = v(xb.r)", "print r_high",
        ".endc", ".end", ""])
    values = spice.figures(spice.run(deck, folder, name="replica"), ["r_low", "r_high"])
    return (values["r_high"] - values["r_low"]) / step


def test_unity_gain_against_hand_calculation(tmp_path):
    """UGF = Gm x A_R / (2 pi C_VBN).

    The hand calculation takes the unity-gain frequency to lie far above the
    dominant pole and far below every other pole. The amplifier's mirrors are
    1:1, so its transconductance is the gm of one pair device (MIB), and the
    amplifier's tail on VBN moves both halves alike and adds nothing at the
    output. The replica's gain is its DC gain. C_VBN is the sum of the
    operating point's terminal capacitances on VBN, without the Miller effect
    of the amplifier's output devices.
    """
    corner, tails = kit.TYPICAL, loop.FANOUT_TAILS
    print(f"unity gain at {corner.name} with {tails} tails, simulated and by hand")
    simulated = loop.measure(corner, SIZES, tails, tmp_path / "ac").unity_gain_mhz * 1e6

    # read the operating point and the replica's gain
    point = operating_point(corner, tails, tmp_path / "op")
    gain = replica_gain(corner, tails, point["vbn"], tmp_path / "replica")
    assert gain < 0, "the replica's output must fall as VBN rises"
    estimate = point["pair_gm"] * abs(gain) / (2 * math.pi * point["capacitance"])
    print(f"  Gm {point['pair_gm'] * 1e6:.2f} uS, A_R {gain:.2f}, C_VBN {point['capacitance'] * 1e12:.3f} pF")
    print(f"  by hand {estimate / 1e6:.3f} MHz, simulated {simulated / 1e6:.3f} MHz")
    assert estimate == pytest.approx(simulated, rel=0.30)
