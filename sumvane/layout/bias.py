# Layout of the bias cell

from dataclasses import dataclass, field

from ..cells.bias import REPLICA_ROLES
from ..cells.topology import NMOS, PMOS, RPPD, Device, Resistor
from . import template
from .drawing import Drawing
from .cell import taps_and_rails
from .stage import BUTT_ROW, RAIL_PAD_ROW, TAIL_FLOOR, TIE_ROW, nm
from .strip import Column, Gate, link, place, split
from .template import LayoutError

STAGE = "bias"

# Divider bars from the bottom up, each with the nets of its left and right heads
RESISTORS = (("divider_bottom", "MID", "VSS"),
             ("divider_middle", "MID", "REF"),
             ("divider_top", "VDD", "REF"))

# Strips from left to right: band, first column net, roles, and how each role's gate is contacted.
# A role of the replica stands for its device in every unit stack, so the replica loads share
# their VDD columns in one strip.
# Gate styles: rail (poly to a contact under the VBN rail), top (contact over an NMOS channel),
# bottom (contact under a PMOS channel), vdd (poly up to the VDD rail), vss (poly down to the ptap).
PMOS_STRIPS = (
    ("VDD", (("startup_pullup", "vss"),)),
    ("VDD", (("replica_load", "vss"),)),
    ("VBN", (("copy_b", "bottom"), ("diode_b", "bottom"))),
    ("NM", (("copy_a", "bottom"), ("diode_a", "bottom"))),
)
NMOS_STRIPS = (
    ("DA", (("pair_reference", "top"), ("pair_replica", "top"))),
    ("TO", (("amplifier_tail", "rail"),)),
    ("NM", (("mirror_diode", "top"), ("mirror_output", "top"), ("startup_kick", "top"))),
    ("SU", (("startup_sense", "rail"),)),
)
CAPACITOR = "vbn_capacitor"

# Unit stacks of the replica after the NMOS strips, from their shared output down. Stacks
# go in pairs, each pair in one strip mirrored about its R column; an odd last stack
# starts its own strip on R.
REPLICA_OUTPUT = "R"
REPLICA_STACK = (("replica_upper", "vdd"), ("replica_lower", "vdd"), ("replica_tail", "rail"))

# Metal2 tracks by net, bottom up; a strap takes a Via1 where its net's track crosses it
TRACKS = ("NM", "DB", "SU", "R", "REF")
# Nets joined by a Metal1 bar just over the VBN rail, as is the tail node of every replica
# stack; the other columns of their strips take their contacts one row higher
LOW_BARS = ("TO", "DA")
RAIL_NETS = ("VDD", "VBN")

# Bands, in nm from the cell's bottom edge. NMOS channels start over the VBN rail's gate pads.
NMOS_BOTTOM = 1100
NMOS_CEILING = template.PTAP[1] + template.TAP_REACH
PMOS_TOP = template.NTAP[0] - template.GATE_TO_TAP
STRAP_FLOOR = template.VBN_RAIL[1] + template.METAL1_SPACE
LOW_ROW = STRAP_FLOOR + template.METAL1_ENDCAP
RAISED_ROW = LOW_ROW + template.CONTACT + template.METAL1_SPACE + template.METAL1_ENDCAP
ROW_PITCH = template.CONTACT + template.RULES["Cnt.b"]
TRACK_BOTTOM = STRAP_FLOOR + template.VIA1_ENDCAP
TRACK_PITCH = template.VIA1 + 2 * template.VIA1_IN_METAL + template.RULES["M2.b"]
VDD_GATE_ROW = template.NTAP[0] - template.POLY_CONTACT_TO_ACTIVE - template.CONTACT

# Divider bars. The contacts sit exactly Rppd.c past the body, and the body keeps its
# SalBlock's extension and space (Sal.c + Sal.d) from unrelated poly and diffusion.
RPPD_WIDTH = template.RULES["Rppd.a"]
RPPD_CONTACT_GAP = template.RULES["Rppd.c"]
RPPD_HEAD = RPPD_CONTACT_GAP + template.CONTACT + template.CONTACT_IN_POLY
RPPD_SPACE = template.RULES["Sal.c"] + template.RULES["Sal.d"]
RPPD_IMPLANT = max(template.RULES["Rppd.b"], template.RULES["Rsil.e"])
EXTBLOCK_TO_PSD = template.RULES["EXT.c"]
# The lowest bar's contacts sit at its top edge, clear of the VBN rail
BAR_BOTTOM = STRAP_FLOOR + template.CONTACT + template.CONTACT_IN_POLY - RPPD_WIDTH

# Gap between islands. The margin keeps the divider's EXTBlock more than EXT.c from a
# neighbour's pSD, which kit cells draw out to their edges.
ISLAND_GAP = 600
EDGE_MARGIN = 1000

# GDS layers that Magic leaves off rppd
PSD_GDS = (14, 0)
EXTBLOCK_GDS = (111, 0)


@dataclass(frozen=True)
class Stack:
    """One unit stack of the replica and its own inner nets."""

    load: Device
    upper: Device
    lower: Device
    tail: Device
    middle: str
    foot: str

    def device(self, role):
        return dict(zip(REPLICA_ROLES, (self.load, self.upper, self.lower, self.tail)))[role]


@dataclass
class Island:
    band: str
    items: list
    columns: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    styles: dict = field(default_factory=dict)
    right: int = 0


def other(device, net):
    """The far end of a device's channel from net."""
    return device.source if device.drain == net else device.drain


def bias_devices(cell):
    """The cell's devices by role and the replica's unit stacks, every one placed by the plan exactly once."""
    roles = [role for _, strip in PMOS_STRIPS + NMOS_STRIPS for role, _ in strip
             if role not in REPLICA_ROLES] + [CAPACITOR]
    divider = [role for role, _, _ in RESISTORS]
    found = {}
    for role in roles + divider:
        matches = [device for device in cell.devices if device.role == role]
        if len(matches) != 1:
            raise LayoutError(f"{cell.name}: no layout plan for {len(matches)} devices of role {role!r}")
        found[role] = matches[0]
    for device in cell.devices:
        if device.stage != STAGE:
            raise LayoutError(f"{cell.name}: no layout plan for {device.name}, which is not in stage {STAGE}")
        if device.role not in found and device.role not in REPLICA_ROLES:
            raise LayoutError(f"{cell.name}: no layout plan for {device.name}, whose role {device.role!r} "
                              "the bias plan does not place")
    replica = [device for device in cell.devices if device.role in REPLICA_ROLES]
    for device in [found[role] for role in roles] + replica:
        if not isinstance(device, Device) or device.model not in (NMOS, PMOS):
            raise LayoutError(f"{cell.name}: {device.name} must be {NMOS} or {PMOS}")
        if device.bulk != ("VSS" if device.model == NMOS else "VDD"):
            raise LayoutError(f"{cell.name}: {device.name} has its bulk on {device.bulk}")
        if nm(device, device.l, "l") < template.POLY_WIDTH or nm(device, device.w, "w") < template.ACTIVE_WIDTH:
            raise LayoutError(f"{device.name}: w={device.w} um, l={device.l} um is under the kit's least size")
    for role, left, right in RESISTORS:
        device = found[role]
        if not isinstance(device, Resistor) or device.model != RPPD or device.bulk != "VSS":
            raise LayoutError(f"{cell.name}: {device.name} must be an {RPPD} bar over VSS")
        if {device.plus, device.minus} != {left, right}:
            raise LayoutError(f"{cell.name}: {device.name} joins {device.plus} and {device.minus}, where the "
                              f"plan draws {left} and {right}")
        if nm(device, device.w, "w") != RPPD_WIDTH:
            raise LayoutError(f"{device.name}: the plan draws rppd bars 0.5 um wide, not {device.w} um")
    return found, replica_stacks(cell)


def replica_stacks(cell):
    """The replica's unit stacks in the order of their upper switches, each traced from R down to VSS."""
    load_role, upper_role, lower_role, tail_role = REPLICA_ROLES
    by_role = {role: [device for device in cell.devices if device.role == role] for role in REPLICA_ROLES}
    counts = {role: len(devices) for role, devices in by_role.items()}
    if not by_role[upper_role] or len(set(counts.values())) != 1:
        raise LayoutError(f"{cell.name}: no layout plan for a replica of " + ", ".join(
            f"{count} {role}" for role, count in counts.items()) + "; each unit stack needs one of each")
    for device in by_role[upper_role] + by_role[load_role]:
        if REPLICA_OUTPUT not in (device.drain, device.source):
            raise LayoutError(f"{cell.name}: {device.name} is not on the replica's output {REPLICA_OUTPUT}")
    for load in by_role[load_role]:
        if {load.drain, load.source} != {REPLICA_OUTPUT, "VDD"}:
            raise LayoutError(f"{cell.name}: the replica load {load.name} must pull {REPLICA_OUTPUT} up from VDD")

    # trace each stack down its inner nets
    stacks = []
    for load, upper in zip(by_role[load_role], by_role[upper_role]):
        middle = other(upper, REPLICA_OUTPUT)
        lowers = [device for device in by_role[lower_role] if middle in (device.drain, device.source)]
        if len(lowers) != 1:
            raise LayoutError(f"{cell.name}: {upper.name} meets {len(lowers)} lower switches on {middle}, not one")
        foot = other(lowers[0], middle)
        tails = [device for device in by_role[tail_role] if foot in (device.drain, device.source)]
        if len(tails) != 1:
            raise LayoutError(f"{cell.name}: {lowers[0].name} meets {len(tails)} tails on {foot}, not one")
        if other(tails[0], foot) != "VSS":
            raise LayoutError(f"{cell.name}: the replica tail {tails[0].name} must sink {foot} to VSS")
        stacks.append(Stack(load, upper, lowers[0], tails[0], middle, foot))

    # keep each stack's inner nets its own
    for stack in stacks:
        for net, pair in ((stack.middle, {stack.upper.name, stack.lower.name}),
                          (stack.foot, {stack.lower.name, stack.tail.name})):
            touching = {device.name for device in cell.devices if net in device.terminals}
            if touching != pair:
                raise LayoutError(f"{cell.name}: the inner net {net} of a replica stack reaches "
                                  + " ".join(sorted(touching)) + f", not only {' '.join(sorted(pair))}")
    return stacks


class BiasLayout:
    """Divider bars, PMOS mirrors and loads, the NMOS strips and the capacitor, left to right."""

    STEPS = ("place_divider", "place_pmos", "place_nmos", "place_capacitor", "draw_devices",
             "wire_divider", "wire_strips", "wire_tracks", "draw_rails_and_taps", "label_pins")

    def __init__(self, cell):
        self.cell = cell
        self.devices, self.stacks = bias_devices(cell)
        self.replica = {role: [stack.device(role) for stack in self.stacks] for role in REPLICA_ROLES}
        self.low_bars = LOW_BARS + tuple(stack.foot for stack in self.stacks)
        self.drawing = Drawing(cell.name)
        self.islands = []
        self.vias = {net: [] for net in TRACKS}

    def run(self):
        for step in self.STEPS:
            getattr(self, step)()
        return self.drawing

    # place

    def place_divider(self):
        length = max(nm(self.devices[role], self.devices[role].l, "l") for role, _, _ in RESISTORS)
        self.bar_start = EDGE_MARGIN + RPPD_HEAD
        self.bar_end = self.bar_start + length
        self.bars = []
        for index, (role, left, right) in enumerate(RESISTORS):
            device = self.devices[role]
            bottom = BAR_BOTTOM + index * (RPPD_WIDTH + RPPD_SPACE)
            body = nm(device, device.l, "l")
            self.bars.append((device, left, right, bottom, self.bar_start, self.bar_start + body))
        if self.bars[-1][3] + RPPD_WIDTH + RPPD_SPACE > template.NTAP[0]:
            raise LayoutError("the divider bars do not fit under the ntap")
        self.implant = (self.bar_start - RPPD_HEAD - RPPD_IMPLANT, BAR_BOTTOM - RPPD_IMPLANT,
                        self.bar_end + RPPD_HEAD + RPPD_IMPLANT, self.bars[-1][3] + RPPD_WIDTH + RPPD_IMPLANT)
        # the VSS head drops through Metal2 beside the heads
        self.hop = self.bar_end + RPPD_HEAD + template.METAL1_SPACE
        self.x = self.implant[2] + EXTBLOCK_TO_PSD + template.RULES["pSD.i"] + ISLAND_GAP

    def entries(self, roles):
        """The (device, gate style) of each role, a replica role in every stack."""
        return [(device, style) for role, style in roles
                for device in (self.replica[role] if role in self.replica else [self.devices[role]])]

    def strip(self, band, first, entries):
        items, net = [], first
        island = Island(band, items)
        for device, style in entries:
            if (device.model == PMOS) != (band == PMOS):
                raise LayoutError(f"{device.name} is not a {band} device")
            if net not in (device.drain, device.source):
                raise LayoutError(f"{device.name} does not touch {net}, its strip's shared net")
            width = nm(device, device.w, "w")
            for finger in split(width, device.fingers):
                if band == NMOS:
                    bottom, top = NMOS_BOTTOM, NMOS_BOTTOM + finger
                    if top > NMOS_CEILING:
                        raise LayoutError(f"{device.name}: a finger of {finger} nm rises past the ptap's reach")
                else:
                    bottom, top = PMOS_TOP - finger, PMOS_TOP
                items.append(Column(net, []))
                items.append(self.gate(device, style, bottom, top))
                island.styles[id(items[-1])] = style
                net = device.source if net == device.drain else device.drain
        items.append(Column(net, []))
        island.columns = [item for item in items if isinstance(item, Column)]
        island.gates = [item for item in items if isinstance(item, Gate)]
        link(items)
        for column in island.columns:
            column.rows = self.rows(island, column)
            if band == NMOS and column.net == "VSS":
                column.rows, column.butt = [BUTT_ROW], BUTT_ROW
        island.right = place(items, self.x)
        self.islands.append(island)
        self.x = island.right + ISLAND_GAP
        return island

    def rows(self, island, column):
        low, high = self.channel(column)
        if island.band == PMOS:
            row, rows = high - template.CONTACT_IN_ACTIVE - template.CONTACT, []
            while row >= low + template.CONTACT_IN_ACTIVE or not rows:
                rows.append(row)
                row -= ROW_PITCH
            return rows
        row = max(low + template.CONTACT_IN_ACTIVE, LOW_ROW)
        if column.net not in self.low_bars and column.net not in RAIL_NETS \
                and any(item.net in self.low_bars for item in island.columns if item is not column):
            row = RAISED_ROW
        rows = []
        while row + template.CONTACT + template.CONTACT_IN_ACTIVE <= high or not rows:
            rows.append(row)
            row += ROW_PITCH
        return rows

    def channel(self, column):
        gates = [gate for gate in (column.left, column.right) if gate]
        if not gates:
            raise LayoutError("a column without a gate")
        return min(gate.bottom for gate in gates), max(gate.top for gate in gates)

    def gate(self, device, style, bottom, top):
        tied = {"rail": "VBN", "vdd": "VDD", "vss": "VSS"}
        if tied.get(style, device.gate) != device.gate:
            raise LayoutError(f"{device.name}: a gate drawn to the {tied[style]} rail is on {device.gate}")
        length = nm(device, device.l, "l")
        middle = template.snap_down(length // 2)
        contact = (middle - template.CONTACT // 2, middle + template.CONTACT // 2)
        pad = (middle - template.PAD // 2, middle + template.PAD // 2)
        endcap = template.POLY_ENDCAP
        if style == "rail":
            if bottom < TAIL_FLOOR:
                raise LayoutError(f"{device.name}: its channel starts under the rail pad")
            pads = [] if length >= template.PAD else [(*pad, template.VBN_RAIL[0], template.VBN_RAIL[1])]
            return Gate(device.gate, device.name, length, bottom, top, template.VBN_RAIL[0], top + endcap, pads,
                        [(*contact, RAIL_PAD_ROW, RAIL_PAD_ROW + template.CONTACT)])
        if style == "top":
            row = top + template.POLY_CONTACT_TO_ACTIVE
            pads = [] if length >= template.PAD else [(*pad, row - template.CONTACT_IN_POLY,
                                                       row + template.CONTACT + template.CONTACT_IN_POLY)]
            return Gate(device.gate, device.name, length, bottom, top, bottom - endcap,
                        row + template.CONTACT + template.CONTACT_IN_POLY, pads, [(*contact, row, row + template.CONTACT)])
        if style == "bottom":
            row = bottom - template.POLY_CONTACT_TO_ACTIVE - template.CONTACT - template.METAL1_ENDCAP
            pads = [] if length >= template.PAD else [(*pad, row - template.CONTACT_IN_POLY,
                                                       row + template.CONTACT + template.CONTACT_IN_POLY)]
            return Gate(device.gate, device.name, length, bottom, top, row - template.CONTACT_IN_POLY, top + endcap,
                        pads, [(*contact, row, row + template.CONTACT)])
        if style == "vdd":
            row = VDD_GATE_ROW
            pads = [(*pad, row - template.CONTACT_IN_POLY, row + template.CONTACT + template.CONTACT_IN_POLY)]
            return Gate(device.gate, device.name, length, bottom, top, bottom - endcap,
                        row + template.CONTACT + template.CONTACT_IN_POLY, pads, [(*contact, row, row + template.CONTACT)])
        if style == "vss":
            line = pad if length < template.PAD else (middle - template.PAD // 2, middle + template.PAD // 2)
            pads = [(*line, TIE_ROW - template.CONTACT_IN_POLY, bottom - endcap)]
            return Gate(device.gate, device.name, length, bottom, top, bottom - endcap, top + endcap, pads,
                        [(*contact, TIE_ROW, TIE_ROW + template.CONTACT)])
        raise LayoutError(f"no gate style {style!r}")

    def place_pmos(self):
        for first, roles in PMOS_STRIPS:
            self.strip(PMOS, first, self.entries(roles))
        pmos = [island for island in self.islands if island.band == PMOS]
        self.nwell = (pmos[0].columns[0].x0 - template.NWELL_OVER_PDIFF,
                      min(gate.bottom for island in pmos for gate in island.gates) - template.NWELL_OVER_PDIFF,
                      pmos[-1].right + template.NWELL_OVER_PDIFF, template.NWELL_TOP)
        self.x = self.nwell[2] + template.NMOS_TO_NWELL

    def place_nmos(self):
        for first, roles in NMOS_STRIPS:
            self.strip(NMOS, first, self.entries(roles))

        # pair the replica's stacks about a shared R column
        for index in range(0, len(self.stacks), 2):
            pair = self.stacks[index:index + 2]
            down = [(pair[0].device(role), style) for role, style in REPLICA_STACK]
            if len(pair) == 1:
                self.strip(NMOS, REPLICA_OUTPUT, down)
                continue
            up = [(pair[1].device(role), style) for role, style in REPLICA_STACK]
            self.strip(NMOS, pair[0].foot, down[::-1] + up)

    def place_capacitor(self):
        """The VBN capacitor, its fingers as tall as the ptap's reach allows, every column butted."""
        device = self.devices[CAPACITOR]
        if (device.gate, device.drain, device.source) != ("VBN", "VSS", "VSS"):
            raise LayoutError(f"{device.name} must be a gate on VBN over VSS")
        bottom = template.PTAP[1] + template.GATE_TO_TAP
        items = []
        island = Island(NMOS, items)
        for finger in split(nm(device, device.w, "w"), device.fingers):
            if bottom + finger > NMOS_CEILING:
                raise LayoutError(f"{device.name}: a finger of {finger} nm rises past the ptap's reach; "
                                  "draw it in more fingers")
            items.append(Column("VSS", [BUTT_ROW], BUTT_ROW))
            items.append(self.gate(device, "top", bottom, bottom + finger))
            island.styles[id(items[-1])] = "top"
        items.append(Column("VSS", [BUTT_ROW], BUTT_ROW))
        island.columns = [item for item in items if isinstance(item, Column)]
        island.gates = [item for item in items if isinstance(item, Gate)]
        link(items)
        island.right = place(items, self.x)
        self.islands.append(island)
        self.capacitor = island
        self.drawing.width = template.cell_width(island.right + template.EDGE_ZONE)

    # draw

    def draw_devices(self):
        drawing = self.drawing
        for island in self.islands:
            layers = ("pdiff", "pdc") if island.band == PMOS else ("ndiff", "ndc")
            for column in island.columns:
                column.draw(drawing, *layers)
            for gate in island.gates:
                gate.draw(drawing, layers[0])
        for device, _, _, bottom, start, end in self.bars:
            drawing.add("poly", start - RPPD_HEAD, bottom, start, bottom + RPPD_WIDTH)
            drawing.add("pres", start, bottom, end, bottom + RPPD_WIDTH)
            drawing.add("poly", end, bottom, end + RPPD_HEAD, bottom + RPPD_WIDTH)
        drawing.notes["devices"] = {}
        for island in self.islands:
            for gate in island.gates:
                drawing.notes["devices"].setdefault(gate.device, []).append((gate.width, gate.length))
        drawing.notes["resistors"] = {device.name: (RPPD_WIDTH, end - start) for device, _, _, _, start, end in self.bars}
        drawing.notes["fingers"] = sum(len(island.gates) for island in self.islands)
        drawing.notes["gds"] = [(PSD_GDS, self.implant), (EXTBLOCK_GDS, self.implant)]

    # wire

    def via(self, net, x0, x1):
        """A Via1 on a strap from x0 to x1 at its net's track; return the strap's new bottom and top."""
        track = TRACKS.index(net)
        y0 = TRACK_BOTTOM + track * TRACK_PITCH
        x = template.snap_down((x0 + x1) // 2 - template.VIA1 // 2)
        self.drawing.add("via1", x, y0, x + template.VIA1, y0 + template.VIA1)
        self.vias[net].append(x)
        return y0 - template.VIA1_ENDCAP, y0 + template.VIA1 + template.VIA1_ENDCAP

    def contact_heads(self, bar, side):
        device, left, right, bottom, start, end = bar
        x = start - RPPD_CONTACT_GAP - template.CONTACT if side == "left" else end + RPPD_CONTACT_GAP
        if bottom == BAR_BOTTOM:
            y = bottom + RPPD_WIDTH - template.CONTACT_IN_POLY - template.CONTACT
        else:
            y = bottom + (RPPD_WIDTH - template.CONTACT) // 2
        return x, y

    def wire_divider(self):
        drawing = self.drawing
        heads = {}
        for bar in self.bars:
            for side, net in (("left", bar[1]), ("right", bar[2])):
                x, y = self.contact_heads(bar, side)
                drawing.add("pc", x, y, x + template.CONTACT, y + template.CONTACT)
                heads.setdefault((side, net), []).append((x, y))
        for (side, net), places in heads.items():
            x = places[0][0]
            x0, x1 = x - template.METAL1_ENDCAP, x + template.CONTACT + template.METAL1_ENDCAP
            low = min(y for _, y in places)
            high = max(y for _, y in places) + template.CONTACT
            if net == "VDD":
                drawing.add("metal1", x0, low - template.METAL1_ENDCAP, x1, template.VDD_RAIL[0])
            elif net == "VSS":
                # drop to the VSS rail through Metal2, over the VBN rail
                via = self.hop
                drawing.add("metal1", x0, low, via + template.VIA1 + template.VIA1_ENDCAP, low + template.VIA1
                            + 2 * template.VIA1_IN_METAL)
                drawing.add("via1", via, low + template.VIA1_IN_METAL, via + template.VIA1,
                            low + template.VIA1_IN_METAL + template.VIA1)
                foot = template.VSS_RAIL[1] + template.VIA1_ENDCAP - template.VIA1_IN_METAL
                drawing.add("via1", via, foot, via + template.VIA1, foot + template.VIA1)
                drawing.add("metal1", via - template.VIA1_IN_METAL - 20, template.VSS_RAIL[1] - 20,
                            via + template.VIA1 + template.VIA1_IN_METAL + 20, foot + template.VIA1 + template.VIA1_ENDCAP)
                drawing.add("metal2", via - template.VIA1_IN_METAL, foot - template.VIA1_ENDCAP,
                            via + template.VIA1 + template.VIA1_IN_METAL,
                            low + template.VIA1_IN_METAL + template.VIA1 + template.VIA1_ENDCAP)
            elif net in TRACKS:
                bottom, top = self.via(net, x0, x1)
                drawing.add("metal1", x0, min(max(low - template.METAL1_ENDCAP, min(low, STRAP_FLOOR)), bottom), x1,
                            max(high + template.METAL1_ENDCAP, top))
            else:
                # the strap takes its end caps at the sides where the lowest head sits near the VBN rail
                drawing.add("metal1", x0, max(low - template.METAL1_ENDCAP, min(low, STRAP_FLOOR)), x1,
                            high + template.METAL1_ENDCAP)

    def strap(self, island, column):
        """Metal1 over a column's contacts, out to its rail, track or bar."""
        drawing = self.drawing
        x0, x1 = column.contact_box(column.rows[0])
        x0, x1 = x0 - template.METAL1_ENDCAP, x1 + template.METAL1_ENDCAP
        low = min(column.rows) - template.METAL1_ENDCAP
        high = max(column.rows) + template.CONTACT + template.METAL1_ENDCAP
        net = column.net
        if column.butt:
            drawing.add("metal1", x0, template.VSS_RAIL[1], x1, BUTT_ROW + template.CONTACT + template.METAL1_ENDCAP)
            return
        if net == "VDD":
            high = template.VDD_RAIL[0]
        elif net == "VBN":
            low = template.VBN_RAIL[1]
        if net in TRACKS:
            bottom, top = self.via(net, x0, x1)
            low, high = min(low, bottom), max(high, top)
        if island.band == PMOS and net in self.low_bars:
            low = min(low, LOW_ROW)
        if net in island.joined:
            row = island.pad_rows[net]
            low, high = min(low, row[0]), max(high, row[1])
        tall = template.snap_up(-(-template.METAL1_AREA // (x1 - x0)))
        if high - low < tall:
            if island.band == PMOS:
                low = high - tall
            else:
                high = low + tall
        drawing.add("metal1", x0, low, x1, high)

    def wire_strips(self):
        drawing = self.drawing
        bars = {}
        for island in self.islands:
            # gates on the net of a column of their own strip join it in their pad row
            island.joined = {gate.net for gate in island.gates
                             if island.styles[id(gate)] in ("top", "bottom")
                             and any(column.net == gate.net for column in island.columns)}
            island.pad_rows = {net: (min(gate.contacts[0][2] for gate in island.gates if gate.net == net),
                                     max(gate.contacts[0][3] for gate in island.gates if gate.net == net))
                               for net in island.joined}
            for column in island.columns:
                self.strap(island, column)
                if column.net in self.low_bars and not column.butt:
                    x0, x1 = column.contact_box(column.rows[0])
                    bars.setdefault(column.net, []).append((x0 - template.METAL1_ENDCAP, x1 + template.METAL1_ENDCAP))
            for gate in island.gates:
                self.wire_gate(island, gate)
            for net in island.joined:
                spans = [(gate.x0 + gate.contacts[0][0] - template.METAL1_ENDCAP,
                          gate.x0 + gate.contacts[0][1] + template.METAL1_ENDCAP)
                         for gate in island.gates if gate.net == net]
                spans += [(column.contact_box(column.rows[0])[0] - template.METAL1_ENDCAP,
                           column.contact_box(column.rows[0])[1] + template.METAL1_ENDCAP)
                          for column in island.columns if column.net == net]
                drawing.add("metal1", min(span[0] for span in spans), island.pad_rows[net][0],
                            max(span[1] for span in spans), island.pad_rows[net][1])

        # join each low-bar net along the row just over the VBN rail
        for net, spans in bars.items():
            drawing.add("metal1", min(span[0] for span in spans), LOW_ROW,
                        max(span[1] for span in spans), LOW_ROW + template.CONTACT)

        # VBN from the capacitor's gates down to the rail
        gates = self.capacitor.gates
        row = gates[0].contacts[0][2]
        drawing.add("metal1", gates[0].x0 + gates[0].contacts[0][0] - template.METAL1_ENDCAP, row,
                    gates[-1].x0 + gates[-1].contacts[0][1] + template.METAL1_ENDCAP, row + template.CONTACT)
        middle = gates[0].x0 + gates[0].length // 2
        drawing.add("metal1", middle - 130, template.VBN_RAIL[1], middle + 130, row + template.CONTACT)

    def wire_gate(self, island, gate):
        drawing = self.drawing
        style = island.styles[id(gate)]
        dx0, dx1, y0, y1 = gate.contacts[0]
        x0, x1 = gate.x0 + dx0 - template.METAL1_ENDCAP, gate.x0 + dx1 + template.METAL1_ENDCAP
        if style == "rail":
            return
        if style == "vss":
            drawing.add("metal1", x0, template.VSS_RAIL[1], x1, y1 + template.METAL1_ENDCAP)
            return
        if style == "vdd":
            drawing.add("metal1", x0, y0, x1, template.VDD_RAIL[0])
            return
        if island is self.capacitor:
            return
        if gate.net in island.joined:
            drawing.add("metal1", x0, y0, x1, y1)
            return
        if gate.net not in TRACKS:
            raise LayoutError(f"{gate.device}: no route for its gate net {gate.net}")
        bottom, top = self.via(gate.net, x0, x1)
        drawing.add("metal1", x0, min(y0, bottom), x1, max(y1, top))

    def wire_tracks(self):
        for index, net in enumerate(TRACKS):
            places = self.vias[net]
            if len(places) < 2:
                raise LayoutError(f"{net} has {len(places)} Via1 on its track")
            y0 = TRACK_BOTTOM + index * TRACK_PITCH - template.VIA1_IN_METAL
            y1 = y0 + template.VIA1 + 2 * template.VIA1_IN_METAL
            low = min(places) - template.VIA1_ENDCAP
            high = max(max(places) + template.VIA1 + template.VIA1_ENDCAP,
                       low + template.snap_up(-(-template.METAL2_AREA // (y1 - y0))))
            self.drawing.label(net, self.drawing.add("metal2", low, y0, high, y1))

    # rails, taps and pins

    def draw_rails_and_taps(self):
        drawing, width = self.drawing, self.drawing.width
        template.check_edge_zones(drawing.boxes, width)
        drawing.add("nwell", *self.nwell)
        for box in drawing.boxes:
            if box.layer in ("ndiff", "ndc") and box.y1 > self.nwell[1] - template.NMOS_TO_NWELL \
                    and box.x1 > self.nwell[0] - template.NMOS_TO_NWELL and box.x0 < self.nwell[2] + template.NMOS_TO_NWELL:
                raise LayoutError("NMOS diffusion comes within 0.6 um of the mirrors' NWell")

        tabs = [column.tab for island in self.islands for column in island.columns if column.butt]
        self.rails = taps_and_rails(drawing, tabs)

    def label_pins(self):
        ports = {"VBN": (self.rails["VBN"], "output", "signal", "abutment"),
                 "VDD": (self.rails["VDD"], "inout", "power", "abutment"),
                 "VSS": (self.rails["VSS"], "inout", "ground", "abutment")}
        if set(ports) != set(self.cell.ports):
            raise LayoutError(f"{self.cell.name}: ports {' '.join(self.cell.ports)} are not the drawn "
                              f"{' '.join(sorted(ports))}")
        for index, name in enumerate(self.cell.ports, start=1):
            self.drawing.port(name, index, *ports[name])


def plan(cell):
    """The drawing of the bias cell, ready for Magic."""
    return BiasLayout(cell).run()
