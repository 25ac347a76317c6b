# Layout of the stages with more than one input

from ..cells.stages import AO21, NOR2
from . import template
from .stage import (BAR, DRAIN_ROW, JOIN_TOP_LOW, PIN_BOTTOM, S_ROW, SWITCH_FLOOR, T1, TAIL_FLOOR, YN_STRAP,
                    StageLayout, check_loads, nm, stage_roles)
from .strip import Column, fingers
from .template import LayoutError

# Input switches left of the tail, each one finger, from the stage's S at the far left
CHAINS = {
    NOR2: ("input", "input_b"),
    AO21: ("input", "upper", "lower"),
}

# A pin that takes a Via1 holds it at the pin's foot, under or partly over its
# gate contact on T1 (the kit has no rule between Cont and Via1), so the pin
# need only reach over the via
VIA_TOP_LOW = JOIN_TOP_LOW

# Pads on T1 are a contact pitch apart that keeps the GatPoly pads and the pins apart
PAD_PITCH = template.PAD + template.POLY_SPACE
PIN_MARGIN = template.METAL1_ENDCAP
# a pin with a Via1 is as wide as the via and its end caps, the contact inside it
VIA_SHIFT = 15
VIA_PIN = (VIA_SHIFT + template.VIA1_ENDCAP, template.VIA1 + template.VIA1_ENDCAP - VIA_SHIFT)


def stage_devices(cell, stage):
    """The devices of a multi-input stage by role, checked against its strips."""
    if stage.kind not in CHAINS:
        raise LayoutError(f"{cell.name}: no layout for stage {stage.name} of kind {stage.kind!r}")
    roles = stage_roles(cell, stage)

    # one tail, the centre switch on YN, the loads on YN and the output
    tail, centre = roles["tail"], roles["centre"]
    yn = roles["input"].drain
    if tail.gate != "VBN" or tail.source != "VSS" or centre.source != tail.drain or centre.gate != yn:
        raise LayoutError(f"{cell.name}: stage {stage.name} is not on one tail with its centre switch's "
                          "gate on YN")
    check_loads(cell, roles, yn)
    return roles


def chain_nets(roles, kind, tail_net):
    """The net of every column of the input chain, left to right, from S back to S."""
    nets = [tail_net]
    for role in CHAINS[kind]:
        device = roles[role]
        if nets[-1] == device.source:
            nets.append(device.drain)
        elif nets[-1] == device.drain:
            nets.append(device.source)
        else:
            raise LayoutError(f"{device.name} does not continue the input chain at {nets[-1]}")
    if nets[-1] != tail_net:
        raise LayoutError(f"the input chain of {kind} ends on {nets[-1]}, not on the tail node {tail_net}")
    return nets


class GateStageLayout(StageLayout):
    """A stage with two or three input switches, one finger each, left of its tail.

    Every input has its own GatPoly pad and Metal1 pin on T1. vias names the
    inputs whose pins take a Via1 for Metal2, under the contact.
    """

    def __init__(self, cell, stage, top, extra=0, vias=()):
        self.cell, self.stage, self.top, self.extra = cell, stage, top, extra
        self.vias, self.joined = set(vias), bool(vias)
        roles = stage_devices(cell, stage)
        self.tail, self.switch, self.centre = roles["tail"], roles["input"], roles["centre"]
        self.yn_load, self.out_load = roles["input_load"], roles["output_load"]
        self.s, self.yn, self.out = self.tail.drain, self.switch.drain, self.centre.drain
        self.chain = [roles[role] for role in CHAINS[stage.kind]]
        self.nets = chain_nets(roles, stage.kind, self.s)
        self.notes = {}

    def place(self):
        top = self.top
        if self.vias and top < VIA_TOP_LOW:
            raise LayoutError(f"an input with a Via1 needs its channel tops at or above "
                              f"{template.um(VIA_TOP_LOW)} um")

        # one finger for each input switch, and the tail's own fingers
        tail_parts = fingers(nm(self.tail, self.tail.w, "w"), top - TAIL_FLOOR, (self.tail.fingers,))
        centre_parts = fingers(nm(self.centre, self.centre.w, "w"), top - SWITCH_FLOOR, range(1, 16, 2))
        for device in self.chain:
            if nm(device, device.w, "w") > top - SWITCH_FLOOR:
                raise LayoutError(f"{device.name} does not fit the NMOS band in one finger")
        if not (tail_parts and centre_parts):
            raise LayoutError("the NMOS fingers do not fit under the loads")
        self.fit_loads()
        self.notes.update(top=top, tail_fingers=len(tail_parts), switch_fingers=len(self.chain),
                          centre_fingers=len(centre_parts), load_fingers=self.load_count,
                          fingers=len(tail_parts) + len(self.chain) + len(centre_parts) + 2 * self.load_count)

        # widen the columns between gates until every pad and pin fits
        widen = {}
        for _ in range(12):
            self.place_inputs(tail_parts, centre_parts, widen)
            need = self.place_pads()
            if need is None:
                break
            column, amount = need
            widen[column] = widen.get(column, 0) + template.snap_up(amount)
        else:
            raise LayoutError("the input pads do not fit between the gates")
        self.place_pmos()

    def place_inputs(self, tail_parts, centre_parts, widen):
        """The input chain, the tail and the centre switch in one strip."""
        items = []
        for index, device in enumerate(self.chain):
            net = self.nets[index]
            rows = [S_ROW] if net == self.s else [DRAIN_ROW] if net == self.yn else []
            items += [Column(net, rows, extra=widen.get(index, 0)),
                      self.switch_gate(device, nm(device, device.w, "w"))]
        self.place_strip(items, tail_parts, centre_parts, widen.get(len(self.chain), 0))
        names = {device.name for device in self.chain}
        self.input_gates = [gate for gate in self.gates if gate.device in names]
        self.switch_gates = self.input_gates

    def place_pads(self):
        """Pads and pins on T1, left to right; the column to widen and by how much where one does not fit."""
        top = self.top
        self.place_out_strap()
        pin_top = top + T1 + template.CONTACT
        area_width = template.snap_up(-(-template.METAL1_AREA // (pin_top - PIN_BOTTOM)))

        self.pads, self.pins, self.via_x = {}, {}, {}
        contact, pin_right = None, YN_STRAP[1]
        for index, (device, gate) in enumerate(zip(self.chain, self.input_gates)):
            following = self.input_gates[index + 1] if index + 1 < len(self.input_gates) else self.tail_gates[0]
            via = device.gate in self.vias
            margin = VIA_PIN if via else (PIN_MARGIN, template.CONTACT + PIN_MARGIN)

            # the least contact x that clears the last pad, the last gate and the last pin
            least = pin_right + template.METAL1_SPACE + margin[0]
            if contact is not None:
                least = max(least, contact + PAD_PITCH)
            if index:
                least = max(least, self.input_gates[index - 1].x1 + template.POLY_SPACE + template.CONTACT_IN_POLY)
            centred = template.snap_down((gate.x0 + gate.x1) // 2) - template.CONTACT // 2
            contact = max(least, centred)

            # the pad must reach its own gate and clear the next one
            pad = (contact - template.CONTACT_IN_POLY, contact + template.CONTACT + template.CONTACT_IN_POLY)
            if pad[0] >= gate.x1 - template.GRID:
                return index, pad[0] - gate.x1 + template.POLY_WIDTH
            pad = (min(pad[0], gate.x0), max(pad[1], gate.x1))
            if pad[1] + template.POLY_SPACE > following.x0:
                return index + 1, pad[1] + template.POLY_SPACE - following.x0

            pin = (contact - margin[0], contact + max(margin[1], area_width - margin[0]))
            self.pads[device.gate] = (contact, pad)
            self.pins[device.gate] = (pin[0], PIN_BOTTOM, pin[1], pin_top)
            if via:
                self.via_x[device.gate] = contact - VIA_SHIFT
            pin_right = pin[1]
        if pin_right + template.METAL1_SPACE > self.out_strap[0]:
            raise LayoutError("the input pins do not clear the output strap")
        self.place_centre_pad()
        return None

    def bar_groups(self):
        return [[gate] for gate in self.input_gates] + [self.centre_gates]

    def wire_inputs(self, drawing):
        top = self.top

        # pads and pins on T1
        self.input_boxes = {}
        for net, (contact, pad) in self.pads.items():
            drawing.add("poly", pad[0], top + BAR[0], pad[1], top + T1 + template.CONTACT + template.CONTACT_IN_POLY)
            drawing.add("pc", contact, top + T1, contact + template.CONTACT, top + T1 + template.CONTACT)
            self.input_boxes[net] = drawing.add("metal1", *self.pins[net])
        self.input_box = self.input_boxes[self.chain[0].gate]
        self.wire_centre(drawing)
