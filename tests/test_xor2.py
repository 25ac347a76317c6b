# pfscl_xor2_1 and its layout plan

import dataclasses
import itertools
import re
from pathlib import Path

import pytest

from sumvane import cells, layout
from sumvane.cells import description, stages
from sumvane.cells.topology import NMOS, PMOS, Stage, load_fingers, tail_fingers
from sumvane.design import sizes as committed
from sumvane.layout import metal2, template
from sumvane.layout.cell import CellLayout
from sumvane.layout.drawing import Box
from sumvane.layout.stage import JOIN_VIA_ROW

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
SIZES = cells.StageSizes(w_n=1.045, l_n=0.13, w_centre=1.2, l_centre=0.13, w_p=0.6, l_p=0.78,
                         w_tail=4.615, l_tail=2.0)
M2_SPACE = template.RULES["M2.b"]

# the nets whose pins and straps take a Via1, by stage and pin
LANDINGS = {
    "A": (("nor", "A"), ("xor", "A")),
    "B": (("nor", "B"), ("xor", "B")),
    "NOR": (("nor", "complement"), ("xor", "NOR")),
}


def stage_sizes():
    return {"fixture": SIZES, "committed": committed.read(ROOT / "design" / "sizes.toml")[2]}


def xor(sizes=SIZES):
    return cells.build("pfscl_xor2_1", sizes)


def distance(a, b):
    dx = max(a.x0 - b.x1, b.x0 - a.x1, 0)
    dy = max(a.y0 - b.y1, b.y0 - a.y1, 0)
    return (dx * dx + dy * dy) ** 0.5


def touching(a, b):
    return a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1


def inside(inner, outer, margin=0):
    return (outer.x0 + margin <= inner.x0 and inner.x1 + margin <= outer.x1
            and outer.y0 + margin <= inner.y0 and inner.y1 + margin <= outer.y1)


def groups(boxes):
    """Boxes of one layer joined where they touch or overlap."""
    parent = list(range(len(boxes)))

    def root(index):
        while parent[index] != index:
            index = parent[index]
        return index

    for first, second in itertools.combinations(range(len(boxes)), 2):
        if touching(boxes[first], boxes[second]):
            parent[root(first)] = root(second)
    found = {}
    for index, box in enumerate(boxes):
        found.setdefault(root(index), []).append(box)
    return list(found.values())


def least_space(boxes):
    """The least distance between two shapes of one layer that do not touch."""
    shapes = groups(boxes)
    return min(min(distance(a, b) for a in first for b in second)
               for first, second in itertools.combinations(shapes, 2))


def holds_via(metal, via, side):
    """Whether a box covers a Via1 by side on every edge and by its end cap on two opposite edges."""
    cap = template.VIA1_ENDCAP
    edges = (via.x0 - metal.x0, metal.x1 - via.x1, via.y0 - metal.y0, metal.y1 - via.y1)
    return min(edges) >= side and (min(edges[:2]) >= cap or min(edges[2:]) >= cap)


# Evaluate each stage's pull-down as switches: YN is low where a path of NMOS
# switches whose gates are at 1 joins YN to the tail node
def evaluate(cell, inputs):
    values = dict(inputs)
    for stage in cell.stages:
        tail = cell.device(stage.name, "tail")
        centre = cell.device(stage.name, "centre")
        switches = [device for device in cell.devices if device.stage == stage.name and device.model == NMOS
                    and device.role not in ("tail", "centre")]
        for device in switches:
            assert device.gate in values, f"{device.name} takes {device.gate} before any stage drives it"
        reached, frontier = {centre.gate}, [centre.gate]
        while frontier:
            net = frontier.pop()
            for device in switches:
                if values[device.gate] and net in (device.drain, device.source):
                    other = device.source if net == device.drain else device.drain
                    if other not in reached:
                        reached.add(other)
                        frontier.append(other)
        values[centre.gate] = int(tail.drain not in reached)
        values[centre.drain] = 1 - values[centre.gate]
    return values


def truth(cell, net):
    return [evaluate(cell, {"A": a, "B": b})[net] for a, b in itertools.product((0, 1), repeat=2)]


class Spy:
    """Keeps the routes that the cell hands to the router."""

    def __init__(self, assign):
        self.assign, self.routes = assign, None

    def __call__(self, routes, **options):
        self.routes = self.assign(routes, **options)
        return self.routes


@pytest.fixture(scope="module", params=["fixture", "committed"])
def plan(request):
    spy = Spy(metal2.assign)
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(metal2, "assign", spy)
        cell_layout = CellLayout(xor(stage_sizes()[request.param]))
        drawing = cell_layout.run()
    print(f"pfscl_xor2_1 at the {request.param} sizes: {template.um(drawing.width)} um wide")
    return cell_layout, drawing, spy.routes


def of(drawing, layer):
    return [box for box in drawing.boxes if box.layer == layer]


# schematic

def test_devices_nets_and_sizes():
    print("devices, nets and sizes of pfscl_xor2_1")
    for sizes in (SIZES, dataclasses.replace(SIZES, w_n=0.93)):
        cell = xor(sizes)
        by_name = {device.name: device for device in cell.devices}
        assert list(by_name) == ["MT_1", "M1_1", "M2_1", "M3_1", "MR1_1", "MR2_1",
                                 "MT_2", "M1_2", "M4_2", "M5_2", "M3_2", "MR1_2", "MR2_2"]
        expected = {
            "MT_1": ("S_1", "VBN", "VSS"), "M1_1": ("NOR", "A", "S_1"), "M2_1": ("NOR", "B", "S_1"),
            "M3_1": ("OR_1", "NOR", "S_1"), "MR1_1": ("NOR", "VSS", "VDD"), "MR2_1": ("OR_1", "VSS", "VDD"),
            "MT_2": ("S_2", "VBN", "VSS"), "M1_2": ("X", "NOR", "S_2"), "M4_2": ("X", "A", "M_2"),
            "M5_2": ("M_2", "B", "S_2"), "M3_2": ("XNOR_2", "X", "S_2"), "MR1_2": ("X", "VSS", "VDD"),
            "MR2_2": ("XNOR_2", "VSS", "VDD"),
        }
        for name, (drain, gate, source) in expected.items():
            device = by_name[name]
            assert (device.drain, device.gate, device.source) == (drain, gate, source), name
            assert device.bulk == ("VDD" if device.model == PMOS else "VSS")
        assert set(cell.nets) == {"S_1", "VBN", "VSS", "NOR", "A", "B", "OR_1", "VDD",
                                  "S_2", "X", "M_2", "XNOR_2"}

        # check the series pair at STACK_SCALE x W_N, on the 5 nm grid
        stack = stages.stack_width(sizes)
        print(f"  W_N {sizes.w_n} um, series pair {stack} um")
        assert abs(stack - stages.STACK_SCALE * sizes.w_n) <= template.GRID / 2000 + 1e-9
        assert round(stack * 1000) % template.GRID == 0
        for name in ("M4_2", "M5_2"):
            assert (by_name[name].w, by_name[name].l) == (stack, sizes.l_n)
        if sizes == SIZES:
            assert stack == 1.465
        for name in ("M1_1", "M2_1", "M1_2"):
            assert (by_name[name].w, by_name[name].l) == (sizes.w_n, sizes.l_n)
        for suffix in ("1", "2"):
            tail, centre = by_name[f"MT_{suffix}"], by_name[f"M3_{suffix}"]
            assert (tail.w, tail.l, tail.fingers) == (sizes.w_tail, sizes.l_tail, tail_fingers(sizes.w_tail))
            assert (centre.w, centre.l) == (sizes.w_centre, sizes.l_centre)
            for load in (by_name[f"MR1_{suffix}"], by_name[f"MR2_{suffix}"]):
                assert (load.w, load.l, load.fingers) == (sizes.w_p, sizes.l_p, load_fingers(sizes.w_p))


def test_ports_and_function():
    cell = xor()
    assert cell.ports == ("A", "B", "X", "VBN", "VDD", "VSS")
    assert cell.function == {"X": "A ^ B"}
    assert cell.spice().splitlines()[0] == ".subckt pfscl_xor2_1 A B X VBN VDD VSS"
    assert [(join.net, join.source, join.target) for join in cell.joins] == [("NOR", "nor", "xor")]
    assert [(stage.kind, stage.inputs, stage.complement) for stage in cell.stages] == \
        [(stages.NOR2, ("A", "B"), "NOR"), (stages.AO21, ("NOR", "A", "B"), "X")]


def test_pull_down_networks_give_the_function():
    print("each stage's pull-down as switches over the four input states")
    cell = xor()
    states = list(itertools.product((0, 1), repeat=2))
    assert truth(cell, "NOR") == [1 - (a | b) for a, b in states]
    assert truth(cell, "X") == [a ^ b for a, b in states]
    assert truth(cell, "XNOR_2") == [1 - (a ^ b) for a, b in states]


def test_evaluation_sees_a_wrong_pull_down():
    print("the evaluation against the series pair on A alone and against the pair in parallel")
    cell = xor()
    index = next(index for index, device in enumerate(cell.devices) if device.name == "M5_2")
    cell.devices[index] = dataclasses.replace(cell.devices[index], gate="A")
    assert truth(cell, "X") == [0, 1, 0, 0]
    cell = xor()
    for name, changes in (("M4_2", dict(source="S_2")), ("M5_2", dict(drain="X"))):
        index = next(index for index, device in enumerate(cell.devices) if device.name == name)
        cell.devices[index] = dataclasses.replace(cell.devices[index], **changes)
    assert truth(cell, "X") == [0, 0, 0, 0]


@pytest.mark.parametrize("kind, count", sorted(stages.INPUT_COUNTS.items()))
def test_wrong_input_count_fails(kind, count):
    print(f"a {kind} stage with {count - 1} and {count + 1} inputs")
    for wrong in (count - 1, count + 1):
        stage = Stage("odd", kind, inputs=tuple("ABCDE"[:wrong]), output="X", suffix="9")
        message = f"stage odd: a {kind} stage has {count} input{'s' if count > 1 else ''}, not {wrong}"
        with pytest.raises(ValueError, match=f"^{re.escape(message)}$"):
            stages.build(stage, SIZES)


# layout plan

def test_ports_on_metal1_in_schematic_order(plan):
    _, drawing, _ = plan
    assert [(port.name, port.index, port.box.layer) for port in sorted(drawing.ports, key=lambda port: port.index)] \
        == [(name, index, "metal1") for index, name in enumerate(xor().ports, start=1)]
    text = layout.script(drawing)
    order = re.findall(r"^label (\S+) c metal1\nport make (\d+)", text, re.M)
    assert order == [("A", "1"), ("B", "2"), ("X", "3"), ("VBN", "4"), ("VDD", "5"), ("VSS", "6")]


def test_width_is_whole_sites(plan):
    cell_layout, drawing, _ = plan
    assert drawing.width > 0 and drawing.width % template.SITE_WIDTH == 0
    assert drawing.width == sum(item.layout.width for item in cell_layout.placed)


def test_every_input_gate_has_its_own_pad(plan):
    print("one poly pad and contact on each input gate, under its own pin")
    cell_layout, drawing, _ = plan
    shapes = groups(of(drawing, "poly"))
    contacts = of(drawing, "pc")
    for item in cell_layout.placed:
        stage = item.stage
        inputs = [device for device in cell_layout.cell.devices if device.stage == stage.name
                  and device.model == NMOS and device.role not in ("tail", "centre")]
        assert sorted(device.gate for device in inputs) == sorted(stage.inputs)
        found = []
        for device in inputs:
            gates = [gate for gate in item.layout.gates if gate.device == device.name]
            assert len(gates) == 1, f"{device.name} is drawn in {len(gates)} fingers"
            x0, x1 = item.span(gates[0].x0, gates[0].x1)
            channel = Box("poly", x0, gates[0].bottom, x1, gates[0].top)
            shape = [shape for shape in shapes if any(inside(channel, box) for box in shape)]
            assert len(shape) == 1, f"no poly of its own over {device.name}"
            pads = [contact for contact in contacts if any(inside(contact, box) for box in shape[0])]
            assert len(pads) == 1, f"{device.name} has {len(pads)} gate contacts"
            pin = cell_layout.pins[(stage.name, device.gate)]
            assert inside(pads[0], pin), f"the contact of {device.name} is off the pin of {device.gate}"
            found.append(pads[0])
        assert len(set(found)) == len(inputs)


def test_pads_and_pins_keep_their_space(plan):
    cell_layout, drawing, _ = plan
    poly = least_space(of(drawing, "poly"))
    metal1 = least_space(of(drawing, "metal1"))
    pins = [box for key, box in cell_layout.pins.items() if key[1] != "input"]
    between_pins = min(distance(a, b) for a, b in itertools.combinations(set(pins), 2) if not touching(a, b))
    print(f"least GatPoly space {poly:.0f} nm, Metal1 {metal1:.0f} nm, between pins and straps {between_pins:.0f} nm")
    assert poly >= template.POLY_SPACE
    assert metal1 >= template.METAL1_SPACE
    assert between_pins >= template.METAL1_SPACE


def test_vias_where_the_router_put_them(plan):
    cell_layout, drawing, routes = plan
    assert sorted(route.net for route in routes) == sorted(LANDINGS)
    placed = set()
    for route in routes:
        for landing in route.landings:
            y = metal2.track_bottom(route.via_level(landing)) + template.VIA1_IN_METAL
            placed.add((landing.x, y, landing.x + template.VIA1, y + template.VIA1))
        print(f"  {route.net} on track {route.level}, vias at {[landing.x for landing in route.landings]} nm")
    vias = of(drawing, "via1")
    assert len(vias) == len(placed) == 6
    assert {(via.x0, via.y0, via.x1, via.y1) for via in vias} == placed

    # check each via on Metal1 of its own net, and on that net's pins only
    for net, keys in LANDINGS.items():
        for key in keys:
            metal = cell_layout.pins[key]
            held = [via for via in vias if touching(via, metal)]
            assert len(held) == 1, f"{key} holds {len(held)} vias"
            assert holds_via(metal, held[0], template.VIA1_IN_METAL), f"the via of {net} on {key} lacks its cover"


def test_metal2_nets_apart_and_clear_of_the_edges(plan):
    cell_layout, drawing, _ = plan
    wires, vias = of(drawing, "metal2"), of(drawing, "via1")
    shapes = groups(wires)
    nets = {}
    for net, keys in LANDINGS.items():
        for key in keys:
            via = next(via for via in vias if touching(via, cell_layout.pins[key]))
            assert any(holds_via(box, via, 0) for box in wires), f"the via of {net} on {key} lacks its Metal2 cover"
            shape = next(index for index, shape in enumerate(shapes) if any(inside(via, box) for box in shape))
            nets.setdefault(net, set()).add(shape)

    # require one shape per net, and no shape of two nets
    assert all(len(found) == 1 for found in nets.values()), nets
    assert len(set.union(*nets.values())) == len(nets) == len(shapes)
    space = least_space(wires)
    print(f"least Metal2 space between nets {space:.0f} nm")
    assert space >= M2_SPACE
    half = M2_SPACE / 2
    for box in wires:
        assert box.x0 >= half and box.x1 <= drawing.width - half, box
        assert box.y0 >= half and box.y1 <= template.ROW_HEIGHT - half, box


def test_nor_strap_carries_its_via(plan):
    cell_layout, drawing, routes = plan
    strap = cell_layout.pins[("nor", "complement")]
    route = next(route for route in routes if route.net == "NOR")
    landing = min(route.landings, key=lambda landing: abs(landing.x - strap.x0))
    held = [via for via in of(drawing, "via1") if inside(via, strap)]
    assert len(held) == 1
    assert held[0].x0 == landing.x
    assert holds_via(strap, held[0], template.VIA1_IN_METAL)
    # confirm that the strap is YN of the NOR stage, the centre switch's gate
    assert cell_layout.cell.device("nor", "centre").gate == "NOR"


# the two-buffer test cell

# Via1 and Metal2 of the join MID, printed by layout.plan of the description
# at SIZES at commit a083eca, before the router
RECORDED = {("via1", 16130, 1945, 16330, 2145), ("via1", 18650, 1945, 18850, 2145),
            ("metal2", 16085, 1940, 18895, 2150)}


def test_two_buffers_keep_their_join():
    print("tests/cases/two_buffers.toml: one Metal2 box and two Via1s, as before the router")
    cell_layout = CellLayout(description.cell(description.load(CASES / "two_buffers.toml"), SIZES))
    drawing = cell_layout.run()
    drawn = {(box.layer, box.x0, box.y0, box.x1, box.y1) for box in drawing.boxes
             if box.layer in ("via1", "metal2")}
    assert len(of(drawing, "metal2")) == 1 and len(of(drawing, "via1")) == 2
    assert drawn == RECORDED

    # rebuild the join as the plan drew it before the router: the source via
    # centred on the output strap, the target at the pin's join_via, on the join row
    strap = cell_layout.pins[("first", "output")]
    second = next(item for item in cell_layout.placed if item.stage.name == "second")
    source = template.snap_down((strap.x0 + strap.x1) // 2 - template.VIA1 // 2)
    target = second.span(second.layout.join_via, second.layout.join_via + template.VIA1)[0]
    row = JOIN_VIA_ROW
    expected = {("via1", x, row, x + template.VIA1, row + template.VIA1) for x in (source, target)}
    low = min(source, target) - template.VIA1_ENDCAP
    high = max(source, target) + template.VIA1 + template.VIA1_ENDCAP
    bottom, top = row - template.VIA1_IN_METAL, row + template.VIA1 + template.VIA1_IN_METAL
    high = max(high, low + template.snap_up(-(-template.METAL2_AREA // (top - bottom))))
    expected.add(("metal2", low, bottom, high, top))
    assert drawn == expected
    assert (high - low) * (top - bottom) >= template.METAL2_AREA
