# Latch stage layout

import dataclasses

import pytest

from sumvane import cells, layout
from sumvane.layout import latch, metal2
from sumvane.layout.cell import CellLayout
from sumvane.layout.drawing import Box, Drawing
from sumvane.layout.metal2 import Landing, Route
from sumvane.layout.template import LayoutError

SIZES = cells.StageSizes(w_n=1.045, l_n=0.13, w_centre=1.19, l_centre=0.13, w_p=0.6, l_p=0.78,
                         w_tail=4.595, l_tail=2.0)


def dlhq():
    return cells.build("pfscl_dlhq_1", SIZES)


def distance(a, b):
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return (dx * dx + dy * dy) ** 0.5


def placed_latches(cell):
    drawing = CellLayout(cell)
    drawing.place_columns()
    return [item for item in drawing.placed if item.stage.kind in latch.ORDERS]


@pytest.mark.parametrize("name, nodes", [("pfscl_dlhq_1", [("GN", "GP"), ("YN_2", "Q")]),
                                         ("pfscl_dfrq_1", [("MN", "M_3"), ("Q", "QN_4")])])
def test_storage_nodes_apart_on_the_drawn_placement(name, nodes):
    print(f"H4 on the placed latches of {name}: nearest edges of the two storage nodes' diffusion columns")
    stages = placed_latches(cells.build(name, SIZES))
    assert [(item.layout.yn, item.layout.out) for item in stages] == nodes[-len(stages):]
    for item in stages:
        stage = item.layout
        boxes = [(column.net, box) for column in stage.columns + stage.load_columns
                 for box in latch.column_boxes(column, stage)]
        nearest = latch.storage_space(boxes, stage.yn, stage.out)
        print(f"  {item.stage.name}: {stage.yn} to {stage.out} {nearest:.0f} nm")
        assert nearest >= latch.STORAGE_SPACE
        assert stage.storage_space == nearest


@pytest.mark.parametrize("gap, fails", [(1000, False), (995, True)])
def test_storage_spacing_at_the_limit(gap, fails):
    print(f"two storage columns {gap} nm apart, in both orders")
    for first, second in (("YN", "Y"), ("Y", "YN")):
        boxes = [(first, Box("ndiff", 0, 500, 400, 2000)), (second, Box("ndiff", 400 + gap, 500, 800 + gap, 2000)),
                 (second, Box("ndiff", 400 + gap + 3000, 500, 800 + gap + 3000, 2000))]
        assert latch.storage_space(boxes, "YN", "Y") == gap
        assert (latch.storage_space(boxes, "YN", "Y") < latch.STORAGE_SPACE) == fails


def test_storage_spacing_needs_both_nodes():
    with pytest.raises(LayoutError, match="no diffusion of Y to measure"):
        latch.storage_space([("YN", Box("ndiff", 0, 0, 400, 400))], "YN", "Y")


@pytest.mark.parametrize("name", ["pfscl_dlhq_1", "pfscl_dfrq_1"])
def test_latch_draws_the_schematic_devices(name):
    print(f"every device of {name} drawn at its schematic size")
    cell = cells.build(name, SIZES)
    drawing = layout.plan(cell)
    print(f"  {drawing.width / 1000:.2f} um wide")
    drawn = drawing.notes["devices"]
    for device in cell.devices:
        assert sum(width for width, _ in drawn[device.name]) == round(device.w * 1000)
        assert {length for _, length in drawn[device.name]} == {round(device.l * 1000)}
    assert drawing.width % layout.SITE_WIDTH == 0
    order = [port.name for port in sorted(drawing.ports, key=lambda port: port.index)]
    assert order == list(cell.ports)


def test_latch_plan_refuses_other_devices():
    print("a latch without its centre switch, with a spare device, with a load on the wrong gate")
    cell = dlhq()
    cell.devices = [device for device in cell.devices if device.name != "M3_2"]
    with pytest.raises(LayoutError, match="no device of role centre"):
        layout.plan(cell)
    cell = dlhq()
    spare = dataclasses.replace(cell.device("latch", "keep_y"), name="M9_2", role="spare")
    cell.devices.append(spare)
    with pytest.raises(LayoutError, match="no layout plan for role spare"):
        layout.plan(cell)
    cell = dlhq()
    index = cell.devices.index(cell.device("latch", "input_load"))
    cell.devices[index] = dataclasses.replace(cell.devices[index], gate="Q")
    with pytest.raises(LayoutError, match="gate on VSS"):
        layout.plan(cell)


def test_latch_strip_must_chain():
    print("a keep switch that does not continue the strip")
    cell = dlhq()
    index = cell.devices.index(cell.device("latch", "keep_yn"))
    cell.devices[index] = dataclasses.replace(cell.devices[index], source="S_2")
    with pytest.raises(LayoutError, match="does not continue the strip"):
        layout.plan(cell)


def test_tracks_move_up_where_the_first_choice_blocks():
    print("a route with a pin under a shorter route's first track, in both orders")
    for order in (0, 1):
        routes = [Route("SHORT", [Landing(1000, (0, 1)), Landing(3000, (0, 1))]),
                  Route("LONG", [Landing(2000, (0,)), Landing(8000, (0,))])]
        if order:
            routes.reverse()
        levels = {route.net: route.level for route in metal2.assign(routes)}
        assert levels == {"SHORT": 1, "LONG": 0}


def test_tracks_fail_clearly_when_full():
    print("five nets over one span with four tracks, and a search over its trial limit")
    routes = [Route(f"N{index}", [Landing(1000 + 10 * index, (0, 1, 2, 3)), Landing(6000, (0, 1, 2, 3))])
              for index in range(5)]
    with pytest.raises(LayoutError, match="no Metal2 track is free"):
        metal2.assign(routes)
    routes = [Route("A", [Landing(0, (0,)), Landing(2000, (0,))])]
    with pytest.raises(LayoutError, match="no Metal2 track is free for A"):
        metal2.assign(routes, limit=0)


def test_lowest_track_only_for_drain_stubs():
    print("a pin landing keeps off the track under the pin row")
    routes = metal2.assign([Route("P", [Landing(0, (0,)), Landing(2000, (0,))]),
                            Route("D", [Landing(4000, latch.DRAIN_LEVELS), Landing(6000, latch.DRAIN_LEVELS)])])
    assert {route.net: route.level for route in routes} == {"P": 0, "D": metal2.LOWEST}


def test_deep_tracks_only_where_asked():
    print("tracks under the drain stubs, for a route whose stubs reach track -1 and up")
    item = Route("D", [Landing(4000, latch.DRAIN_LEVELS, (3995, 1550, 4205, 1980))])
    assert metal2.candidates(item) == [-1, 0, 1, 2, 3]
    assert metal2.candidates(item, metal2.DEEPEST) == [-1, 0, 1, 2, 3, -2, -3, -4]


def test_deep_route_jogs_inside_its_via_track():
    print("a drain net pushed under a blocked track -1, with every Metal2 box of the jog in its own track")
    stub = (3995, 1550, 4205, 1980)
    deep = Route("DEEP", [Landing(4000, (metal2.LOWEST,), stub), Landing(9000, (metal2.LOWEST,), stub)])
    block = Route("BLOCK", [Landing(6000, (metal2.LOWEST,)), Landing(7000, (metal2.LOWEST,))])
    above = Route("ABOVE", [Landing(4000, (0,)), Landing(9000, (0,))])
    routes = [deep, block, above]
    with pytest.raises(LayoutError, match="no Metal2 track is free for DEEP"):
        metal2.assign(routes)
    metal2.assign(routes, deepest=metal2.DEEPEST)
    levels = {item.net: item.level for item in routes}
    print(f"  tracks {levels}")
    assert levels == {"DEEP": metal2.LOWEST - 1, "BLOCK": metal2.LOWEST, "ABOVE": 0}
    for box in metal2.boxes(deep):
        for other in metal2.boxes(block) + metal2.boxes(above):
            assert distance(box, other) >= metal2.SPACE
    pads = [box for box in metal2.boxes(deep) if box[3] - box[1] == metal2.TRACK and box[2] - box[0] < 1000]
    assert [box[1] for box in pads] == [metal2.track_bottom(metal2.LOWEST)] * 2


@pytest.mark.parametrize("x0, x1, fails", [(105, 1000, False), (100, 1000, True),
                                           (4000, 4895, False), (4000, 4900, True)])
def test_metal2_keeps_off_the_side_edges(x0, x1, fails):
    print(f"Metal2 from {x0} to {x1} nm in a 5 um cell")
    drawing = Drawing("edge")
    drawing.width = 5000
    drawing.add("metal2", x0, 1940, x1, 2150)
    if fails:
        with pytest.raises(LayoutError, match="of a side edge of the 5.000 um cell"):
            metal2.check_edges(drawing)
    else:
        metal2.check_edges(drawing)


def test_flip_flop_refuses_a_strap_at_its_edge():
    print("pfscl_dfrq_1 with its reset stage unmirrored, so that R takes its Via1 at the left edge")
    cell = cells.build("pfscl_dfrq_1", SIZES)
    cell.stages = [dataclasses.replace(stage, mirrored=False) if stage.name == "reset" else stage
                   for stage in cell.stages]
    with pytest.raises(LayoutError, match="of a side edge of the"):
        layout.plan(cell)


def test_closed_side_kept_off_the_tail_strap(monkeypatch):
    print("a latch strip that starts on SS, left of the S columns, on the one S row")
    order = ("SS_2", ("close", latch.TAIL, "cap_yn", "cap_y", "open", "input", "keep_yn", "keep_y", "centre", "hold"))
    monkeypatch.setitem(latch.ORDERS, "latch", ("SS", order[1]))
    with pytest.raises(LayoutError, match="SS_2 lies among the S_2 columns"):
        layout.plan(dlhq())
