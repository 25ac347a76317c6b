# Layout of the bias cell

import dataclasses
import subprocess

import pytest

from sumvane import cells, layout
from sumvane.cells import bias as bias_cell
from sumvane.cells.topology import NMOS, Device, Resistor
from sumvane.layout import bias, template
from sumvane.layout.template import LayoutError

SIZES = cells.StageSizes(w_n=1.045, l_n=0.13, w_centre=1.2, l_centre=0.13, w_p=0.6, l_p=0.78,
                         w_tail=4.615, l_tail=2.0)


def bias_cell_at(sizes=SIZES, **changes):
    return bias_cell.cell(sizes, bias=dataclasses.replace(bias_cell.SIZES, **changes))


def test_width_is_whole_sites():
    print("pfscl_bias is a whole number of sites wide")
    drawing = layout.plan(bias_cell_at())
    print(f"{drawing.width / 1000} um wide")
    assert drawing.width % template.SITE_WIDTH == 0
    assert template.check_width(drawing.width)


@pytest.mark.parametrize("sizes", [SIZES, dataclasses.replace(SIZES, w_p=0.4, w_tail=3.2, l_tail=1.5)])
def test_every_device_drawn_once_at_its_size(sizes):
    print(f"every device and bar of pfscl_bias drawn at its size, stage sizes {sizes}")
    cell = bias_cell_at(sizes)
    drawing = layout.plan(cell)
    drawn, bars = drawing.notes["devices"], drawing.notes["resistors"]
    for device in cell.devices:
        if isinstance(device, Resistor):
            assert bars.pop(device.name) == (template.to_nm(device.w), template.to_nm(device.l))
            continue
        fingers = drawn.pop(device.name)
        assert len(fingers) == device.fingers
        assert sum(width for width, _ in fingers) == template.to_nm(device.w)
        assert {length for _, length in fingers} == {template.to_nm(device.l)}
    assert not drawn and not bars
    assert len([box for box in drawing.boxes if box.layer == "pres"]) == 3


def test_unplaced_role_is_refused():
    print("a device whose role the bias plan does not place is refused")
    cell = bias_cell_at()
    cell.devices.append(Device("MXX", NMOS, "VBN", "VBN", "VSS", "VSS", 0.5, 0.5, 1, "bias", "spare"))
    with pytest.raises(LayoutError, match="MXX, whose role 'spare'"):
        layout.plan(cell)


def test_missing_resistor_is_refused():
    print("a divider without its middle bar is refused")
    cell = bias_cell_at()
    cell.devices = [device for device in cell.devices if device.name != "RDM"]
    with pytest.raises(LayoutError, match="divider_middle"):
        layout.plan(cell)


def test_resistor_on_other_nets_is_refused():
    print("a bar on nets the plan does not draw is refused")
    cell = bias_cell_at()
    cell.devices = [dataclasses.replace(device, minus="VSS") if device.name == "RDT" else device
                    for device in cell.devices]
    with pytest.raises(LayoutError, match="RDT joins VDD and VSS"):
        layout.plan(cell)


def test_gate_on_another_net_is_refused():
    print("a replica switch whose gate leaves VDD is refused")
    cell = bias_cell_at()
    cell.devices = [dataclasses.replace(device, gate="R") if device.name == "MRU1" else device
                    for device in cell.devices]
    with pytest.raises(LayoutError, match="MRU1: a gate drawn to the VDD rail is on R"):
        layout.plan(cell)


@pytest.mark.parametrize("replicas", [1, 4])
def test_every_replica_stack_placed_once(replicas):
    print(f"a replica of {replicas} unit stacks planned, every device of it drawn once")
    cell = bias_cell_at(replicas=replicas)
    bias_layout = bias.BiasLayout(cell)
    drawing = bias_layout.run()
    replica = [device for device in cell.devices if device.role in bias_cell.REPLICA_ROLES]
    assert len(replica) == 4 * replicas == len({device.name for device in replica})
    assert [stack.upper.name for stack in bias_layout.stacks] == [f"MRU{index}" for index in range(1, replicas + 1)]
    assert set(drawing.notes["devices"]) | set(drawing.notes["resistors"]) == {device.name for device in cell.devices}
    gates = [gate.device for island in bias_layout.islands for gate in island.gates]
    for device in replica:
        assert gates.count(device.name) == device.fingers == len(drawing.notes["devices"][device.name])
    print(f"{replicas} stacks: {drawing.width / 1000} um wide")


@pytest.mark.parametrize("name, changes, message", [
    ("MRW2", None, "a replica of 4 replica_load, 4 replica_upper, 3 replica_lower, 4 replica_tail"),
    ("MRT2", {"drain": "T1"}, "MRW1 meets 2 tails on T1, not one"),
    ("MRW2", {"source": "T1"}, "the inner net T1 of a replica stack reaches MRT1 MRW1 MRW2"),
    ("MRL3", {"source": "VBN"}, "the replica load MRL3 must pull R up from VDD"),
])
def test_broken_replica_stack_is_refused(name, changes, message):
    print(f"a replica whose stacks do not each trace from R to VSS on their own nets is refused: {message}")
    cell = bias_cell_at()
    cell.devices = [dataclasses.replace(device, **changes) if device.name == name and changes else device
                    for device in cell.devices if device.name != name or changes]
    with pytest.raises(LayoutError, match=message):
        layout.plan(cell)


def test_ports_on_their_rails():
    print("VBN, VDD and VSS labelled on their rails, in the schematic's order")
    cell = bias_cell_at()
    drawing = layout.plan(cell)
    rails = {"VBN": template.VBN_RAIL, "VDD": template.VDD_RAIL, "VSS": template.VSS_RAIL}
    assert [port.name for port in drawing.ports] == list(cell.ports) == ["VBN", "VDD", "VSS"]
    for port in drawing.ports:
        assert port.box.layer == "metal1"
        assert (port.box.x0, port.box.x1) == (0, drawing.width)
        assert (port.box.y0, port.box.y1) == rails[port.name]
    assert {port.name: port.direction for port in drawing.ports}["VBN"] == "output"


def test_capacitor_finger_at_the_ptap_reach():
    print("capacitor fingers up to the ptap's reach are drawn, one grid step past it refused")
    reach = bias.NMOS_CEILING - (template.PTAP[1] + template.GATE_TO_TAP)
    layout.plan(bias_cell_at(w_cap=reach * 5 / 1000, cap_fingers=5))
    with pytest.raises(LayoutError, match="past the ptap's reach"):
        layout.plan(bias_cell_at(w_cap=(reach + template.GRID) * 5 / 1000, cap_fingers=5))


def test_nmos_finger_at_the_ptap_reach():
    print("replica switches up to the ptap's reach are drawn, one grid step past it refused")
    reach = bias.NMOS_CEILING - bias.NMOS_BOTTOM
    layout.plan(bias_cell_at(dataclasses.replace(SIZES, w_n=reach / 1000)))
    with pytest.raises(LayoutError, match="past the ptap's reach"):
        layout.plan(bias_cell_at(dataclasses.replace(SIZES, w_n=(reach + template.GRID) / 1000)))


def test_implants_cover_the_bars():
    print("the added pSD and EXTBlock enclose every bar and keep EXT.c from the ptap's pSD")
    drawing = layout.plan(bias_cell_at())
    marks = drawing.notes["gds"]
    assert {layer for layer, _ in marks} == {bias.PSD_GDS, bias.EXTBLOCK_GDS}
    for _, (x0, y0, x1, y1) in marks:
        assert y0 - (template.PTAP[1] + template.PSD_GROWTH) >= template.RULES["EXT.c"]
        for box in drawing.boxes:
            if box.layer in ("pres", "poly") and box.x1 <= x1 and box.x0 >= x0 - template.RULES["Rppd.b"] \
                    and bias.BAR_BOTTOM <= box.y0 < y1:
                assert box.x0 - x0 >= template.RULES["Rppd.b"] and x1 - box.x1 >= template.RULES["Rppd.b"]
                assert box.y0 - y0 >= template.RULES["Rppd.b"] and y1 - box.y1 >= template.RULES["Rppd.b"]


def test_magic_draws_the_bias_cell(tmp_path):
    print("pfscl_bias through Magic, with its rule check, and the implants added to its GDS")
    result = layout.draw(bias_cell_at(), tmp_path)
    print(f"{result['width_um']} um wide, Magic {result['seconds']:.1f} s")
    script = tmp_path / "layers.py"
    script.write_text("import pya\nlayout = pya.Layout()\nlayout.read(gds)\n"
                      "for index in layout.layer_indexes():\n"
                      "    info = layout.get_info(index)\n"
                      "    print(f'LAYER {info.layer}/{info.datatype}')\n")
    output = subprocess.run(["klayout", "-b", "-r", str(script), "-rd", f"gds={result['gds']}"],
                            capture_output=True, text=True, timeout=120).stdout
    assert "LAYER 14/0" in output and "LAYER 111/0" in output and "LAYER 128/0" in output
