# Loop of the drawn bias cell: the extracted netlist, its break and a second method

import dataclasses
import json
import math
import re
from pathlib import Path

import numpy
import pytest

from rst_tables import sections, tables
from sumvane import cells, cli, extract, kit, loop, spice
from sumvane.cells.bias import BiasSizes
from sumvane.cells.topology import NMOS, PMOS
from sumvane.design import sizes as committed_sizes

SIZES = cells.StageSizes(w_n=1.045, l_n=0.13, w_centre=1.2, l_centre=0.13, w_p=0.6, l_p=0.78,
                         w_tail=4.615, l_tail=2.0)
COLD_SLOW = kit.corner("slow_1p08V_m40C")
REPORT = Path(__file__).resolve().parents[1] / "doc" / "bias_loop.rst"

# Agreement of the loop broken in the extracted netlist with the schematic carrying each
# net's extracted capacitance to ground
METHODS_DEGREES = 2.0


def made_up_extraction(tails=((4.615, 6), (4.615, 6)), ports="VBN VDD VSS", capacitors=None):
    """A netlist in the form that signoff extract writes: no device names, tails split into fingers."""
    lines = [f".subckt pfscl_bias {ports}"]

    def add(drain, gate, source, bulk, model, width, length):
        lines.append(f"X{len(lines) - 1} {drain} {gate} {source} {bulk} {model} w={width:.4f}u l={length}u "
                     "pre_layout=0")

    for index, (width, fingers) in enumerate(tails):
        middle, tail = f"net_{index}_m", f"net_{index}_t"
        add("r", "VSS", "VDD", "VDD", PMOS, 0.3, 0.78)
        add("r", "VDD", middle, "VSS", NMOS, 1.045, 0.13)
        add(middle, "VDD", tail, "VSS", NMOS, 1.045, 0.13)
        for finger in range(fingers):
            ends = (tail, "VSS") if finger % 2 else ("VSS", tail)
            add(ends[0], "VBN", ends[1], "VSS", NMOS, width / fingers, 2)

    # gates on VBN that the break must leave: amplifier tail, capacitor, start-up sense
    add("to", "VBN", "VSS", "VSS", NMOS, 0.765, 2)
    add("VSS", "VBN", "VSS", "VSS", NMOS, 1.6, 5)
    add("su", "VBN", "VSS", "VSS", NMOS, 0.5, 0.5)
    add("VBN", "db", "VDD", "VDD", PMOS, 1.0, 2)
    lines += capacitors or ["Cw0 VBN VSS 4.17e-14", "Cw1 r su 9.1f", "Cw2 r VSS 2.83647e-15"]
    lines += ["Rfloat0 net_1_43_0_9 0 1e15", ".ends pfscl_bias", ""]
    return "\n".join(lines)


def bias_at(replicas=2):
    return cells.build(loop.CELL, SIZES, BiasSizes(replicas=replicas))


def gates(subckt):
    """Gate net of every MOS line of a subcircuit's text."""
    return [line.split()[2] for line in subckt.splitlines() if line.startswith("X")]


# Break of the extracted netlist

def test_extracted_tails_are_broken_at_their_gates():
    print("two replica tails of six fingers each, and three other gates on VBN")
    opened = loop.extracted_subckt(made_up_extraction(), bias_at())
    print(opened)
    assert opened.splitlines()[0] == f".subckt {loop.OPEN} VBN VDD VSS {loop.BREAK}"
    assert gates(opened).count(loop.BREAK) == 12
    assert gates(opened).count("VBN") == 3
    assert "Cw1 r su 9.1f" in opened and opened.rstrip().endswith(f".ends {loop.OPEN}")


@pytest.mark.parametrize("share, passes", [(0.991, True), (1.009, True), (0.989, False), (1.011, False)])
def test_extracted_tail_width_either_side_of_one_percent(share, passes):
    print(f"second tail at {share:g} of the schematic's width")
    netlist = made_up_extraction(tails=((4.615, 6), (4.615 * share, 6)))
    if passes:
        assert gates(loop.extracted_subckt(netlist, bias_at())).count(loop.BREAK) == 12
    else:
        with pytest.raises(loop.LoopError, match="not 4.615 um in 6"):
            loop.extracted_subckt(netlist, bias_at())


def test_extracted_tail_of_other_fingers_is_refused():
    with pytest.raises(loop.LoopError, match="in 5 fingers"):
        loop.extracted_subckt(made_up_extraction(tails=((4.615, 6), (4.615, 5))), bias_at())


@pytest.mark.parametrize("found, drawn", [(3, 2), (1, 2), (2, 4)])
def test_extracted_tail_count_must_match_the_schematic(found, drawn):
    print(f"{found} replica tails extracted, {drawn} in the schematic")
    with pytest.raises(loop.LoopError, match=f"holds {found} replica tails.* the schematic has {drawn}"):
        loop.extracted_subckt(made_up_extraction(tails=((4.615, 6),) * found), bias_at(drawn))


def test_extracted_ports_in_another_order_are_refused():
    with pytest.raises(loop.LoopError, match="ports VDD VBN VSS"):
        loop.extracted_subckt(made_up_extraction(ports="VDD VBN VSS"), bias_at())


def test_missing_or_garbled_netlist_is_refused(tmp_path):
    print("missing, empty, other subcircuit, no .ends, a control line inside, bytes")
    cases = {
        "empty": "",
        "other": made_up_extraction().replace("pfscl_bias", "pfscl_buf_1"),
        "unended": made_up_extraction().replace(".ends pfscl_bias", ""),
        "control": made_up_extraction().replace("Rfloat0", ".include x\nRfloat0"),
    }
    for name, text in cases.items():
        (tmp_path / f"{name}.spice").write_text(text)
    (tmp_path / "bytes.spice").write_bytes(b"\xff\xfe\x00\x81")
    with pytest.raises(loop.LoopError, match="cannot read the extracted netlist"):
        loop.read_extracted(tmp_path / "missing.spice")
    for name in (*cases, "bytes"):
        with pytest.raises(loop.LoopError):
            loop.read_extracted(tmp_path / f"{name}.spice")
    (tmp_path / "good.spice").write_text(made_up_extraction())
    assert loop.read_extracted(tmp_path / "good.spice").startswith(".subckt pfscl_bias")


def test_continued_lines_are_joined():
    text = made_up_extraction().replace(" l=2u pre_layout=0", "\n+ l=2u pre_layout=0")
    assert gates(loop.extracted_subckt(text, bias_at())).count(loop.BREAK) == 12


# Wiring capacitance for the second method

def test_wiring_capacitance_counts_each_capacitor_on_both_nets():
    totals = loop.wiring_capacitance(made_up_extraction())
    print({net: f"{farad * 1e15:.3f} fF" for net, farad in totals.items()})
    assert totals["r"] == pytest.approx(9.1e-15 + 2.83647e-15)
    assert totals["su"] == pytest.approx(9.1e-15)
    assert totals["vss"] == pytest.approx(4.17e-14 + 2.83647e-15)
    assert totals["vbn"] == pytest.approx(4.17e-14)


def test_garbled_capacitor_is_refused():
    for line in ("Cw1 r su nine", "Cw1 r su"):
        with pytest.raises(loop.LoopError, match="capacitor line"):
            loop.wiring_capacitance(made_up_extraction(capacitors=[line]))


def test_schematic_deck_carries_each_named_net():
    text = loop.open_subckt(bias_at(), {"r": 18.1e-15, "VBN": 41.7e-15, "vdd": 1e-15, "net_105_96_1_1": 3e-15})
    print(text)
    assert "CWR R VSS 1.81e-14" in text and "CWVBN VBN VSS 4.17e-14" in text
    assert not re.search(r"^CW(VDD|VSS|net)", text, re.M)


@pytest.mark.parametrize("text, value", [("0.765u", 0.765e-6), ("57f", 57e-15), ("1e15", 1e15),
                                         ("2.3e-15", 2.3e-15), ("1meg", 1e6), ("17.86012p", 17.86012e-12)])
def test_spice_numbers(text, value):
    assert spice.number(text) == pytest.approx(value)


def test_spice_number_refuses_words():
    for text in ("nine", "", "u1"):
        with pytest.raises(spice.SpiceError):
            spice.number(text)


# Reader limits for garbled AC data

GRID = numpy.logspace(0, 10, 401)


def two_poles(frequency, gain=2000.0, first=1.8e3, second=1e6):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def figures_of(folder, transfer):
    path = folder / "loop.txt"
    numpy.savetxt(path, numpy.column_stack([GRID, transfer.real, transfer.imag]))
    return loop.loop_figures(*loop.read_transfer(path))


@pytest.mark.parametrize("rise_db, passes", [(loop.GAIN_RISE_DB - 0.05, True), (loop.GAIN_RISE_DB + 0.05, False)])
def test_gain_rising_above_its_first_point(tmp_path, rise_db, passes):
    print(f"|T| lifted to {rise_db:.2f} dB over its DC gain between 15 and 25 kHz, its phase kept")
    transfer = two_poles(GRID)
    band = (GRID > 1.5e4) & (GRID < 2.5e4)
    transfer[band] *= abs(transfer[0]) * 10 ** (rise_db / 20) / abs(transfer[band])
    if passes:
        assert figures_of(tmp_path, transfer).dc_gain_db == pytest.approx(20 * math.log10(2000), abs=0.01)
    else:
        with pytest.raises(loop.LoopError, match="rises to .* so the AC data is garbled"):
            figures_of(tmp_path, transfer)


@pytest.mark.parametrize("target, passes", [(179.5, True), (180.5, False)])
def test_phase_margin_out_of_range(tmp_path, target, passes):
    print(f"phase of T turned up between 1.12 and 1.5 MHz, past the -135 degree point, to a margin of {target}")
    plain = figures_of(tmp_path, two_poles(GRID))
    ramp = numpy.clip((numpy.log10(GRID) - 6.05) / 0.126, 0.0, 1.0)
    turn = numpy.radians(target - plain.phase_margin) * ramp
    if passes:
        assert figures_of(tmp_path, two_poles(GRID) * numpy.exp(1j * turn)).phase_margin == pytest.approx(target, abs=0.01)
    else:
        with pytest.raises(loop.LoopError, match="outside -180 to 180"):
            figures_of(tmp_path, two_poles(GRID) * numpy.exp(1j * turn))


# The drawn cell at the committed sizes

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """The committed sizes, and the netlist of pfscl_bias drawn by Magic and extracted by signoff."""
    _, _, stage, bias_sizes = committed_sizes.read()
    folder = tmp_path_factory.mktemp("drawn")
    print(f"drawing and extracting {loop.CELL} under {folder}")
    netlist = extract.drawn(cells.build(loop.CELL, stage, bias_sizes), folder)
    return stage, bias_sizes, loop.read_extracted(netlist), folder


def scaled(netlist, net, factor):
    """The netlist with every capacitor on net multiplied by factor."""
    lines = []
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].startswith("C") and net in (words[1].lower(), words[2].lower()):
            words[3] = f"{spice.number(words[3]) * factor:.6g}"
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n"


def test_report_margin_against_the_schematic_with_extracted_capacitance(drawn, tmp_path):
    stage, bias_sizes, netlist, _ = drawn
    tails = loop.FANOUT_LEAST
    print(f"phase margin at {COLD_SLOW.name} with {tails} tails: the report, the extracted loop and the "
          "schematic with each net's extracted capacitance to VSS")
    capacitance = loop.wiring_capacitance(netlist)
    extracted = loop.measure(COLD_SLOW, stage, tails, tmp_path / "extracted", bias_sizes, netlist)
    lumped = loop.measure(COLD_SLOW, stage, tails, tmp_path / "lumped", bias_sizes, capacitance=capacitance)
    schematic = loop.measure(COLD_SLOW, stage, tails, tmp_path / "schematic", bias_sizes)
    rows = tables(sections(REPORT.read_text())[f"{tails} tails"])[0]
    reported = float(next(row for row in rows if row[0] == COLD_SLOW.name)[3])
    print(f"  report {reported:.1f}, extracted {extracted.phase_margin:.2f}, lumped {lumped.phase_margin:.2f}, "
          f"schematic {schematic.phase_margin:.2f} degrees")
    print("  capacitance on the loop's nets: "
          + ", ".join(f"{net} {capacitance[net] * 1e15:.1f} fF" for net in ("r", "db", "nm", "ref", "da", "to", "vbn")))

    # the report is the extracted loop, and the second method agrees with it
    assert reported == pytest.approx(extracted.phase_margin, abs=0.051)
    assert abs(reported - lumped.phase_margin) <= METHODS_DEGREES
    assert extracted.phase_margin < schematic.phase_margin


@pytest.mark.parametrize("method", ["extracted", "lumped"])
def test_tenfold_capacitance_on_the_replica_output_lowers_the_margin(drawn, tmp_path, method):
    stage, bias_sizes, netlist, _ = drawn
    print(f"{method}: the capacitance on R raised tenfold at {COLD_SLOW.name} with {loop.FANOUT_LEAST} tails")
    if method == "extracted":
        decks = {"plain": {"netlist": netlist}, "tenfold": {"netlist": scaled(netlist, "r", 10)}}
    else:
        capacitance = loop.wiring_capacitance(netlist)
        raised = dict(capacitance, r=10 * capacitance["r"])
        decks = {"plain": {"capacitance": capacitance}, "tenfold": {"capacitance": raised}}
    margins = {name: loop.measure(COLD_SLOW, stage, loop.FANOUT_LEAST, tmp_path / name, bias_sizes,
                                  **options).phase_margin for name, options in decks.items()}
    print(f"  {margins['plain']:.2f} degrees, and {margins['tenfold']:.2f} with R tenfold")
    assert margins["tenfold"] < margins["plain"] - 2.0


def test_stale_schematic_stops_the_extraction(drawn, tmp_path):
    stage, bias_sizes, _, folder = drawn
    print("the drawn cell matched against a schematic whose input pair is wider")
    schematic = (folder / "cells" / f"{loop.CELL}.spice").read_text()
    wider = schematic.replace(f"XMIA DA REF TO VSS {NMOS} w={bias_sizes.w_pair:.3f}u",
                              f"XMIA DA REF TO VSS {NMOS} w={bias_sizes.w_pair + 0.5:.3f}u")
    assert wider != schematic
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / f"{loop.CELL}.spice").write_text(wider)
    with pytest.raises(extract.ExtractError, match="failed"):
        extract.run(loop.CELL, folder / "gds", tmp_path / "cells", tmp_path / "extracted")
    assert not (tmp_path / "extracted" / f"{loop.CELL}.spice").exists()


# The loop step's refusals

def loop_step_in(folder, monkeypatch):
    """The loop step in an empty build folder, with the committed sizes in place."""
    _, _, stage, bias_sizes = committed_sizes.read()
    monkeypatch.chdir(folder)
    cli.SIZES.parent.mkdir(parents=True)
    cli.SIZES.write_text(f'{{"stage": {json.dumps(dataclasses.asdict(stage))}, '
                         f'"bias": {json.dumps(dataclasses.asdict(bias_sizes))}}}\n')


def test_loop_step_without_a_drawn_cell_stops(tmp_path, monkeypatch, capsys):
    print("python -m sumvane loop with no GDS of pfscl_bias")
    loop_step_in(tmp_path, monkeypatch)
    assert cli.main(["loop"]) == 1
    error = capsys.readouterr().err
    print(f"  {error.strip()}")
    assert "build/gds/pfscl_bias.gds is missing; draw pfscl_bias first" in error


def test_loop_step_with_a_garbled_netlist_stops(tmp_path, monkeypatch, capsys):
    print("python -m sumvane loop on an extracted netlist cut off before its .ends")
    loop_step_in(tmp_path, monkeypatch)
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(made_up_extraction().replace(".ends pfscl_bias", ""))
    monkeypatch.setattr(extract, "run", lambda *arguments, **options: garbled)
    monkeypatch.setattr(loop, "sweep", lambda *arguments, **options: pytest.fail("the sweep ran"))
    assert cli.main(["loop"]) == 1
    error = capsys.readouterr().err
    print(f"  {error.strip()}")
    assert f"{garbled}: the extracted netlist is not readable: the subcircuit pfscl_bias has no .ends" in error


def test_extraction_without_signoff_stops(tmp_path, monkeypatch):
    monkeypatch.setattr(extract.shutil, "which", lambda name: None)
    with pytest.raises(extract.ExtractError, match="signoff is not on PATH"):
        extract.run(loop.CELL, tmp_path, tmp_path, tmp_path / "out")
