# Layout of the latch stages

from dataclasses import dataclass

from ..cells.stages import LATCH, LATCH_CLEAR, LATCH_CLEAR_CLOSED
from ..cells.topology import NMOS, PMOS
from . import metal2, template
from .drawing import Drawing
from .stage import (BUTT_ROW, DRAIN_ROW, LOAD_BAR, PMOS_FLOOR, PMOS_TOP, PDIFF_CEILING, S_ROW, SWITCH_FLOOR,
                    T1, TAIL_FLOOR, TIE_PAD, TOP_HIGH, TOP_LOW, StageLayout, finish, nm)
from .strip import Column, Gate, fingers, link, place, split
from .template import LayoutError

# Roles of the NMOS strip, left to right, from the net at its left end. The
# clock pair and the caps sit at the ends of the tail, so that S stays one
# strap; every net but S and SS is wired on Metal2 from Metal1 stubs.
TAIL = "tail"
ORDERS = {
    LATCH: ("Y", ("hold", "open", TAIL, "cap_yn", "cap_y", "close", "keep_yn", "input", "centre", "keep_y")),
    LATCH_CLEAR_CLOSED: ("Y", ("hold", "open", TAIL, "cap_yn", "cap_y", "close", "keep_yn", "input", "centre",
                               "keep_y", "clear_closed")),
    LATCH_CLEAR: ("Y", ("hold", "open", TAIL, "cap_yn", "cap_y", "close", "keep_yn", "input", "centre", "keep_y",
                        "clear_closed", "clear_open")),
}

# Storage-node spacing of the project's hardening rule H4
STORAGE_SPACE = 1000

# A Metal1 stub is as wide as a Via1 and its enclosure, and keeps M1.b from
# the stubs of the neighbouring gates
STUB = template.VIA1 + 2 * template.VIA1_IN_METAL
STUB_LEVELS = (0, 1, 2)
DRAIN_LEVELS = (metal2.LOWEST, *STUB_LEVELS)
# A Via1 under the pin row has its end caps at the sides, so that its Metal1
# keeps M1.b from the S row
LOW_VIA = template.VIA1 + 2 * template.VIA1_ENDCAP
PAD_HALF = template.PAD // 2
PIN_HEIGHT = template.snap_up(-(-template.METAL1_AREA // STUB))


@dataclass
class Terminal:
    """Where a net leaves the stage: a Metal1 stub at x0..x1 over its base y0..y1, in stage coordinates."""

    net: str
    x0: int
    x1: int
    y0: int
    y1: int
    levels: tuple = STUB_LEVELS


def latch_roles(cell, stage):
    """The devices of a latch stage by role, each an NMOS on VSS or a PMOS load."""
    if stage.kind not in ORDERS:
        raise LayoutError(f"{cell.name}: no layout for stage {stage.name} of kind {stage.kind!r}")
    roles = {}
    for device in cell.devices:
        if device.stage != stage.name:
            continue
        if device.role in roles:
            raise LayoutError(f"{cell.name}: stage {stage.name} has two devices of role {device.role!r}")
        roles[device.role] = device
    wanted = set(ORDERS[stage.kind][1]) | {"input_load", "output_load"}
    missing = sorted(wanted - set(roles))
    extra = sorted(set(roles) - wanted)
    if missing:
        raise LayoutError(f"{cell.name}: stage {stage.name} has no device of role {', '.join(missing)}")
    if extra:
        raise LayoutError(f"{cell.name}: no layout plan for role {', '.join(extra)} in stage {stage.name}")
    for role, device in roles.items():
        model = PMOS if role.endswith("_load") else NMOS
        if device.model != model:
            raise LayoutError(f"{cell.name}: {device.name} must be {model}, not {device.model}")
        if model == NMOS and device.bulk != "VSS":
            raise LayoutError(f"{cell.name}: {device.name} must have its bulk on VSS")
        if model == PMOS and (device.gate, device.source, device.bulk) != ("VSS", "VDD", "VDD"):
            raise LayoutError(f"{cell.name}: the load {device.name} must be a PMOS from VDD with its gate on VSS")
    tail = roles[TAIL]
    if tail.gate != "VBN" or tail.source != "VSS":
        raise LayoutError(f"{cell.name}: the tail {tail.name} must sit between VSS and S with its gate on VBN")
    return roles


def strip_nets(roles, start, order):
    """The net of every column, left to right, walking the order from its start net."""
    nets = [start]
    for role in order:
        device = roles[role]
        if role == TAIL:
            if nets[-1] != device.drain:
                raise LayoutError(f"the tail {device.name} does not continue the strip at {nets[-1]}")
            continue
        if nets[-1] == device.source:
            nets.append(device.drain)
        elif nets[-1] == device.drain:
            nets.append(device.source)
        else:
            raise LayoutError(f"{device.name} does not continue the strip at {nets[-1]}")
    return nets


def storage_space(boxes, yn, y):
    """The least distance between any diffusion of YN and any of Y, from (net, box) pairs."""
    first = [box for net, box in boxes if net == yn]
    second = [box for net, box in boxes if net == y]
    if not first or not second:
        raise LayoutError(f"no diffusion of {yn if not first else y} to measure the storage spacing on")
    best = None
    for a in first:
        for b in second:
            dx = max(a.x0 - b.x1, b.x0 - a.x1, 0)
            dy = max(a.y0 - b.y1, b.y0 - a.y1, 0)
            distance = (dx * dx + dy * dy) ** 0.5
            best = distance if best is None else min(best, distance)
    return best


class LatchLayout:
    """A latch stage at one height of its NMOS band, in the stage's own coordinates.

    The terminals of every net but S, SS and the rails are Metal1 stubs that
    the cell extends to their Via1 once Metal2 is assigned.
    """

    def __init__(self, cell, stage, top):
        self.cell, self.stage, self.top = cell, stage, top
        self.roles = latch_roles(cell, stage)
        start, self.order = ORDERS[stage.kind]
        self.tail = self.roles[TAIL]
        self.s = self.tail.drain
        self.closed_side = self.roles["close"].drain
        self.yn = self.roles["input"].drain
        self.out = self.roles["centre"].drain
        self.nets = strip_nets(self.roles, stage.output if start == "Y" else stage.net(start), self.order)
        self.notes = {}

    # place columns

    def place(self):
        top = self.top
        tail_parts = fingers(nm(self.tail, self.tail.w, "w"), top - TAIL_FLOOR, (self.tail.fingers,))
        if not tail_parts:
            raise LayoutError("the tail fingers do not fit under the loads")
        for role in self.order:
            device = self.roles[role]
            if role != TAIL and nm(device, device.w, "w") > top - SWITCH_FLOOR:
                raise LayoutError(f"{device.name} does not fit the NMOS band in one finger")
        self.fit_loads()

        # lay the strip out, then widen the columns that keep stubs or storage nodes apart
        widen = {}
        for _ in range(3):
            self.place_nmos(tail_parts, widen)
            want = self.column_needs()
            if all(column.width >= need for column, need in zip(self.columns, want)):
                break
            for index, (column, need) in enumerate(zip(self.columns, want)):
                if column.width < need:
                    widen[index] = widen.get(index, 0) + need - column.width
        else:
            raise LayoutError("the latch columns do not settle")
        self.notes.update(top=top, tail_fingers=len(tail_parts),
                          fingers=len(tail_parts) + len(self.order) - 1 + 2 * self.load_count)
        self.place_pmos()

    def fit_loads(self):
        loads = (self.roles["input_load"], self.roles["output_load"])
        count = loads[0].fingers
        if loads[1].fingers != count or count not in (1, 2):
            raise LayoutError(f"no layout plan for loads of {loads[0].fingers} and {loads[1].fingers} fingers")
        width = max(nm(load, load.w, "w") for load in loads)
        bottom = PMOS_TOP - max(split(width, count))
        self.load_row = max(self.top + PMOS_FLOOR + template.CONTACT_IN_ACTIVE, bottom + template.CONTACT_IN_ACTIVE)
        if bottom < self.top + PMOS_FLOOR \
                or self.load_row + template.CONTACT + template.CONTACT_IN_ACTIVE > PDIFF_CEILING:
            raise LayoutError("the loads do not fit over the NMOS")
        self.load_count = count

    def switch_gate(self, device):
        """A switch or capacitor finger with its pad and contact on T1."""
        top, length = self.top, nm(device, device.l, "l")
        width = nm(device, device.w, "w")
        middle = template.snap_down(length // 2)
        row = top + T1
        pad = (middle - PAD_HALF, middle + PAD_HALF, top + template.POLY_TO_ACTIVE,
               row + template.CONTACT + template.CONTACT_IN_POLY)
        contact = (middle - template.CONTACT // 2, middle + template.CONTACT // 2, row, row + template.CONTACT)
        return Gate(device.gate, device.name, length, top - width, top, top - width - template.POLY_ENDCAP,
                    pad[3], [pad], [contact])

    def place_nmos(self, tail_parts, widen):
        items = []
        nets = iter(self.nets)
        net = next(nets)
        for role in self.order:
            if role == TAIL:
                for index, width in enumerate(tail_parts):
                    items += [Column(self.s if index % 2 == 0 else "VSS",
                                     [S_ROW] if index % 2 == 0 else [BUTT_ROW], 0 if index % 2 == 0 else BUTT_ROW),
                              StageLayout.tail_gate(self, self.tail, width)]
                continue
            items += [Column(net, []), self.switch_gate(self.roles[role])]
            net = next(nets)
        items.append(Column(net, []))
        self.columns = [item for item in items if isinstance(item, Column)]
        for index, column in enumerate(self.columns):
            column.rows = [BUTT_ROW] if column.net == "VSS" else \
                [S_ROW] if column.net in (self.s, self.closed_side) else [DRAIN_ROW]
            column.extra = widen.get(index, 0)
        self.sources = [column for column in self.columns if column.butt]
        link(items)

        # place it clear of the tie pad and out of the left edge zone
        left = TIE_PAD[1] + template.POLY_TO_ACTIVE
        self.nmos_right = place(items, max(left, template.EDGE_ZONE))
        self.gates = [item for item in items if isinstance(item, Gate)]
        self.tail_gates = [gate for gate in self.gates if gate.device == self.tail.name]
        self.stub_gates = [gate for gate in self.gates if gate.device != self.tail.name]

    def stubbed(self, column):
        return column.net not in (self.s, self.closed_side, "VSS")

    def column_needs(self):
        """The least width of each column: stubs apart from the Via1 landings of the gate stubs beside them, and H4."""
        needs = []
        for index, column in enumerate(self.columns):
            need = 0
            if self.stubbed(column):
                overhang = max([0] + [(LOW_VIA - gate.length) // 2 for gate in (column.left, column.right)
                                      if gate is not None and gate in self.stub_gates])
                need = LOW_VIA + 2 * (template.METAL1_SPACE + overhang)
            # a column between a YN and a Y column keeps the two storage nodes apart
            if 0 < index < len(self.columns) - 1:
                pair = {self.columns[index - 1].net, self.columns[index + 1].net}
                if pair == {self.yn, self.out}:
                    need = max(need, STORAGE_SPACE - column.left.length - column.right.length)
            needs.append(template.snap_up(need))
        return needs

    def place_pmos(self):
        """The loads in one strip over the middle of the tail, drains inside."""
        loads = (self.roles["input_load"], self.roles["output_load"])
        count = self.load_count
        nets = [self.yn, "VDD", self.out] if count == 1 else ["VDD", self.yn, "VDD", self.out, "VDD"]
        items = []
        for index, load in enumerate([loads[0]] * count + [loads[1]] * count):
            width = split(nm(load, load.w, "w"), count)[index % count]
            items += [Column(nets[index], [self.load_row]),
                      Gate("VSS", load.name, nm(load, load.l, "l"), PMOS_TOP - width, PMOS_TOP,
                           PMOS_TOP - width - template.POLY_ENDCAP, LOAD_BAR[1])]
        items.append(Column(nets[-1], [self.load_row]))
        self.load_columns = [item for item in items if isinstance(item, Column)]
        self.load_gates = [item for item in items if isinstance(item, Gate)]
        link(items)
        length = place(items, 0)
        floor = template.NWELL_EDGE_CLEARANCE + template.NWELL_OVER_PDIFF
        middle = (self.tail_gates[0].x0 + self.tail_gates[-1].x1) // 2
        place(items, max(template.snap_down(middle - length // 2), floor))

    # draw

    def devices(self, drawing):
        for column in self.columns:
            column.draw(drawing, "ndiff", "ndc")
        for gate in self.gates:
            gate.draw(drawing, "ndiff")
        for column in self.load_columns:
            column.draw(drawing, "pdiff", "pdc")
        for gate in self.load_gates:
            gate.draw(drawing, "pdiff")

    def stub(self, net, x0, x1, y0, y1, levels=STUB_LEVELS):
        self.terminals.append(Terminal(net, x0, x1, y0, y1, levels))
        return self.terminals[-1]

    def wiring(self, drawing):
        self.terminals = []
        endcap = template.METAL1_ENDCAP

        # S strap over the tail, SS along the S row under the drains
        s_columns = [column for column in self.columns if column.net == self.s]
        ss_columns = [column for column in self.columns if column.net == self.closed_side]
        if s_columns[-1].x0 > ss_columns[0].x0:
            raise LayoutError(f"{self.closed_side} lies among the {self.s} columns, and both run on the S row")
        for found in (s_columns, ss_columns):
            drawing.add("metal1", found[0].contact_box(S_ROW)[0] - endcap, S_ROW,
                        found[-1].contact_box(S_ROW)[1] + endcap, S_ROW + template.CONTACT)

        # tail sources butted to the ptap
        for column in self.sources:
            x0, x1 = column.contact_box(BUTT_ROW)
            drawing.add("metal1", x0 - endcap, template.VSS_RAIL[1], x1 + endcap, BUTT_ROW + template.CONTACT)

        # a stub on every drain column
        self.column_stubs = {}
        for column in self.columns:
            if self.stubbed(column):
                x0, x1 = column.contact_box(DRAIN_ROW)
                middle = (x0 + x1) // 2
                terminal = self.stub(column.net, middle - STUB // 2, middle + STUB // 2, DRAIN_ROW - endcap,
                                     DRAIN_ROW - endcap + PIN_HEIGHT, DRAIN_LEVELS)
                self.column_stubs.setdefault(column.net, []).append(
                    drawing.add("metal1", terminal.x0, terminal.y0, terminal.x1, terminal.y1))

        # a stub on every gate contact; an input that no other stage drives is a pin of its own
        self.input_boxes = {}
        row = self.top + T1
        for gate in self.stub_gates:
            x0, x1, _, _ = gate.contacts[0]
            middle = gate.x0 + (x0 + x1) // 2
            y1 = max(row + template.CONTACT + endcap, row - endcap + PIN_HEIGHT)
            terminal = self.stub(gate.net, middle - STUB // 2, middle + STUB // 2, row - endcap, y1, DRAIN_LEVELS)
            box = drawing.add("metal1", terminal.x0, terminal.y0, terminal.x1, terminal.y1)
            if gate.net in self.stage.inputs:
                self.input_boxes.setdefault(gate.net, box)

        self.tie_loads(drawing)
        self.wire_loads(drawing)
        self.output_box = self.column_stubs[self.out][0]
        self.yn_box = self.column_stubs[self.yn][0]

    # the load gates are tied to VSS as in the fundamental stage
    tie_loads = StageLayout.tie_loads

    def wire_loads(self, drawing):
        """VDD up to the rail; YN and the output are stubs down to their Metal2."""
        row, endcap = self.load_row, template.METAL1_ENDCAP
        for column in self.load_columns:
            x0, x1 = column.contact_box(row)
            if column.net == "VDD":
                drawing.add("metal1", x0 - endcap, row, x1 + endcap, template.VDD_RAIL[0])
                continue
            middle = (x0 + x1) // 2
            terminal = self.stub(column.net, middle - STUB // 2, middle + STUB // 2,
                                 row + template.CONTACT + endcap - PIN_HEIGHT, row + template.CONTACT + endcap,
                                 DRAIN_LEVELS)
            drawing.add("metal1", terminal.x0, terminal.y0, terminal.x1, terminal.y1)

    def landings(self, net):
        """The stubs of a net, each a Metal2 landing on any of the stub levels."""
        return [terminal for terminal in self.terminals if terminal.net == net]

    def draw(self):
        self.place()
        drawing = Drawing(self.stage.name)
        self.devices(drawing)
        self.device_boxes = list(drawing.boxes)
        self.wiring(drawing)
        self.wiring_boxes = drawing.boxes[len(self.device_boxes):]

        drawing.notes.update(self.notes)
        drawing.notes["devices"] = {}
        for gate in self.gates + self.load_gates:
            drawing.notes["devices"].setdefault(gate.device, []).append((gate.width, gate.length))

        # storage nodes apart (H4)
        diffusion = [(column.net, box) for column in self.columns + self.load_columns
                     for box in column_boxes(column, self)]
        self.storage_space = storage_space(diffusion, self.yn, self.out)
        if self.storage_space < STORAGE_SPACE:
            raise LayoutError(f"the storage nodes {self.yn} and {self.out} are {self.storage_space:.0f} nm apart, "
                              f"under {STORAGE_SPACE} nm")
        drawing.notes["storage_space"] = self.storage_space

        return finish(self, drawing)

    width = StageLayout.width


def column_boxes(column, layout):
    """The diffusion boxes that one column draws."""
    drawing = Drawing("column")
    column.draw(drawing, "pdiff" if column in layout.load_columns else "ndiff", "ndc")
    return [box for box in drawing.boxes if box.layer in ("ndiff", "pdiff")]


def narrowest(cell, stage):
    """The narrowest layout of a latch stage over every height of its NMOS band."""
    best, reasons = None, set()
    for top in range(TOP_LOW, TOP_HIGH + 1, template.GRID):
        try:
            layout = LatchLayout(cell, stage, top)
            layout.draw()
        except LayoutError as error:
            reasons.add(str(error))
            continue
        key = (layout.width, -top)
        if best is None or key < best[0]:
            best = (key, layout)
    if best is None:
        raise LayoutError(f"{cell.name}: no height of the NMOS band fits stage {stage.name}: "
                          + "; ".join(sorted(reasons)))
    return best[1]
