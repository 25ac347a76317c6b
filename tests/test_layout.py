# Layout generator

import dataclasses
import re
import stat

import pytest

from sumvane import cells, layout
from sumvane.cells.topology import NMOS, Cell, Device
from sumvane.layout.lef import without_masterslice
from sumvane.layout import stage, template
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
    cell = buffer()
    cell.devices.append(Device("M2", NMOS, "YN", "B", "S", "VSS", 0.9, 0.13))
    with pytest.raises(LayoutError, match="no layout plan"):
        layout.plan(cell)
    cell = buffer()
    cell.devices[3] = dataclasses.replace(cell.devices[3], gate="YN")
    with pytest.raises(LayoutError, match="loads must be two PMOS"):
        layout.plan(cell)
    cell = Cell("pfscl_odd_1", ("A",), ("X",), [Device("MT", NMOS, "S", "VBN", "VSS", "VDD", 1, 1)])
    with pytest.raises(LayoutError, match="bulk on VSS"):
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
            widths.append(stage.draw_stage(cell, stage.Stage.of(cell), top).width)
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
