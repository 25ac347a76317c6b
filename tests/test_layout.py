# Layout generator

import dataclasses
import re
import stat
import tomllib
from pathlib import Path

import pytest

from sumvane import cells, layout
from sumvane.cells.topology import NMOS, Cell, Device
from sumvane.layout.drawing import Box
from sumvane.layout.lef import without_masterslice
from sumvane.layout import neighbours, stage, strip, template
from sumvane.layout.template import LayoutError

SIZES = cells.StageSizes(w_n=0.9, l_n=0.13, w_centre=1.35, l_centre=0.13, w_p=0.15, l_p=0.2,
                         w_tail=2.0, l_tail=1.0)
PAINT = re.compile(r"^box (\S+)um (\S+)um (\S+)um (\S+)um\n(?:paint|label) (\S+)", re.M)
LABEL = re.compile(r"^box (\S+)um (\S+)um (\S+)um (\S+)um\nlabel (\S+) c metal1", re.M)

# Corners of the size range the generator must draw (switch, load, tail)
CORNERS = [
    dict(w_n=0.15, w_centre=0.15, w_p=0.15, l_p=0.13, w_tail=0.3, l_tail=0.13),
    dict(w_n=4.0, w_centre=4.0, w_p=1.0, l_p=1.0, w_tail=4.0, l_tail=2.0),
    dict(w_n=4.0, w_centre=4.0, l_n=1.0, l_centre=1.0, w_p=1.0, l_p=0.13, w_tail=0.3, l_tail=0.13),
    dict(w_n=0.9, w_centre=1.35, w_p=0.15, l_p=1.0, w_tail=4.0, l_tail=0.13),
    dict(w_n=1.045, w_centre=1.13, w_p=0.15, l_p=0.195, w_tail=1.395, l_tail=1.0),
    dict(w_n=1.045, w_centre=1.2, w_p=0.6, l_p=0.78, w_tail=4.615, l_tail=2.0),
    dict(w_n=1.045, w_centre=1.13, w_p=0.5, l_p=0.65, w_tail=2.91, l_tail=2.0),
    dict(w_n=1.045, w_centre=1.13, w_p=0.505, l_p=0.65, w_tail=2.91, l_tail=2.0),
    dict(w_n=1.045, w_centre=1.13, w_p=0.94, l_p=1.22, w_tail=4.44, l_tail=2.5),
]


def buffer(**changes):
    return cells.build("pfscl_buf_1", dataclasses.replace(SIZES, **changes))


def boxes(text, layer):
    return {tuple(float(value) for value in match.groups()[:4])
            for match in PAINT.finditer(text) if match.group(5) == layer}


def nm_boxes(drawing, layer):
    return [box for box in drawing.boxes if box.layer == layer]


def distance(a, b):
    dx = max(a.x0 - b.x1, b.x0 - a.x1, 0)
    dy = max(a.y0 - b.y1, b.y0 - a.y1, 0)
    return (dx * dx + dy * dy) ** 0.5


def fake_magic(folder, body):
    """A stand-in for magic on PATH that runs a shell body in the run folder."""
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "magic"
    program.write_text("#!/bin/sh\n" + body + "\n")
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    return folder


def test_missing_magic_fails_clearly(tmp_path, monkeypatch):
    print("draw with no magic on PATH")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LayoutError, match="magic is not on PATH"):
        layout.draw(buffer(), tmp_path / "build")


def test_rails_at_template_coordinates():
    print("rails, VBN rail and taps in the written Tcl")
    drawing = layout.plan(buffer())
    text = layout.script(drawing)
    width = drawing.width / 1000
    metal = boxes(text, "metal1")
    assert (0, -0.22, width, 0.22) in metal
    assert (0, 3.56, width, 4.0) in metal
    assert (0, 0.69, width, 0.99) in metal
    labels = {match.group(5): tuple(float(v) for v in match.groups()[:4]) for match in LABEL.finditer(text)}
    assert labels["VSS"] == (0, -0.22, width, 0.22)
    assert labels["VDD"] == (0, 3.56, width, 4.0)
    assert labels["VBN"] == (0, 0.69, width, 0.99)
    assert (0.69 + 0.99) / 2 == pytest.approx(template.VBN_CENTRE / 1000)
    assert template.VBN_CENTRE == 2 * template.TRACK_PITCH
    assert (0, -0.15, width, 0.15) in boxes(text, "psd")
    assert (0, 3.63, width, 3.93) in boxes(text, "nsd")
    assert f'property FIXED_BBOX "0 0 {width:.3f} 3.780"' in text
    assert "property LEFsite PfsclSite" in text


def test_ports_labelled_in_schematic_order():
    text = layout.script(layout.plan(buffer()))
    order = re.findall(r"^label (\S+) c metal1\nport make (\d+)", text, re.M)
    assert order == [("A", "1"), ("X", "2"), ("VBN", "3"), ("VDD", "4"), ("VSS", "5")]


def test_width_off_the_site_is_refused():
    print("cell widths against the 0.48 um site")
    assert template.check_width(4800) == 4800
    for width in (4805, 4795, 0, -480):
        with pytest.raises(LayoutError, match="not a positive multiple"):
            template.check_width(width)
    assert template.cell_width(4320) == 4320
    assert template.cell_width(4321) == 4800
    drawing = layout.plan(buffer())
    drawing.width = 4790
    with pytest.raises(LayoutError, match="4.790 um is not a positive multiple"):
        layout.script(drawing)


def test_sizes_off_grid_or_under_the_kit_are_refused():
    with pytest.raises(LayoutError, match="not on the 5 nm grid"):
        layout.plan(buffer(w_n=0.9001))
    with pytest.raises(LayoutError, match="least size"):
        layout.plan(buffer(w_p=0.145))
    with pytest.raises(LayoutError, match="least size"):
        layout.plan(buffer(l_tail=0.125))


def test_other_topology_is_refused():
    print("a device outside the plan, a load on the wrong gate, an NMOS on the wrong bulk, no stages")
    cell = buffer()
    cell.devices.append(Device("M2", NMOS, "YN", "B", "S", "VSS", 0.9, 0.13))
    with pytest.raises(LayoutError, match="no layout plan for M2"):
        layout.plan(cell)
    cell = buffer()
    cell.devices[3] = dataclasses.replace(cell.devices[3], gate="YN")
    with pytest.raises(LayoutError, match="loads must be two PMOS"):
        layout.plan(cell)
    cell = buffer()
    cell.devices[0] = dataclasses.replace(cell.devices[0], bulk="VDD")
    with pytest.raises(LayoutError, match="bulk on VSS"):
        layout.plan(cell)
    cell = Cell("pfscl_odd_1", ("A",), ("X",), [Device("MT", NMOS, "S", "VBN", "VSS", "VSS", 1, 1)])
    with pytest.raises(LayoutError, match="no stages"):
        layout.plan(cell)


def test_plan_names_its_roles():
    print("a stage whose centre switch has lost its role, and one with a device of no planned role")
    cell = buffer()
    cell.devices[2] = dataclasses.replace(cell.devices[2], role="")
    with pytest.raises(LayoutError, match="0 devices of role 'centre'"):
        layout.plan(cell)
    cell = buffer()
    cell.devices.append(Device("M2", NMOS, "YN", "B", "S", "VSS", 0.9, 0.13, stage="stage", role="spare"))
    with pytest.raises(LayoutError, match="no layout plan for M2, whose role 'spare'"):
        layout.plan(cell)


@pytest.mark.parametrize("changes", CORNERS + [dict(w_p=0.5), dict(w_p=0.15, w_centre=1.135)])
def test_drawn_sizes_are_the_topology(changes):
    print(f"fingers for {changes}")
    cell = buffer(**changes)
    drawing = layout.plan(cell)
    drawn = drawing.notes["devices"]
    for device in cell.devices:
        fingers = drawn[device.name]
        assert sum(width for width, _ in fingers) == round(device.w * 1000)
        assert {length for _, length in fingers} == {round(device.l * 1000)}
        # the schematic and the bias replica carry the drawn fingers of the loads and the tail
        if device.name in ("MT", "MR1", "MR2"):
            assert len(fingers) == device.fingers


def test_unequal_loads_in_both_orders():
    for first, second in ((0.15, 0.5), (0.5, 0.15)):
        cell = buffer()
        cell.devices[3] = dataclasses.replace(cell.devices[3], w=first)
        cell.devices[4] = dataclasses.replace(cell.devices[4], w=second)
        drawn = layout.plan(cell).notes["devices"]
        assert sum(width for width, _ in drawn["MR1"]) == round(first * 1000)
        assert sum(width for width, _ in drawn["MR2"]) == round(second * 1000)


def test_plan_takes_the_narrowest_height():
    cell = buffer(w_tail=4.0, w_p=1.0)
    chosen = layout.plan(cell)
    widths = []
    for top in range(stage.TOP_LOW, stage.TOP_HIGH + 1, 40):
        try:
            widths.append(stage.StageLayout(cell, cell.stages[0], top).draw().width)
        except LayoutError:
            pass
    assert widths and chosen.width <= min(widths)


@pytest.mark.parametrize("changes", CORNERS)
def test_hardening_rules_of_the_row(changes):
    print(f"H1, H2, H5 and taps for {changes}")
    drawing = layout.plan(buffer(**changes))
    assert drawing.width % template.SITE_WIDTH == 0
    nmos = nm_boxes(drawing, "ndiff")
    pmos = nm_boxes(drawing, "pdiff")
    wells = nm_boxes(drawing, "nwell")
    assert max(box.y1 for box in nmos) <= template.PTAP[1] + template.TAP_REACH
    assert min(box.y0 for box in pmos) >= template.NTAP[0] - template.TAP_REACH
    assert min(distance(a, b) for a in nmos for b in wells) >= template.NMOS_TO_NWELL
    taps = {box.layer: box for box in drawing.boxes if box.layer in ("psd", "nsd")}
    assert (taps["psd"].x0, taps["psd"].x1) == (0, drawing.width)
    assert (taps["nsd"].x0, taps["nsd"].x1) == (0, drawing.width)


@pytest.mark.parametrize("box, fails", [
    (("ndiff", 840, 1045, 1180, 2090), False),
    (("ndiff", 835, 1045, 1180, 2090), True),
    (("ndiff", 4580, 1045, 4920, 2090), False),
    (("ndiff", 4580, 1045, 4925, 2090), True),
    (("ndiff", 110, 150, 400, 1140), False),
    (("ndiff", 5360, 150, 5650, 1145), True),
    (("ndc", 700, 1600, 860, 1760), True),
    (("pdiff", 110, 3000, 400, 3300), False),
])
def test_edge_zones(box, fails):
    print(f"edge zones of a 5.76 um cell against {box}")
    boxes = [Box(*box)]
    if fails:
        with pytest.raises(LayoutError, match="within 0.840 um of a side edge"):
            template.check_edge_zones(boxes, 5760)
    else:
        template.check_edge_zones(boxes, 5760)


@pytest.mark.parametrize("changes", CORNERS)
def test_nmos_clear_of_a_neighbour_well(changes):
    print(f"H5 against wells overhanging both edges, in both flips, for {changes}")
    drawing = layout.plan(buffer(**changes))
    width = drawing.width
    nmos = [box for box in drawing.boxes if box.layer in ("ndiff", "ndc")]
    mirrored = [Box(box.layer, width - box.x1, box.y0, width - box.x0, box.y1) for box in nmos]
    far = 100000
    wells = [Box("nwell", -far, template.NEIGHBOUR_NWELL_BOTTOM, template.NEIGHBOUR_NWELL_OVERHANG, far),
             Box("nwell", width - template.NEIGHBOUR_NWELL_OVERHANG, template.NEIGHBOUR_NWELL_BOTTOM,
                 width + far, far)]
    for boxes in (nmos, mirrored):
        assert min(distance(a, b) for a in boxes for b in wells) >= template.NMOS_TO_NWELL
        template.check_edge_zones(boxes, width)

    # the cell's own wells must fit what its neighbours allow for, and either
    # merge with a neighbour's overhang or keep NW.b from it
    for well in nm_boxes(drawing, "nwell"):
        assert well.y0 >= template.NEIGHBOUR_NWELL_BOTTOM
        assert max(-well.x0, well.x1 - width) <= template.NEIGHBOUR_NWELL_OVERHANG
        for gap in (well.x0, width - well.x1):
            assert gap <= -template.NEIGHBOUR_NWELL_OVERHANG or \
                gap >= template.NEIGHBOUR_NWELL_OVERHANG + template.NWELL_SPACE


def test_edge_zone_covers_the_kit_cells():
    config = Path(__file__).resolve().parents[1] / "signoff" / "core.toml"
    abuts = tomllib.loads(config.read_text()).get("library", {}).get("abuts")
    assert abuts, f"{config} names no kit cells in library.abuts"
    print(f"NWell at the edges of {', '.join(abuts)}")
    wells = neighbours.edge_wells(abuts)
    for name in abuts:
        for side in ("left", "right"):
            print(f"  {name} {side}: (overhang, bottom) {wells[name][side]} nm")
            if wells[name][side] is not None:
                overhang, bottom = wells[name][side]
                assert overhang <= template.NEIGHBOUR_NWELL_OVERHANG
                assert bottom >= template.NEIGHBOUR_NWELL_BOTTOM
    assert template.EDGE_ZONE == 840 and template.EDGE_ZONE_CEILING == 1140


def gds_real(value):
    exponent = 64
    while value >= 1:
        value, exponent = value / 16, exponent + 1
    while value < 1 / 16:
        value, exponent = value * 16, exponent - 1
    return bytes([exponent]) + round(value * 2 ** 56).to_bytes(7, "big")


def write_gds(path, name, boxes):
    """A one-cell GDS of (layer, datatype, x0, y0, x1, y1) boxes in nm."""
    def record(kind, data=b""):
        return (len(data) + 4).to_bytes(2, "big") + kind.to_bytes(2, "big") + data

    def text(value):
        data = value.encode()
        return data + b"\0" * (len(data) % 2)

    def shorts(*values):
        return b"".join(value.to_bytes(2, "big", signed=True) for value in values)

    stream = record(0x0002, shorts(600)) + record(0x0102, shorts(*[1] * 12)) + record(0x0206, text("test"))
    stream += record(0x0305, gds_real(0.001) + gds_real(1e-9))
    stream += record(0x0502, shorts(*[1] * 12)) + record(0x0606, text(name))
    for layer, datatype, x0, y0, x1, y1 in boxes:
        points = (x0, y0, x1, y0, x1, y1, x0, y1, x0, y0)
        stream += record(0x0800) + record(0x0D02, shorts(layer)) + record(0x0E02, shorts(datatype))
        stream += record(0x1003, b"".join(value.to_bytes(4, "big", signed=True) for value in points))
        stream += record(0x1100)
    path.write_bytes(stream + record(0x0700) + record(0x0400))
    return path


@pytest.mark.parametrize("inner, bottom", [
    ((595, 1000, 700, 1200), 1000),
    ((600, 1000, 700, 1200), 1750),
    ((1300, 1000, 1405, 1200), 1000),
    ((1200, 1000, 1400, 1200), 1750),
])
def test_edge_wells_take_the_lowest_near_an_edge(tmp_path, inner, bottom):
    print(f"a second well at {inner} beside the 2 um cell's band")
    outline = (189, 4, 0, 0, 2000, 3780)
    band = (31, 0, -240, 1750, 2240, 4170)
    for order in ((outline, band, (31, 0, *inner)), ((31, 0, *inner), band, outline)):
        gds = write_gds(tmp_path / "edge.gds", "edge_cell", order)
        wells = neighbours.edge_wells(["edge_cell"], gds)["edge_cell"]
        side = "left" if inner[0] < 1000 else "right"
        assert wells[side] == (240, bottom)


def test_edge_wells_fail_clearly(tmp_path, monkeypatch):
    print("edge wells of a missing cell, of no cells, from a missing GDS, without klayout, garbled")
    with pytest.raises(LayoutError, match="no cell sg13g2_nocell"):
        neighbours.edge_wells(["sg13g2_nocell"])
    with pytest.raises(LayoutError, match="no kit cells"):
        neighbours.edge_wells([])
    with pytest.raises(LayoutError, match="cell GDS is missing"):
        neighbours.edge_wells(["sg13g2_fill_1"], tmp_path / "none.gds")
    gds = tmp_path / "cells.gds"
    gds.write_bytes(b"")
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(LayoutError, match="klayout is not on PATH"):
        neighbours.edge_wells(["sg13g2_fill_1"], gds)
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    program = bin_dir / "klayout"
    program.write_text("#!/bin/sh\necho 'EDGE {\"cell\": \"sg13g2_fill_1\", \"left\": [240'\n")
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{bin_dir}:/usr/bin:/bin")
    with pytest.raises(LayoutError, match="garbled edge line"):
        neighbours.edge_wells(["sg13g2_fill_1"], gds)


def test_contact_clear_of_a_poly_end():
    print("butted contact below the tail poly, just clear of it and just too close")
    clear = stage.BUTT_ROW + template.CONTACT + template.CONTACT_IN_ACTIVE + template.POLY_TO_ACTIVE
    for length, gap, margin in ((1000, 0, template.CONTACT_IN_ACTIVE),
                                (1000, -template.GRID, template.CONTACT_IN_ACTIVE + template.POLY_TO_ACTIVE),
                                (130, 0, template.CONTACT_IN_ACTIVE + 40)):
        gate = strip.Gate("VBN", "MT", length, 1500, 2090, clear + gap, 2270)
        assert gate.contact_clearance("left", stage.BUTT_ROW) == margin
        assert gate.contact_clearance("right", stage.BUTT_ROW) == margin


@pytest.mark.parametrize("code, output, message", [
    ("exit 3", "", "exited with 3"),
    ("exit 0", "Error: no such layer", "reported: Error: no such layer"),
    ("exit 0", "SUMVANE-DRC-COUNT: 2\nSUMVANE-DRC: Metal1 width < 0.16 (M1.a) (2 places)\nSUMVANE-DONE",
     "found 2 errors: Metal1 width"),
    ("exit 0", "SUMVANE-DONE", "rule check on pfscl_buf_1 did not run"),
    ("exit 0", "SUMVANE-DRC-COUNT: 0", "stopped before writing"),
    ("exit 0", "SUMVANE-DRC-COUNT: 0\nSUMVANE-DONE", "did not write its mag view"),
])
def test_magic_failures_are_reported(tmp_path, monkeypatch, code, output, message):
    print(f"fake magic: {message}")
    echo = "\n".join(f"echo '{line}'" for line in output.splitlines())
    bin_dir = fake_magic(tmp_path / "bin", f"{echo}\n{code}")
    monkeypatch.setenv("PATH", f"{bin_dir}:/usr/bin:/bin")
    with pytest.raises(LayoutError, match=re.escape(message)):
        layout.draw(buffer(), tmp_path / "build")


def test_views_are_collected(tmp_path, monkeypatch):
    body = ("for view in mag gds lef; do echo x > pfscl_buf_1.$view; done\n"
            "echo 'SUMVANE-DRC-COUNT: 0'\necho SUMVANE-DONE")
    monkeypatch.setenv("PATH", f"{fake_magic(tmp_path / 'bin', body)}:/usr/bin:/bin")
    result = layout.draw(buffer(), tmp_path / "build")
    for view in ("mag", "gds", "lef"):
        assert result[view].endswith(f"build/{view}/pfscl_buf_1.{view}")
        assert (tmp_path / "build" / view / f"pfscl_buf_1.{view}").read_text() == "x\n"


def test_magic_draws_the_buffer(tmp_path):
    print("pfscl_buf_1 through Magic")
    result = layout.draw(buffer(), tmp_path)
    print(f"{result['width_um']} um wide, {result['area_um2']:.2f} um2, Magic {result['seconds']:.1f} s")
    lef = (tmp_path / "lef" / "pfscl_buf_1.lef").read_text()
    assert re.search(r"^MACRO pfscl_buf_1$", lef, re.M)
    assert "SITE PfsclSite ;" in lef
    assert f"SIZE {result['width_um']:.3f} BY 3.780 ;" in lef
    assert re.findall(r"^  PIN (\S+)", lef, re.M) == ["A", "X", "VBN", "VDD", "VSS"]
    assert (tmp_path / "gds" / "pfscl_buf_1.gds").stat().st_size > 0
    assert (tmp_path / "mag" / "pfscl_buf_1.mag").stat().st_size > 0


def write_lef(folder, name, site="PfsclSite"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.lef").write_text(f"VERSION 5.7 ;\nMACRO {name}\n  CLASS CORE ;\n  SITE {site} ;\n"
                                        f"  SIZE 0.960 BY 3.780 ;\nEND {name}\nEND LIBRARY\n")


def test_library_lef(tmp_path):
    print("library LEF from two cell LEFs")
    write_lef(tmp_path / "lef", "cell_a")
    write_lef(tmp_path / "lef", "cell_b")
    path = layout.write_library_lef(["cell_a", "cell_b"], tmp_path, tmp_path / "out" / "lib.lef")
    text = open(path).read()
    assert text.startswith("# Generated by sumvane from Magic's lef write")
    assert "SITE PfsclSite\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.480 BY 3.780 ;\nEND PfsclSite" in text
    assert text.index("MACRO cell_a") < text.index("MACRO cell_b") < text.index("END LIBRARY")
    assert text.index("END PfsclSite") < text.index("MACRO cell_a")


def test_library_lef_missing_or_garbled(tmp_path):
    with pytest.raises(LayoutError, match="no LEF for cell_c"):
        layout.write_library_lef(["cell_c"], tmp_path, tmp_path / "lib.lef")
    (tmp_path / "lef").mkdir()
    (tmp_path / "lef" / "cell_d.lef").write_text("VERSION 5.7 ;\nEND LIBRARY\n")
    with pytest.raises(LayoutError, match="holds no MACRO cell_d"):
        layout.write_library_lef(["cell_d"], tmp_path, tmp_path / "lib.lef")
    write_lef(tmp_path / "lef", "cell_e", site="CoreSite")
    with pytest.raises(LayoutError, match="not on site PfsclSite"):
        layout.write_library_lef(["cell_e"], tmp_path, tmp_path / "lib.lef")
    with pytest.raises(LayoutError, match="no cells"):
        layout.write_library_lef([], tmp_path, tmp_path / "lib.lef")


def test_library_lef_drops_masterslice_layers():
    print("GatPoly groups left out of a macro")
    block = "\n".join([
        "MACRO cell", "  PIN A", "    PORT", "      LAYER GatPoly ;", "        RECT 0 0 1 1 ;",
        "      LAYER Metal1 ;", "        RECT 0 0 2 2 ;", "    END", "  END A", "  OBS",
        "      LAYER Metal1 ;", "        RECT 1 1 2 2 ;", "      LAYER GatPoly ;", "        RECT 3 3 4 4 ;",
        "  END", "END cell",
    ])
    kept = without_masterslice(block)
    assert "GatPoly" not in kept
    assert "RECT 0 0 1 1" not in kept and "RECT 3 3 4 4" not in kept
    assert kept.count("LAYER Metal1") == 2 and "RECT 0 0 2 2" in kept and "RECT 1 1 2 2" in kept
    assert kept.endswith("  END\nEND cell")
