# Cells drawn as stages and joins

import json
from pathlib import Path

import numpy
import pytest

from sumvane import cells, kit, layout
from sumvane.cells import description
from sumvane.layout import stage, template
from sumvane.layout.template import LayoutError

CASES = Path(__file__).resolve().parent / "cases"
REFERENCE = json.loads((CASES / "pfscl_buf_1_geometry.json").read_text())
SIZES = cells.StageSizes(w_n=1.045, l_n=0.13, w_centre=1.2, l_centre=0.13, w_p=0.6, l_p=0.78,
                         w_tail=4.615, l_tail=2.0)


def masks(boxes):
    """Each layer's union on the 5 nm grid, as a boolean image over the layer's extent."""
    layers = {}
    for layer, *box in boxes:
        layers.setdefault(layer, []).append(box)
    result = {}
    for layer, items in layers.items():
        x0, y0 = min(box[0] for box in items), min(box[1] for box in items)
        x1, y1 = max(box[2] for box in items), max(box[3] for box in items)
        image = numpy.zeros(((y1 - y0) // template.GRID, (x1 - x0) // template.GRID), bool)
        for bx0, by0, bx1, by1 in items:
            image[(by0 - y0) // template.GRID:(by1 - y0) // template.GRID,
                  (bx0 - x0) // template.GRID:(bx1 - x0) // template.GRID] = True
        result[layer] = (x0, y0, image)
    return result


def differences(expected, drawn):
    """Layers whose union differs between two box lists."""
    first, second = masks(expected), masks(drawn)
    different = sorted(set(first) ^ set(second))
    for layer in set(first) & set(second):
        (ax, ay, a), (bx, by, b) = first[layer], second[layer]
        if (ax, ay) != (bx, by) or a.shape != b.shape or not (a == b).all():
            different.append(layer)
    return sorted(different)


def boxes_of(drawing):
    return [[box.layer, box.x0, box.y0, box.x1, box.y1] for box in drawing.boxes]


@pytest.mark.parametrize("case", REFERENCE["cases"], ids=lambda case: "-".join(f"{value:g}" for value in
                                                                                 case["sizes"].values()))
def test_buffer_geometry_is_unchanged(case):
    print(f"pfscl_buf_1 layer by layer against {REFERENCE['note'].split(';')[0]} at {case['sizes']}")
    drawing = layout.plan(cells.build("pfscl_buf_1", cells.StageSizes(**case["sizes"])))
    assert drawing.width == case["width"]
    assert differences(case["boxes"], boxes_of(drawing)) == []
    ports = [[port.name, port.index, port.box.layer, port.box.x0, port.box.y0, port.box.x1, port.box.y1,
              port.direction, port.use, port.shape] for port in drawing.ports]
    assert ports == case["ports"]


def test_geometry_comparison_sees_one_box_moved():
    print("the comparison itself: one poly box moved by one grid step, and a layer left out")
    case = REFERENCE["cases"][0]
    moved = [list(box) for box in case["boxes"]]
    index = next(i for i, box in enumerate(moved) if box[0] == "poly")
    moved[index][1] += template.GRID
    moved[index][3] += template.GRID
    assert differences(case["boxes"], moved) == ["poly"]
    assert differences(case["boxes"], [box for box in case["boxes"] if box[0] != "nsc"]) == ["nsc"]
    assert differences(case["boxes"], list(reversed(case["boxes"]))) == []


def two_buffers():
    return description.cell(description.load(CASES / "two_buffers.toml"), SIZES)


def test_two_stages_side_by_side():
    print("two buffers as one cell: widths, ports and the join")
    drawing = layout.plan(two_buffers())
    single = layout.plan(cells.build("pfscl_buf_1", SIZES))
    assert drawing.width % template.SITE_WIDTH == 0
    assert drawing.width >= 2 * single.width - 2 * template.SITE_WIDTH
    assert [port.name for port in sorted(drawing.ports, key=lambda port: port.index)] == \
        ["A", "X", "VBN", "VDD", "VSS"]
    ports = {port.name: port.box for port in drawing.ports}
    assert ports["A"].x1 < drawing.width / 2 < ports["X"].x0
    vias = [box for box in drawing.boxes if box.layer == "via1"]
    metal2 = [box for box in drawing.boxes if box.layer == "metal2"]
    assert len(vias) == 2 and len(metal2) == 1
    wire = metal2[0]
    for via in vias:
        assert via.x1 - via.x0 == template.VIA1 == via.y1 - via.y0
        assert wire.x0 <= via.x0 - template.VIA1_ENDCAP and via.x1 + template.VIA1_ENDCAP <= wire.x1
        assert wire.y0 <= via.y0 - template.VIA1_IN_METAL and via.y1 + template.VIA1_IN_METAL <= wire.y1
        # each via sits on Metal1 with the end caps that Magic asks for
        covered = [box for box in drawing.boxes if box.layer == "metal1" and box.x0 <= via.x0
                   and via.x1 <= box.x1 and box.y0 <= via.y0 and via.y1 <= box.y1]
        assert covered
    assert (wire.x1 - wire.x0) * (wire.y1 - wire.y0) >= template.METAL2_AREA
    assert wire.y1 - wire.y0 >= template.METAL2_WIDTH


def test_joined_stage_keeps_its_pin_tall_enough():
    print("a joined input below the least height for its Via1 is refused")
    cell = two_buffers()
    joined = stage.StageLayout(cell, cell.stage("second"), stage.JOIN_TOP_LOW - template.GRID, joined=True)
    with pytest.raises(LayoutError, match="Via1 on its pin"):
        joined.place()
    stage.StageLayout(cell, cell.stage("second"), stage.JOIN_TOP_LOW, joined=True).place()


def test_magic_draws_two_stages(tmp_path):
    print("sumvane_test_buf2 through Magic, with its rule check")
    result = layout.draw(two_buffers(), tmp_path)
    print(f"{result['width_um']} um wide, Magic {result['seconds']:.1f} s")
    mag = (tmp_path / "mag" / "sumvane_test_buf2.mag").read_text()
    assert "<< m2contact >>" in mag or "<< via1 >>" in mag
    assert "<< metal2 >>" in mag


def kit_rules():
    """Rule values in um by code, from the KLayout deck's table and the rule tables of its documentation.

    The deck keys the Metal2 to Metal5 rules once, as Mn, and reports them as M2 and up.
    """
    drc = kit.kit_dir() / "libs.tech" / "klayout" / "tech" / "drc"
    table = json.loads((drc / "rule_decks" / "sg13g2_tech_default.json").read_text())["drc_rules"]
    rules = {key.replace("_", ".", 1): value for key, value in table.items()}
    rules.update({key.replace("Mn.", "M2."): value for key, value in rules.items() if key.startswith("Mn.")})
    for name in ("main_rules.md", "extra_rules.md"):
        for line in (drc / "docs" / name).read_text().splitlines():
            fields = [field.strip() for field in line.strip().strip("|").split("|")]
            if len(fields) == 3 and fields[0] not in rules:
                try:
                    rules[fields[0]] = float(fields[2])
                except ValueError:
                    pass
    return rules


def test_rule_codes_against_the_kit_deck():
    print("every kit rule of the template against the kit's rule tables")
    rules = kit_rules()
    for code, value in template.RULES.items():
        assert code in rules, f"{code} is not a rule of the kit"
        # the area rules are in nm2 in the template and um2 in the kit
        scale = 1e6 if code in ("M1.d", "M2.d") else 1e3
        assert round(rules[code] * scale) == value, f"{code}: template {value}, kit {rules[code]}"


def test_rule_check_sees_a_wrong_value(monkeypatch):
    print("the rule comparison against a template with Gat.b off by one grid step")
    monkeypatch.setitem(template.RULES, "Gat.b", template.RULES["Gat.b"] + template.GRID)
    with pytest.raises(AssertionError, match="Gat.b: template 185"):
        test_rule_codes_against_the_kit_deck()
