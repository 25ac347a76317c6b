# Layout of a PFSCL stage

from dataclasses import dataclass

from ..cells.topology import NMOS, PMOS
from . import template as t
from .drawing import Drawing
from .strip import Column, Gate, fingers, link, place, split
from .template import LayoutError

# NMOS rows, in nm from the cell's bottom edge. The tail node S and the drains
# are contacted on the 0.42 um tracks at 1.26 um and 1.68 um.
RAIL_PAD_ROW = t.VBN_RAIL[0] + t.CONTACT_IN_POLY
S_ROW = 1180
DRAIN_ROW = 1600
TOP_LOW = DRAIN_ROW + t.CONTACT + t.CONTACT_IN_ACTIVE
TOP_HIGH = 2090
SWITCH_FLOOR = t.PTAP[1] + t.GATE_TO_TAP
TAIL_FLOOR = RAIL_PAD_ROW + t.CONTACT + t.POLY_CONTACT_TO_ACTIVE

# Magic grows pSD 30 nm past the ptap and closes the notch over a butted
# source, so a butted contact keeps Cnt.g1 from that grown edge
BUTT_ROW = t.PTAP[1] + 30 + t.PSD_TO_NDIFF_CONTACT

# Gate bar and tracks T1 to T3, as offsets above the NMOS channel tops
BAR = (70, 200)
T1 = 140
T2 = T1 + t.CONTACT + t.METAL1_SPACE
T3 = T2 + t.CONTACT + t.METAL1_SPACE

# PMOS band
PMOS_TOP = t.NTAP[0] - t.GATE_TO_TAP
LOAD_BAR = (t.NTAP[0] - t.POLY_TO_ACTIVE - t.POLY_WIDTH, t.NTAP[0] - t.POLY_TO_ACTIVE)
PDIFF_CEILING = LOAD_BAR[0] - t.POLY_TO_ACTIVE
PMOS_FLOOR = t.NMOS_TO_NWELL + t.NWELL_OVER_PDIFF

# Poly line of the load gates and the YN strap, both on the left edge
TIE_LINE = (t.EDGE_POLY, t.EDGE_POLY + t.POLY_WIDTH)
TIE_PAD = (t.EDGE_POLY, t.EDGE_POLY + t.PAD)
TIE_ROW = t.PTAP[1] + t.POLY_CONTACT_TO_ACTIVE
YN_STRAP = (t.EDGE_METAL1, t.EDGE_METAL1 + 260)


class Deficit(LayoutError):
    """The loads need this much more room over the tail."""

    def __init__(self, amount, message):
        super().__init__(message)
        self.amount = amount


@dataclass
class Stage:
    """The devices of a fundamental cell: tail, input and centre switch, two loads."""

    tail: object
    switch: object
    centre: object
    yn_load: object
    out_load: object

    @property
    def s(self):
        return self.tail.drain

    @property
    def yn(self):
        return self.switch.drain

    @property
    def out(self):
        return self.centre.drain

    @classmethod
    def of(cls, cell):
        nmos = [device for device in cell.devices if device.model == NMOS]
        pmos = [device for device in cell.devices if device.model == PMOS]
        if len(nmos) + len(pmos) != len(cell.devices):
            raise LayoutError(f"{cell.name}: only {NMOS} and {PMOS} can be drawn")
        for device in nmos:
            if device.bulk != "VSS":
                raise LayoutError(f"{cell.name}: {device.name} must have its bulk on VSS")
        tails = [device for device in nmos if device.gate == "VBN" and device.source == "VSS"]
        if len(tails) != 1:
            raise LayoutError(f"{cell.name}: no layout plan for {len(tails)} tail transistors")
        tail = tails[0]
        switches = [device for device in nmos if device is not tail and device.source == tail.drain]
        centres = [device for device in switches if any(device.gate == other.drain for other in switches)]
        inputs = [device for device in switches if device not in centres]
        if len(switches) != len(nmos) - 1 or len(centres) != 1 or len(inputs) != 1:
            raise LayoutError(f"{cell.name}: no layout plan yet for this topology "
                              "(one tail, one input switch and one centre switch)")
        switch, centre = inputs[0], centres[0]
        loads = {device.drain: device for device in pmos
                 if (device.gate, device.source, device.bulk) == ("VSS", "VDD", "VDD")}
        if len(pmos) != 2 or set(loads) != {switch.drain, centre.drain}:
            raise LayoutError(f"{cell.name}: the loads must be two PMOS from VDD with gates on VSS, "
                              f"on {switch.drain} and on {centre.drain}")
        return cls(tail, switch, centre, loads[switch.drain], loads[centre.drain])


def nm(device, value_um, what):
    try:
        return t.to_nm(value_um)
    except LayoutError as error:
        raise LayoutError(f"{device.name} {what}: {error}") from None


def plan(cell):
    """The narrowest layout of the stage over every height of the NMOS band."""
    stage = Stage.of(cell)
    for device in cell.devices:
        if nm(device, device.l, "l") < t.POLY_WIDTH or nm(device, device.w, "w") < t.ACTIVE_WIDTH:
            raise LayoutError(f"{device.name}: w={device.w} um, l={device.l} um is under the "
                              "kit's least size of 0.15 um by 0.13 um")
    best, reasons = None, set()
    for top in range(TOP_LOW, TOP_HIGH + 1, t.GRID):
        extra, drawing = 0, None
        for _ in range(4):
            try:
                drawing = draw_stage(cell, stage, top, extra)
                break
            except Deficit as error:
                extra += t.snap_up(error.amount)
                reasons.add(str(error))
            except LayoutError as error:
                reasons.add(str(error))
                break
        if drawing is None:
            continue
        key = (drawing.width, drawing.notes["fingers"], -top)
        if best is None or key < best[0]:
            best = (key, drawing)
    if best is None:
        raise LayoutError(f"{cell.name}: no height of the NMOS band fits: " + "; ".join(sorted(reasons)))
    return best[1]


def draw_stage(cell, stage, top, extra=0):
    """Draw the stage with its NMOS channel tops at one height."""
    drawing = Drawing(cell.name)

    # choose fingers that fit the two bands
    odd = range(1, 16, 2)
    # the topology sets the tail fingers, which its bias replica copies
    tail_parts = fingers(nm(stage.tail, stage.tail.w, "w"), top - TAIL_FLOOR, (stage.tail.fingers,))
    switch_parts = fingers(nm(stage.switch, stage.switch.w, "w"), top - SWITCH_FLOOR, odd)
    centre_parts = fingers(nm(stage.centre, stage.centre.w, "w"), top - SWITCH_FLOOR, odd)
    if not (tail_parts and switch_parts and centre_parts):
        raise LayoutError("the NMOS fingers do not fit under the loads")
    # the topology sets the load fingers, which the bias replica copies
    load_w = max(nm(load, load.w, "w") for load in (stage.yn_load, stage.out_load))
    load_count = stage.out_load.fingers
    if stage.yn_load.fingers != load_count or load_count not in (1, 2):
        raise LayoutError(f"no layout plan for loads of {stage.yn_load.fingers} and {load_count} fingers")
    last = T3 if load_count == 2 else T2
    load_row = max(top + last + t.CONTACT + t.METAL1_SPACE, top + PMOS_FLOOR + t.CONTACT_IN_ACTIVE)
    if PMOS_TOP - max(split(load_w, load_count)) < top + PMOS_FLOOR \
            or load_row + t.CONTACT + t.CONTACT_IN_ACTIVE > PDIFF_CEILING:
        raise LayoutError("the loads do not fit over the NMOS")
    drawing.notes.update(top=top, tail_fingers=len(tail_parts), switch_fingers=len(switch_parts),
                         centre_fingers=len(centre_parts), load_fingers=load_count,
                         fingers=len(tail_parts) + len(switch_parts) + len(centre_parts) + 2 * load_count)

    def switch_gate(device, width):
        return Gate(device.gate, device.name, nm(device, device.l, "l"), top - width, top,
                    top - width - t.POLY_ENDCAP, top + BAR[1])

    # The tail gates are contacted right under the VBN rail, which crosses the
    # NMOS band, so nothing else has to pass the rail in Metal1
    def tail_gate(device, width):
        length = nm(device, device.l, "l")
        middle = t.snap_down(length // 2)
        pads = []
        if length < t.PAD:
            pads.append((middle - t.PAD // 2, middle + t.PAD // 2, t.VBN_RAIL[0], t.VBN_RAIL[1]))
        contacts = [(middle - t.CONTACT // 2, middle + t.CONTACT // 2,
                     RAIL_PAD_ROW, RAIL_PAD_ROW + t.CONTACT)]
        return Gate(device.gate, device.name, length, top - width, top,
                    t.VBN_RAIL[0], top + t.POLY_ENDCAP, pads, contacts)

    # build the NMOS strip: input switch, tail, centre switch, sharing S at the joints
    items = []
    for index, width in enumerate(switch_parts):
        items += [Column(stage.yn if index % 2 == 0 else stage.s, [DRAIN_ROW]),
                  switch_gate(stage.switch, width)]
    for index, width in enumerate(tail_parts):
        items += [Column(stage.s, [S_ROW]) if index % 2 == 0 else Column("VSS", [BUTT_ROW], BUTT_ROW),
                  tail_gate(stage.tail, width)]
    for index, width in enumerate(centre_parts):
        items += [Column(stage.s if index % 2 == 0 else stage.out, [DRAIN_ROW]),
                  switch_gate(stage.centre, width)]
    items.append(Column(stage.out, [DRAIN_ROW]))
    columns = [item for item in items if isinstance(item, Column)]
    for column in columns:
        if column.net == stage.s:
            column.rows = [S_ROW]
    sources = [column for column in columns if column.butt]
    sources[len(sources) // 2].extra = extra
    link(items)

    # place it clear of the tie pad and out of the left edge zone
    low = columns[0].span()[0]
    left = TIE_PAD[1] if low < TIE_ROW + t.CONTACT + t.POLY_CONTACT_TO_ACTIVE else TIE_LINE[1]
    nmos_right = place(items, max(left + t.POLY_TO_ACTIVE, t.EDGE_ZONE))
    gates = [item for item in items if isinstance(item, Gate)]
    switch_gates = [gate for gate in gates if gate.device == stage.switch.name]
    tail_gates = [gate for gate in gates if gate.device == stage.tail.name]
    centre_gates = [gate for gate in gates if gate.device == stage.centre.name]
    for column in columns:
        column.draw(drawing, "ndiff", "ndc")
    for gate in gates:
        gate.draw(drawing, "ndiff")
    for group in (switch_gates, centre_gates):
        drawing.add("poly", group[0].x0, top + BAR[0], group[-1].x1, top + BAR[1])

    # strap the tail node over the tail
    s_columns = [column for column in columns if column.net == stage.s]
    drawing.add("metal1", s_columns[0].contact_box(S_ROW)[0] - t.METAL1_ENDCAP, S_ROW,
                s_columns[-1].contact_box(S_ROW)[1] + t.METAL1_ENDCAP, S_ROW + t.CONTACT)

    # The tail sources cannot reach VSS across the VBN rail, so each is butted
    # to the ptap and contacted below the rail
    for column in sources:
        x0, x1 = column.contact_box(BUTT_ROW)
        drawing.add("metal1", x0 - t.METAL1_ENDCAP, t.VSS_RAIL[1], x1 + t.METAL1_ENDCAP,
                    BUTT_ROW + t.CONTACT)

    # join the drains on the drain row
    yn_columns = [column for column in columns if column.net == stage.yn]
    out_columns = [column for column in columns if column.net == stage.out]
    drawing.add("metal1", YN_STRAP[0], DRAIN_ROW,
                yn_columns[-1].contact_box(DRAIN_ROW)[1] + t.METAL1_ENDCAP, DRAIN_ROW + t.CONTACT)
    out_strap = (out_columns[-1].contact_box(DRAIN_ROW)[0] - t.METAL1_ENDCAP,
                 out_columns[-1].contact_box(DRAIN_ROW)[1] + t.METAL1_ENDCAP)
    drawing.add("metal1", out_columns[0].contact_box(DRAIN_ROW)[0] - t.METAL1_ENDCAP, DRAIN_ROW,
                out_strap[1], DRAIN_ROW + t.CONTACT)

    # put the input pad on T1, right of the YN strap
    first = switch_gates[0]
    contact = max(YN_STRAP[1] + t.METAL1_SPACE + t.METAL1_ENDCAP,
                  t.snap_down((first.x0 + first.x1) // 2) - t.CONTACT // 2)
    pad = (min(contact - t.CONTACT_IN_POLY, first.x0), max(contact + t.CONTACT + t.CONTACT_IN_POLY, first.x1))
    if pad[1] + t.POLY_SPACE > tail_gates[0].x0:
        raise LayoutError("the input pad does not clear the tail")
    drawing.add("poly", pad[0], top + BAR[0], pad[1], top + T1 + t.CONTACT + t.CONTACT_IN_POLY)
    drawing.add("pc", contact, top + T1, contact + t.CONTACT, top + T1 + t.CONTACT)
    pin_bottom = DRAIN_ROW + t.CONTACT + t.METAL1_SPACE
    pin_top = top + T1 + t.CONTACT
    pin_left = contact - t.METAL1_ENDCAP
    pin_right = max(contact + t.CONTACT + t.METAL1_ENDCAP,
                    pin_left + t.snap_up(-(-t.METAL1_AREA // (pin_top - pin_bottom))))
    input_pin = drawing.add("metal1", pin_left, pin_bottom, pin_right, pin_top)
    if pin_right + t.METAL1_SPACE > out_strap[0]:
        raise LayoutError("the input pin does not clear the output strap")

    # put the centre switch's pad on T2, left of the output strap
    stem = centre_gates[-1]
    contact = min(t.snap_down((stem.x0 + stem.x1) // 2) - t.CONTACT // 2,
                  out_strap[0] - t.METAL1_SPACE - t.METAL1_ENDCAP - t.CONTACT)
    centre_pad = (min(contact - t.CONTACT_IN_POLY, stem.x0), max(contact + t.CONTACT + t.CONTACT_IN_POLY, stem.x1))
    drawing.add("poly", stem.x0, top + BAR[1], stem.x1, top + T2 - t.CONTACT_IN_POLY)
    drawing.add("poly", centre_pad[0], top + T2 - t.CONTACT_IN_POLY, centre_pad[1],
                top + T2 + t.CONTACT + t.CONTACT_IN_POLY)
    drawing.add("pc", contact, top + T2, contact + t.CONTACT, top + T2 + t.CONTACT)

    # run YN up the left edge and along T2 to the centre pad
    drawing.add("metal1", YN_STRAP[0], DRAIN_ROW, YN_STRAP[1], top + T2 + t.CONTACT)
    drawing.add("metal1", YN_STRAP[0], top + T2, contact + t.CONTACT + t.METAL1_ENDCAP, top + T2 + t.CONTACT)
    if pin_left - t.METAL1_SPACE < YN_STRAP[1]:
        raise LayoutError("the input pin does not clear the YN strap")

    # build the PMOS strip, drains outside for one finger and inside for two
    if load_count == 1:
        nets = [stage.yn, "VDD", stage.out]
    else:
        nets = ["VDD", stage.yn, "VDD", stage.out, "VDD"]
    pitems = []
    for index, load in enumerate([stage.yn_load] * load_count + [stage.out_load] * load_count):
        width = split(nm(load, load.w, "w"), load_count)[index % load_count]
        pitems += [Column(nets[index], [load_row]),
                   Gate("VSS", load.name, nm(load, load.l, "l"), PMOS_TOP - width, PMOS_TOP,
                        PMOS_TOP - width - t.POLY_ENDCAP, LOAD_BAR[1])]
    pitems.append(Column(nets[-1], [load_row]))
    pcolumns = [item for item in pitems if isinstance(item, Column)]
    pgates = [item for item in pitems if isinstance(item, Gate)]
    link(pitems)

    # centre it over the tail, left of the centre pad and the output strap
    strip = place(pitems, 0)
    floor = t.NWELL_EDGE_CLEARANCE + t.NWELL_OVER_PDIFF
    ceiling = out_strap[0]
    if min(gate.poly_bottom for gate in pgates) < centre_pad_top(top) + t.POLY_SPACE:
        ceiling = min(ceiling, centre_pad[0] - t.POLY_SPACE - pgates[-1].x1)
    for column in pcolumns:
        if column.net == stage.yn or (load_count == 1 and column.net == "VDD"):
            ceiling = min(ceiling, out_strap[0] - t.METAL1_SPACE - t.METAL1_ENDCAP
                          - column.contact_box(load_row)[1])
    if ceiling < floor:
        raise Deficit(floor - ceiling, "the loads need more room over the tail")
    middle = (tail_gates[0].x0 + tail_gates[-1].x1) // 2
    place(pitems, min(max(t.snap_down(middle - strip // 2), floor), t.snap_down(ceiling)))
    for column in pcolumns:
        column.draw(drawing, "pdiff", "pdc")
    for gate in pgates:
        gate.draw(drawing, "pdiff")

    # The load gates are tied to VSS through a poly bar under the ntap and a
    # poly line down the left edge, which passes under every Metal1 wire
    drawing.add("poly", TIE_LINE[0], LOAD_BAR[0], pgates[-1].x1, LOAD_BAR[1])
    drawing.add("poly", TIE_LINE[0], TIE_ROW - t.CONTACT_IN_POLY, TIE_LINE[1], LOAD_BAR[1])
    drawing.add("poly", TIE_PAD[0], TIE_ROW - t.CONTACT_IN_POLY, TIE_PAD[1],
                TIE_ROW + t.CONTACT + t.CONTACT_IN_POLY)
    tie = TIE_PAD[0] + t.CONTACT_IN_POLY
    drawing.add("pc", tie, TIE_ROW, tie + t.CONTACT, TIE_ROW + t.CONTACT)
    drawing.add("metal1", tie - t.METAL1_ENDCAP, t.VSS_RAIL[1], tie + t.CONTACT + t.METAL1_ENDCAP,
                TIE_ROW + t.CONTACT)

    # wire the loads: VDD up to the rail, YN down to T2, the output to its strap
    for column in pcolumns:
        x0, x1 = column.contact_box(load_row)
        x0, x1 = x0 - t.METAL1_ENDCAP, x1 + t.METAL1_ENDCAP
        if column.net == "VDD":
            drawing.add("metal1", x0, load_row, x1, t.VDD_RAIL[0])
        elif column.net == stage.yn:
            drawing.add("metal1", x0, top + T2, x1, load_row + t.CONTACT)
        elif column is pcolumns[-1]:
            drawing.add("metal1", x0, load_row, out_strap[1], load_row + t.CONTACT)
            out_top = load_row + t.CONTACT
        else:
            drawing.add("metal1", x0, top + T3, x1, load_row + t.CONTACT)
            drawing.add("metal1", x0, top + T3, out_strap[1], top + T3 + t.CONTACT)
            out_top = top + T3 + t.CONTACT
    output_pin = drawing.add("metal1", out_strap[0], DRAIN_ROW, out_strap[1], out_top)

    # note the drawn fingers of every device
    drawing.notes["devices"] = {}
    for gate in gates + pgates:
        drawing.notes["devices"].setdefault(gate.device, []).append((gate.width, gate.length))

    # size the cell from the widest layer
    pdiff = drawing.extent({"pdiff"})
    width = t.cell_width(max(nmos_right + t.EDGE_ZONE,
                             pdiff[1] + t.NWELL_OVER_PDIFF + t.NWELL_EDGE_CLEARANCE,
                             drawing.extent({"poly"})[1] + t.EDGE_POLY,
                             drawing.extent({"metal1"})[1] + t.EDGE_METAL1))
    drawing.width = width
    t.check_edge_zones(drawing.boxes, width)

    # draw the wells, taps and rails of the row template
    nwell_bottom = min(box.y0 for box in drawing.boxes if box.layer == "pdiff") - t.NWELL_OVER_PDIFF
    if nwell_bottom < top + t.NMOS_TO_NWELL:
        raise LayoutError("the NWell comes too close to the NMOS")
    drawing.add("nwell", pdiff[0] - t.NWELL_OVER_PDIFF, nwell_bottom, pdiff[1] + t.NWELL_OVER_PDIFF,
                t.NWELL_TOP)
    drawing.add("nwell", -t.NWELL_OVERHANG, t.NWELL_BAND_BOTTOM, width + t.NWELL_OVERHANG, t.NWELL_TOP)
    drawing.add("psd", 0, t.PTAP[0], width, t.PTAP[1])
    drawing.add("nsd", 0, t.NTAP[0], width, t.NTAP[1])
    for site in range(width // t.SITE_WIDTH):
        x = site * t.SITE_WIDTH + t.TAP_CONTACT_X
        # leave out a ptap contact within 90 nm of a butted source (Cnt.g2)
        if not any(x < tab[1] + t.PSD_TO_NDIFF_CONTACT and tab[0] - t.PSD_TO_NDIFF_CONTACT < x + t.CONTACT
                   for tab in (column.tab for column in sources)):
            drawing.add("psc", x, -t.CONTACT // 2, x + t.CONTACT, t.CONTACT // 2)
        drawing.add("nsc", x, t.ROW_HEIGHT - t.CONTACT // 2, x + t.CONTACT, t.ROW_HEIGHT + t.CONTACT // 2)
    rails = {"VSS": t.VSS_RAIL, "VDD": t.VDD_RAIL, "VBN": t.VBN_RAIL}
    rails = {name: drawing.add("metal1", 0, y0, width, y1) for name, (y0, y1) in rails.items()}

    # label the ports in the schematic's order
    ports = {stage.switch.gate: (input_pin, "input", "signal", ""),
             stage.out: (output_pin, "output", "signal", ""),
             "VBN": (rails["VBN"], "input", "signal", "abutment"),
             "VDD": (rails["VDD"], "inout", "power", "abutment"),
             "VSS": (rails["VSS"], "inout", "ground", "abutment")}
    if set(ports) != set(cell.ports):
        raise LayoutError(f"{cell.name}: ports {' '.join(cell.ports)} are not the drawn "
                          f"{' '.join(sorted(ports))}")
    for index, name in enumerate(cell.ports, start=1):
        box, direction, use, shape = ports[name]
        drawing.port(name, index, box, direction, use, shape)
    return drawing


def centre_pad_top(top):
    return top + T2 + t.CONTACT + t.CONTACT_IN_POLY
