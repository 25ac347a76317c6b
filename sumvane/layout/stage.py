# Layout of the fundamental stage

from ..cells.stages import FUNDAMENTAL, STRIPS
from ..cells.topology import NMOS, PMOS
from . import template
from .drawing import Drawing
from .strip import Column, Gate, fingers, link, place, split
from .template import LayoutError

# NMOS rows, in nm from the cell's bottom edge. The tail node S and the drains
# are contacted on the 0.42 um tracks at 1.26 um and 1.68 um.
RAIL_PAD_ROW = template.VBN_RAIL[0] + template.CONTACT_IN_POLY
S_ROW = 1180
DRAIN_ROW = 1600
TOP_LOW = DRAIN_ROW + template.CONTACT + template.CONTACT_IN_ACTIVE
TOP_HIGH = 2090
SWITCH_FLOOR = template.PTAP[1] + template.GATE_TO_TAP
TAIL_FLOOR = RAIL_PAD_ROW + template.CONTACT + template.POLY_CONTACT_TO_ACTIVE

# Magic grows pSD 30 nm past the ptap and closes the notch over a butted
# source, so a butted contact keeps Cnt.g1 from that grown edge
BUTT_ROW = template.PTAP[1] + template.PSD_GROWTH + template.PSD_TO_NDIFF_CONTACT

# Gate bar and tracks T1 to T3, as offsets above the NMOS channel tops
BAR = (70, 200)
T1 = 140
T2 = T1 + template.CONTACT + template.METAL1_SPACE
T3 = T2 + template.CONTACT + template.METAL1_SPACE

# PMOS band
PMOS_TOP = template.NTAP[0] - template.GATE_TO_TAP
LOAD_BAR = (template.NTAP[0] - template.POLY_TO_ACTIVE - template.POLY_WIDTH,
            template.NTAP[0] - template.POLY_TO_ACTIVE)
PDIFF_CEILING = LOAD_BAR[0] - template.POLY_TO_ACTIVE
PMOS_FLOOR = template.NMOS_TO_NWELL + template.NWELL_OVER_PDIFF

# Poly line of the load gates and the YN strap, both on the stage's left edge
TIE_LINE = (template.EDGE_POLY, template.EDGE_POLY + template.POLY_WIDTH)
TIE_PAD = (template.EDGE_POLY, template.EDGE_POLY + template.PAD)
TIE_ROW = template.PTAP[1] + template.POLY_CONTACT_TO_ACTIVE
YN_STRAP = (template.EDGE_METAL1, template.EDGE_METAL1 + 260)

# A joined input takes its Via1 on the input pin, right of the gate contact,
# so the pin must be tall enough to hold the via
PIN_BOTTOM = DRAIN_ROW + template.CONTACT + template.METAL1_SPACE
JOIN_VIA_ROW = PIN_BOTTOM + template.VIA1_IN_METAL
JOIN_TOP_LOW = JOIN_VIA_ROW + template.VIA1 + template.VIA1_IN_METAL - T1 - template.CONTACT


class Deficit(LayoutError):
    """The loads need this much more room over the tail."""

    def __init__(self, amount, message):
        super().__init__(message)
        self.amount = amount


def nm(device, value_um, what):
    try:
        return template.to_nm(value_um)
    except LayoutError as error:
        raise LayoutError(f"{device.name} {what}: {error}") from None


def stage_devices(cell, stage):
    """The devices of a fundamental stage by role, checked against its strips."""
    if stage.kind != FUNDAMENTAL:
        raise LayoutError(f"{cell.name}: no layout for stage {stage.name} of kind {stage.kind!r}")
    roles = stage_roles(cell, stage)

    # the NMOS strip shares S at its joints, and the loads pull up YN and the output
    tail, switch, centre = roles["tail"], roles["input"], roles["centre"]
    shared = STRIPS[FUNDAMENTAL]["nmos"].shared
    if tail.gate != "VBN" or tail.source != "VSS" \
            or {switch.source, centre.source, tail.drain} != {stage.net(shared[0])} \
            or centre.gate != switch.drain:
        raise LayoutError(f"{cell.name}: stage {stage.name} is not a fundamental stage on one tail "
                          "(input and centre switch on S, the centre switch's gate on YN)")
    check_loads(cell, roles, switch.drain)
    return roles


def stage_roles(cell, stage):
    """The devices of a stage by the roles of its kind's strips, each drawable."""
    roles = {}
    for strip in STRIPS[stage.kind].values():
        for role in strip.roles:
            try:
                roles[role] = cell.device(stage.name, role)
            except KeyError as error:
                raise LayoutError(f"{cell.name}: no layout plan for stage {stage.name}: {error}") from None
    for device in cell.devices:
        if device.stage == stage.name and device.role not in roles:
            raise LayoutError(f"{cell.name}: no layout plan for {device.name}, whose role {device.role!r} "
                              f"is in no strip of stage {stage.name}")
    for device in roles.values():
        if device.model not in (NMOS, PMOS):
            raise LayoutError(f"{cell.name}: only {NMOS} and {PMOS} can be drawn, not {device.model}")
        if device.model == NMOS and device.bulk != "VSS":
            raise LayoutError(f"{cell.name}: {device.name} must have its bulk on VSS")
    return roles


def check_loads(cell, roles, yn):
    """Two PMOS loads from VDD with their gates on VSS, on YN and on the centre switch's drain."""
    out = roles["centre"].drain
    for load, drain in ((roles["input_load"], yn), (roles["output_load"], out)):
        if load.model != PMOS or (load.gate, load.source, load.bulk) != ("VSS", "VDD", "VDD") or load.drain != drain:
            raise LayoutError(f"{cell.name}: the loads must be two PMOS from VDD with gates on VSS, "
                              f"on {yn} and on {out}")


class StageLayout:
    """One fundamental stage at one height of its NMOS band, in the stage's own coordinates.

    place() lays the strips and the pads out, devices() draws the diffusion and
    poly, and wiring() the contacts, straps and pins.
    """

    def __init__(self, cell, stage, top, extra=0, joined=False):
        self.cell, self.stage, self.top, self.extra, self.joined = cell, stage, top, extra, joined
        roles = stage_devices(cell, stage)
        self.tail, self.switch, self.centre = roles["tail"], roles["input"], roles["centre"]
        self.yn_load, self.out_load = roles["input_load"], roles["output_load"]
        self.s, self.yn, self.out = self.tail.drain, self.switch.drain, self.centre.drain
        self.notes = {}

    # place columns

    def place(self):
        top = self.top
        if self.joined and top < JOIN_TOP_LOW:
            raise LayoutError("a joined input needs its channel tops at or above "
                              f"{template.um(JOIN_TOP_LOW)} um for the Via1 on its pin")

        # choose fingers that fit the two bands
        odd = range(1, 16, 2)
        # the topology sets the tail fingers, which its bias replica copies
        tail_parts = fingers(nm(self.tail, self.tail.w, "w"), top - TAIL_FLOOR, (self.tail.fingers,))
        switch_parts = fingers(nm(self.switch, self.switch.w, "w"), top - SWITCH_FLOOR, odd)
        centre_parts = fingers(nm(self.centre, self.centre.w, "w"), top - SWITCH_FLOOR, odd)
        if not (tail_parts and switch_parts and centre_parts):
            raise LayoutError("the NMOS fingers do not fit under the loads")
        self.fit_loads()
        self.notes.update(top=top, tail_fingers=len(tail_parts), switch_fingers=len(switch_parts),
                          centre_fingers=len(centre_parts), load_fingers=self.load_count,
                          fingers=len(tail_parts) + len(switch_parts) + len(centre_parts) + 2 * self.load_count)

        self.place_nmos(tail_parts, switch_parts, centre_parts)
        self.place_pads()
        self.place_pmos()

    def fit_loads(self):
        """The load row and finger count, checked against the PMOS band over this NMOS band."""
        top = self.top
        # the topology sets the load fingers, which the bias replica copies
        load_width = max(nm(load, load.w, "w") for load in (self.yn_load, self.out_load))
        load_count = self.out_load.fingers
        if self.yn_load.fingers != load_count or load_count not in (1, 2):
            raise LayoutError(f"no layout plan for loads of {self.yn_load.fingers} and {load_count} fingers")
        last = T3 if load_count == 2 else T2
        self.load_row = max(top + last + template.CONTACT + template.METAL1_SPACE,
                            top + PMOS_FLOOR + template.CONTACT_IN_ACTIVE)
        if PMOS_TOP - max(split(load_width, load_count)) < top + PMOS_FLOOR \
                or self.load_row + template.CONTACT + template.CONTACT_IN_ACTIVE > PDIFF_CEILING:
            raise LayoutError("the loads do not fit over the NMOS")
        self.load_count = load_count

    def switch_gate(self, device, width):
        top = self.top
        return Gate(device.gate, device.name, nm(device, device.l, "l"), top - width, top,
                    top - width - template.POLY_ENDCAP, top + BAR[1])

    # The tail gates are contacted right under the VBN rail, which crosses the
    # NMOS band, so nothing else has to pass the rail in Metal1
    def tail_gate(self, device, width):
        length = nm(device, device.l, "l")
        middle = template.snap_down(length // 2)
        pads = []
        if length < template.PAD:
            pads.append((middle - template.PAD // 2, middle + template.PAD // 2,
                         template.VBN_RAIL[0], template.VBN_RAIL[1]))
        contacts = [(middle - template.CONTACT // 2, middle + template.CONTACT // 2,
                     RAIL_PAD_ROW, RAIL_PAD_ROW + template.CONTACT)]
        return Gate(device.gate, device.name, length, self.top - width, self.top,
                    template.VBN_RAIL[0], self.top + template.POLY_ENDCAP, pads, contacts)

    def place_nmos(self, tail_parts, switch_parts, centre_parts):
        """Input switch, tail and centre switch in one strip, sharing S at the joints."""
        items = []
        for index, width in enumerate(switch_parts):
            items += [Column(self.yn if index % 2 == 0 else self.s, [DRAIN_ROW]),
                      self.switch_gate(self.switch, width)]
        self.place_strip(items, tail_parts, centre_parts)
        self.switch_gates = [gate for gate in self.gates if gate.device == self.switch.name]

    def place_strip(self, items, tail_parts, centre_parts, first_extra=0):
        """The tail and the centre switch right of the input items, and the whole strip placed.

        first_extra widens the tail's first S column.
        """
        items = list(items)
        for index, width in enumerate(tail_parts):
            items += [Column(self.s, [S_ROW], extra=first_extra if index == 0 else 0) if index % 2 == 0
                      else Column("VSS", [BUTT_ROW], BUTT_ROW), self.tail_gate(self.tail, width)]
        for index, width in enumerate(centre_parts):
            items += [Column(self.s if index % 2 == 0 else self.out, [DRAIN_ROW]),
                      self.switch_gate(self.centre, width)]
        items.append(Column(self.out, [DRAIN_ROW]))
        self.columns = [item for item in items if isinstance(item, Column)]
        for column in self.columns:
            if column.net == self.s:
                column.rows = [S_ROW]
        self.sources = [column for column in self.columns if column.butt]
        self.sources[len(self.sources) // 2].extra = self.extra
        link(items)

        # place it clear of the tie pad and out of the left edge zone
        low = self.columns[0].span()[0]
        left = TIE_PAD[1] if low < TIE_ROW + template.CONTACT + template.POLY_CONTACT_TO_ACTIVE else TIE_LINE[1]
        self.nmos_right = place(items, max(left + template.POLY_TO_ACTIVE, template.EDGE_ZONE))
        self.gates = [item for item in items if isinstance(item, Gate)]
        self.tail_gates = [gate for gate in self.gates if gate.device == self.tail.name]
        self.centre_gates = [gate for gate in self.gates if gate.device == self.centre.name]

    def columns_of(self, net):
        return [column for column in self.columns if column.net == net]

    def place_out_strap(self):
        out_column = self.columns_of(self.out)[-1]
        self.out_strap = (out_column.contact_box(DRAIN_ROW)[0] - template.METAL1_ENDCAP,
                          out_column.contact_box(DRAIN_ROW)[1] + template.METAL1_ENDCAP)

    def place_centre_pad(self):
        """The centre switch's pad on T2, left of the output strap."""
        stem = self.centre_gates[-1]
        contact = min(template.snap_down((stem.x0 + stem.x1) // 2) - template.CONTACT // 2,
                      self.out_strap[0] - template.METAL1_SPACE - template.METAL1_ENDCAP - template.CONTACT)
        self.centre_contact = contact
        self.centre_pad = (min(contact - template.CONTACT_IN_POLY, stem.x0),
                           max(contact + template.CONTACT + template.CONTACT_IN_POLY, stem.x1))

    def place_pads(self):
        """Input pad and pin on T1, the centre pad on T2, and the output strap."""
        top = self.top
        self.place_out_strap()

        # put the input pad on T1, right of the YN strap
        first = self.switch_gates[0]
        contact = max(YN_STRAP[1] + template.METAL1_SPACE + template.METAL1_ENDCAP,
                      template.snap_down((first.x0 + first.x1) // 2) - template.CONTACT // 2)
        self.input_contact = contact
        self.input_pad = (min(contact - template.CONTACT_IN_POLY, first.x0),
                          max(contact + template.CONTACT + template.CONTACT_IN_POLY, first.x1))
        if self.input_pad[1] + template.POLY_SPACE > self.tail_gates[0].x0:
            raise LayoutError("the input pad does not clear the tail")
        pin_top = top + T1 + template.CONTACT
        pin_left = contact - template.METAL1_ENDCAP
        pin_right = max(contact + template.CONTACT + template.METAL1_ENDCAP,
                        pin_left + template.snap_up(-(-template.METAL1_AREA // (pin_top - PIN_BOTTOM))))
        self.join_via = None
        self.via_x = {}
        if self.joined:
            self.join_via = contact + template.CONTACT + template.VIA1_ENDCAP
            self.via_x = {self.switch.gate: self.join_via}
            pin_right = max(pin_right, self.join_via + template.VIA1 + template.VIA1_ENDCAP)
        self.input_pin = (pin_left, PIN_BOTTOM, pin_right, pin_top)
        if pin_right + template.METAL1_SPACE > self.out_strap[0]:
            raise LayoutError("the input pin does not clear the output strap")

        self.place_centre_pad()
        if pin_left - template.METAL1_SPACE < YN_STRAP[1]:
            raise LayoutError("the input pin does not clear the YN strap")

    def place_pmos(self):
        """The loads in one strip, drains outside for one finger and inside for two, over the tail."""
        if self.load_count == 1:
            nets = [self.yn, "VDD", self.out]
        else:
            nets = ["VDD", self.yn, "VDD", self.out, "VDD"]
        items = []
        for index, load in enumerate([self.yn_load] * self.load_count + [self.out_load] * self.load_count):
            width = split(nm(load, load.w, "w"), self.load_count)[index % self.load_count]
            items += [Column(nets[index], [self.load_row]),
                      Gate("VSS", load.name, nm(load, load.l, "l"), PMOS_TOP - width, PMOS_TOP,
                           PMOS_TOP - width - template.POLY_ENDCAP, LOAD_BAR[1])]
        items.append(Column(nets[-1], [self.load_row]))
        self.load_columns = [item for item in items if isinstance(item, Column)]
        self.load_gates = [item for item in items if isinstance(item, Gate)]
        link(items)

        # centre it over the tail, left of the centre pad and the output strap
        length = place(items, 0)
        floor = template.NWELL_EDGE_CLEARANCE + template.NWELL_OVER_PDIFF
        ceiling = self.out_strap[0]
        if min(gate.poly_bottom for gate in self.load_gates) < self.centre_pad_top() + template.POLY_SPACE:
            ceiling = min(ceiling, self.centre_pad[0] - template.POLY_SPACE - self.load_gates[-1].x1)
        for column in self.load_columns:
            if column.net == self.yn or (self.load_count == 1 and column.net == "VDD"):
                ceiling = min(ceiling, self.out_strap[0] - template.METAL1_SPACE - template.METAL1_ENDCAP
                              - column.contact_box(self.load_row)[1])
        if ceiling < floor:
            raise Deficit(floor - ceiling, "the loads need more room over the tail")
        middle = (self.tail_gates[0].x0 + self.tail_gates[-1].x1) // 2
        place(items, min(max(template.snap_down(middle - length // 2), floor), template.snap_down(ceiling)))

    def centre_pad_top(self):
        return self.top + T2 + template.CONTACT + template.CONTACT_IN_POLY

    # draw diffusion and poly

    def devices(self, drawing):
        top = self.top
        for column in self.columns:
            column.draw(drawing, "ndiff", "ndc")
        for gate in self.gates:
            gate.draw(drawing, "ndiff")
        for group in self.bar_groups():
            drawing.add("poly", group[0].x0, top + BAR[0], group[-1].x1, top + BAR[1])
        for column in self.load_columns:
            column.draw(drawing, "pdiff", "pdc")
        for gate in self.load_gates:
            gate.draw(drawing, "pdiff")

    def bar_groups(self):
        """Gates joined by a poly bar over the NMOS channels: the input's fingers, the centre's."""
        return [self.switch_gates, self.centre_gates]

    # wire the stage

    def wiring(self, drawing):
        self.wire_nmos(drawing)
        self.wire_inputs(drawing)
        self.tie_loads(drawing)
        self.wire_loads(drawing)

    def wire_nmos(self, drawing):
        # strap the tail node over the tail
        s_columns = self.columns_of(self.s)
        drawing.add("metal1", s_columns[0].contact_box(S_ROW)[0] - template.METAL1_ENDCAP, S_ROW,
                    s_columns[-1].contact_box(S_ROW)[1] + template.METAL1_ENDCAP, S_ROW + template.CONTACT)

        # The tail sources cannot reach VSS across the VBN rail, so each is butted
        # to the ptap and contacted below the rail
        for column in self.sources:
            x0, x1 = column.contact_box(BUTT_ROW)
            drawing.add("metal1", x0 - template.METAL1_ENDCAP, template.VSS_RAIL[1],
                        x1 + template.METAL1_ENDCAP, BUTT_ROW + template.CONTACT)

        # join the drains on the drain row
        yn_columns = self.columns_of(self.yn)
        out_columns = self.columns_of(self.out)
        drawing.add("metal1", YN_STRAP[0], DRAIN_ROW,
                    yn_columns[-1].contact_box(DRAIN_ROW)[1] + template.METAL1_ENDCAP, DRAIN_ROW + template.CONTACT)
        drawing.add("metal1", out_columns[0].contact_box(DRAIN_ROW)[0] - template.METAL1_ENDCAP, DRAIN_ROW,
                    self.out_strap[1], DRAIN_ROW + template.CONTACT)

    def wire_inputs(self, drawing):
        top = self.top

        # input pad and pin on T1
        contact = self.input_contact
        drawing.add("poly", self.input_pad[0], top + BAR[0], self.input_pad[1],
                    top + T1 + template.CONTACT + template.CONTACT_IN_POLY)
        drawing.add("pc", contact, top + T1, contact + template.CONTACT, top + T1 + template.CONTACT)
        self.input_box = drawing.add("metal1", *self.input_pin)
        self.input_boxes = {self.switch.gate: self.input_box}
        self.wire_centre(drawing)

    def wire_centre(self, drawing):
        """The centre pad on T2, and YN up the left edge and along T2 to it."""
        top = self.top
        stem = self.centre_gates[-1]
        contact = self.centre_contact
        drawing.add("poly", stem.x0, top + BAR[1], stem.x1, top + T2 - template.CONTACT_IN_POLY)
        drawing.add("poly", self.centre_pad[0], top + T2 - template.CONTACT_IN_POLY, self.centre_pad[1],
                    top + T2 + template.CONTACT + template.CONTACT_IN_POLY)
        drawing.add("pc", contact, top + T2, contact + template.CONTACT, top + T2 + template.CONTACT)

        # run YN up the left edge and along T2 to the centre pad
        self.yn_box = drawing.add("metal1", YN_STRAP[0], DRAIN_ROW, YN_STRAP[1], top + T2 + template.CONTACT)
        drawing.add("metal1", YN_STRAP[0], top + T2, contact + template.CONTACT + template.METAL1_ENDCAP,
                    top + T2 + template.CONTACT)

    # The load gates are tied to VSS through a poly bar under the ntap and a
    # poly line down the left edge, which passes under every Metal1 wire
    def tie_loads(self, drawing):
        drawing.add("poly", TIE_LINE[0], LOAD_BAR[0], self.load_gates[-1].x1, LOAD_BAR[1])
        drawing.add("poly", TIE_LINE[0], TIE_ROW - template.CONTACT_IN_POLY, TIE_LINE[1], LOAD_BAR[1])
        drawing.add("poly", TIE_PAD[0], TIE_ROW - template.CONTACT_IN_POLY, TIE_PAD[1],
                    TIE_ROW + template.CONTACT + template.CONTACT_IN_POLY)
        tie = TIE_PAD[0] + template.CONTACT_IN_POLY
        drawing.add("pc", tie, TIE_ROW, tie + template.CONTACT, TIE_ROW + template.CONTACT)
        drawing.add("metal1", tie - template.METAL1_ENDCAP, template.VSS_RAIL[1],
                    tie + template.CONTACT + template.METAL1_ENDCAP, TIE_ROW + template.CONTACT)

    def wire_loads(self, drawing):
        """VDD up to the rail, YN down to T2, the output to its strap."""
        top, row = self.top, self.load_row
        for column in self.load_columns:
            x0, x1 = column.contact_box(row)
            x0, x1 = x0 - template.METAL1_ENDCAP, x1 + template.METAL1_ENDCAP
            if column.net == "VDD":
                drawing.add("metal1", x0, row, x1, template.VDD_RAIL[0])
            elif column.net == self.yn:
                drawing.add("metal1", x0, top + T2, x1, row + template.CONTACT)
            elif column is self.load_columns[-1]:
                drawing.add("metal1", x0, row, self.out_strap[1], row + template.CONTACT)
                out_top = row + template.CONTACT
            else:
                drawing.add("metal1", x0, top + T3, x1, row + template.CONTACT)
                drawing.add("metal1", x0, top + T3, self.out_strap[1], top + T3 + template.CONTACT)
                out_top = top + T3 + template.CONTACT
        self.output_box = drawing.add("metal1", self.out_strap[0], DRAIN_ROW, self.out_strap[1], out_top)

    # the stage on its own

    def draw(self):
        """Place and draw the stage alone; its width is the narrowest whole number of sites."""
        self.place()
        drawing = Drawing(self.stage.name)
        self.devices(drawing)
        self.device_boxes = list(drawing.boxes)
        self.wiring(drawing)
        self.wiring_boxes = drawing.boxes[len(self.device_boxes):]

        # note the drawn fingers of every device
        drawing.notes.update(self.notes)
        drawing.notes["devices"] = {}
        for gate in self.gates + self.load_gates:
            drawing.notes["devices"].setdefault(gate.device, []).append((gate.width, gate.length))

        return finish(self, drawing)

    @property
    def width(self):
        return self.drawing.width


def finish(layout, drawing):
    """Size a drawn stage from its widest layer and keep its NWell clear of the NMOS."""
    pdiff = drawing.extent({"pdiff"})
    drawing.width = template.cell_width(max(
        layout.nmos_right + template.EDGE_ZONE,
        pdiff[1] + template.NWELL_OVER_PDIFF + template.NWELL_EDGE_CLEARANCE,
        drawing.extent({"poly"})[1] + template.EDGE_POLY,
        drawing.extent({"metal1"})[1] + template.EDGE_METAL1))
    template.check_edge_zones(drawing.boxes, drawing.width)

    # the NWell over the loads keeps its distance from the NMOS
    layout.nwell_bottom = min(box.y0 for box in drawing.boxes if box.layer == "pdiff") - template.NWELL_OVER_PDIFF
    if layout.nwell_bottom < layout.top + template.NMOS_TO_NWELL:
        raise LayoutError("the NWell comes too close to the NMOS")
    layout.pdiff = pdiff
    layout.drawing = drawing
    return drawing


def narrowest(cell, stage, joined=False, vias=()):
    """The narrowest layout of a stage over every height of its NMOS band.

    A stage of one input takes a Via1 on its pin where joined; a stage of more
    inputs takes one on the pin of each net in vias.
    """
    from .gates import GateStageLayout

    def layout_at(top, extra):
        if stage.kind == FUNDAMENTAL:
            return StageLayout(cell, stage, top, extra, joined)
        return GateStageLayout(cell, stage, top, extra, vias)

    best, reasons = None, set()
    for top in range(TOP_LOW, TOP_HIGH + 1, template.GRID):
        extra, layout = 0, None
        for _ in range(4):
            try:
                layout = layout_at(top, extra)
                layout.draw()
                break
            except Deficit as error:
                extra += template.snap_up(error.amount)
                reasons.add(str(error))
                layout = None
            except LayoutError as error:
                reasons.add(str(error))
                layout = None
                break
        if layout is None:
            continue
        key = (layout.width, layout.notes["fingers"], -top)
        if best is None or key < best[0]:
            best = (key, layout)
    if best is None:
        raise LayoutError(f"{cell.name}: no height of the NMOS band fits stage {stage.name}: "
                          + "; ".join(sorted(reasons)))
    return best[1]
