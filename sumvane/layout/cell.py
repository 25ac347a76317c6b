# Layout of a cell from its stages and joins

from dataclasses import dataclass

from ..cells.stages import LATCHES
from . import latch, metal2, template
from .drawing import Box, Drawing
from .stage import narrowest
from .template import LayoutError


@dataclass
class Placed:
    """A stage's layout, the x of its left edge in the cell, and whether it is drawn mirrored."""

    layout: object
    offset: int
    mirrored: bool = False

    @property
    def stage(self):
        return self.layout.stage

    def span(self, x0, x1):
        """A span of the stage's own x in the cell."""
        if self.mirrored:
            x0, x1 = self.layout.width - x1, self.layout.width - x0
        return x0 + self.offset, x1 + self.offset

    def box(self, box):
        x0, x1 = self.span(box.x0, box.x1)
        return Box(box.layer, x0, box.y0, x1, box.y1)


def shift(drawing, boxes, item):
    for box in boxes:
        drawing.boxes.append(item.box(box))


def check_devices(cell):
    """Every device has sizes on the grid that the kit can draw and belongs to a stage of the plan."""
    for device in cell.devices:
        for value, what in ((device.w, "w"), (device.l, "l")):
            try:
                template.to_nm(value)
            except LayoutError as error:
                raise LayoutError(f"{device.name} {what}: {error}") from None
    stages = {stage.name for stage in cell.stages}
    if not stages:
        raise LayoutError(f"{cell.name}: no layout plan, because the cell has no stages")
    for device in cell.devices:
        if device.stage not in stages:
            raise LayoutError(f"{cell.name}: no layout plan for {device.name}, which is in no stage of the cell")
        if template.to_nm(device.l) < template.POLY_WIDTH or template.to_nm(device.w) < template.ACTIVE_WIDTH:
            raise LayoutError(f"{device.name}: w={device.w} um, l={device.l} um is under the "
                              "kit's least size of 0.15 um by 0.13 um")


def taps_and_rails(drawing, tabs):
    """Draw the NWell band over the ntap, the tap strips and the rails; return the rails by name.

    tabs are the x spans of butted NMOS sources, which keep ptap contacts away (Cnt.g2).
    """
    width = drawing.width
    drawing.add("nwell", -template.NWELL_OVERHANG, template.NWELL_BAND_BOTTOM,
                width + template.NWELL_OVERHANG, template.NWELL_TOP)

    # tap strips with a contact in every site
    drawing.add("psd", 0, template.PTAP[0], width, template.PTAP[1])
    drawing.add("nsd", 0, template.NTAP[0], width, template.NTAP[1])
    for site in range(width // template.SITE_WIDTH):
        x = site * template.SITE_WIDTH + template.TAP_CONTACT_X
        # leave out a ptap contact within 90 nm of a butted source (Cnt.g2)
        if not any(x < tab[1] + template.PSD_OVER_PTAP_CONTACT
                   and tab[0] - template.PSD_OVER_PTAP_CONTACT < x + template.CONTACT for tab in tabs):
            drawing.add("psc", x, -template.CONTACT // 2, x + template.CONTACT, template.CONTACT // 2)
        drawing.add("nsc", x, template.ROW_HEIGHT - template.CONTACT // 2, x + template.CONTACT,
                    template.ROW_HEIGHT + template.CONTACT // 2)

    # rails
    rails = {"VSS": template.VSS_RAIL, "VDD": template.VDD_RAIL, "VBN": template.VBN_RAIL}
    return {name: drawing.add("metal1", 0, y0, width, y1) for name, (y0, y1) in rails.items()}


class CellLayout:
    """The steps that draw a cell: place, devices, stage wiring, joins, rails and taps, pins."""

    STEPS = ("place_columns", "draw_devices", "wire_stages", "wire_joins", "draw_rails_and_taps", "label_pins")

    def __init__(self, cell):
        self.cell = cell
        self.drawing = Drawing(cell.name)
        self.placed = []

    def run(self):
        for step in self.STEPS:
            getattr(self, step)()
        return self.drawing

    def via_nets(self, stage):
        """Inputs of a stage whose pins take a Via1: joined ones, and cell inputs that other stages take too."""
        cell = self.cell
        nets = {join.net for join in cell.joins if join.target == stage.name}
        for net in stage.inputs:
            if net in cell.inputs and sum(net in other.inputs for other in cell.stages) > 1:
                nets.add(net)
        return nets

    def place_columns(self):
        """Each stage at its narrowest, left to right in the order of the plan."""
        check_devices(self.cell)
        offset = 0
        for stage in self.cell.stages:
            if stage.kind in LATCHES:
                layout = latch.narrowest(self.cell, stage)
            else:
                vias = self.via_nets(stage)
                layout = narrowest(self.cell, stage, joined=bool(vias), vias=vias)
            self.placed.append(Placed(layout, offset, stage.mirrored))
            offset += layout.width
        self.drawing.width = template.check_width(offset)

        # note the drawn fingers; a cell of one stage keeps that stage's notes
        self.drawing.notes["devices"] = {}
        for item in self.placed:
            self.drawing.notes["devices"].update(item.layout.drawing.notes["devices"])
        if len(self.placed) == 1:
            self.drawing.notes.update({key: value for key, value in self.placed[0].layout.notes.items()})
        self.drawing.notes["fingers"] = sum(item.layout.notes["fingers"] for item in self.placed)
        spaces = {item.stage.name: item.layout.storage_space for item in self.placed if item.stage.kind in LATCHES}
        if spaces:
            self.drawing.notes["storage_space"] = spaces

    def draw_devices(self):
        for item in self.placed:
            shift(self.drawing, item.layout.device_boxes, item)

    def wire_stages(self):
        self.pins = {}
        for item in self.placed:
            layout = item.layout
            shift(self.drawing, layout.wiring_boxes, item)
            for net, box in layout.input_boxes.items():
                self.pins[(item.stage.name, net)] = item.box(box)
            self.pins[(item.stage.name, "output")] = item.box(layout.output_box)
            self.pins[(item.stage.name, "complement")] = item.box(layout.yn_box)

    def strap_landing(self, stage, net):
        """The Via1 on the strap of a stage's output or of its YN, and the tracks the strap reaches."""
        kind = "output" if self.cell.stage(stage).output == net else "complement"
        strap = self.pins.get((stage, kind))
        if strap is None:
            raise LayoutError(f"{self.cell.name}: stage {stage} has no strap for {net}")
        x = template.snap_down((strap.x0 + strap.x1) // 2 - template.VIA1 // 2)
        levels = tuple(level for level in range(metal2.TRACK_COUNT)
                       if strap.y0 <= metal2.track_bottom(level) + template.VIA1_IN_METAL - template.VIA1_ENDCAP
                       and metal2.track_bottom(level) + template.VIA1_IN_METAL + template.VIA1
                       + template.VIA1_ENDCAP <= strap.y1)
        if x - strap.x0 < template.VIA1_IN_METAL or not levels:
            raise LayoutError(f"{self.cell.name}: the strap of {net} in {stage} has no room for its Via1")
        return metal2.Landing(x, levels)

    def pin_landing(self, item, net):
        x = item.layout.via_x[net]
        return metal2.Landing(item.span(x, x + template.VIA1)[0], (0,))

    def stub_landings(self, item, net):
        """The stubs of a net on a latch stage, in the cell's x."""
        found = []
        for terminal in item.layout.landings(net):
            x0, x1 = item.span(terminal.x0, terminal.x1)
            x = (x0 + x1) // 2 - template.VIA1 // 2
            found.append(metal2.Landing(x, terminal.levels, (x0, terminal.y0, x1, terminal.y1)))
        return found

    def wire_joins(self):
        """Via1 on each strap, pin and stub of a net that crosses stages or a latch, and Metal2 between."""
        stages = {item.stage.name: item for item in self.placed}
        latches = [item for item in self.placed if item.stage.kind in LATCHES]
        routes = {}

        def add(net, landings):
            found = routes.setdefault(net, [])
            found += [landing for landing in landings if landing not in found]

        # joins, from a strap or the stubs of the source to a pin or the stubs of the target
        for join in self.cell.joins:
            for name, end in ((join.source, "source"), (join.target, "target")):
                item = stages[name]
                if item in latches:
                    add(join.net, self.stub_landings(item, join.net))
                elif end == "source":
                    add(join.net, [self.strap_landing(name, join.net)])
                else:
                    add(join.net, [self.pin_landing(item, join.net)])

        # cell inputs that several stages take
        for net in self.cell.inputs:
            taking = [item for item in self.placed if net in item.stage.inputs]
            if len(taking) > 1:
                for item in taking:
                    add(net, self.stub_landings(item, net) if item in latches else [self.pin_landing(item, net)])

        # nets inside each latch
        for item in latches:
            for net in sorted({terminal.net for terminal in item.layout.terminals}):
                landings = self.stub_landings(item, net)
                if net not in routes and len(landings) > 1:
                    add(net, landings)

        # a cell with latches may also jog down to the tracks under the drain row
        deepest = metal2.DEEPEST if latches else None
        assigned = metal2.assign([metal2.Route(net, landings) for net, landings in routes.items()],
                                 deepest=deepest)
        metal2.draw(self.drawing, assigned)
        metal2.check_edges(self.drawing)

        # run each stub to its Via1
        for route in assigned:
            for landing in route.landings:
                if not landing.stub:
                    continue
                level = route.via_level(landing)
                y = metal2.track_bottom(level) + template.VIA1_IN_METAL
                x0, y0, x1, y1 = landing.stub
                if level < 0:
                    # under the pin row the end caps go to the sides, clear of the S row
                    self.drawing.add("metal1", landing.x - template.VIA1_ENDCAP, y - template.VIA1_IN_METAL,
                                     landing.x + template.VIA1 + template.VIA1_ENDCAP,
                                     y + template.VIA1 + template.VIA1_IN_METAL)
                    self.drawing.add("metal1", x0, min(y0, y - template.VIA1_IN_METAL), x1, y1)
                else:
                    self.drawing.add("metal1", x0, min(y0, y - template.VIA1_ENDCAP), x1,
                                     max(y1, y + template.VIA1 + template.VIA1_ENDCAP))

    def draw_rails_and_taps(self):
        drawing, width = self.drawing, self.drawing.width
        template.check_edge_zones(drawing.boxes, width)

        # the NWell over each stage's loads
        for item in self.placed:
            layout = item.layout
            x0, x1 = item.span(layout.pdiff[0] - template.NWELL_OVER_PDIFF, layout.pdiff[1] + template.NWELL_OVER_PDIFF)
            drawing.add("nwell", x0, layout.nwell_bottom, x1, template.NWELL_TOP)

        tabs = [item.span(*column.tab) for item in self.placed for column in item.layout.sources]
        self.rails = taps_and_rails(drawing, tabs)

    def label_pins(self):
        """Label the ports in the schematic's order: inputs on their pins, outputs on their straps."""
        cell = self.cell
        joined = {(join.target, join.net) for join in cell.joins}
        ports = {"VBN": (self.rails["VBN"], "input", "signal", "abutment"),
                 "VDD": (self.rails["VDD"], "inout", "power", "abutment"),
                 "VSS": (self.rails["VSS"], "inout", "ground", "abutment")}
        for stage in cell.stages:
            for net in stage.inputs:
                if (stage.name, net) not in joined and net in cell.inputs:
                    ports.setdefault(net, (self.pins[(stage.name, net)], "input", "signal", ""))
            if stage.output in cell.outputs:
                ports[stage.output] = (self.pins[(stage.name, "output")], "output", "signal", "")
            if stage.complement and stage.complement in cell.outputs:
                ports[stage.complement] = (self.pins[(stage.name, "complement")], "output", "signal", "")
        if set(ports) != set(cell.ports):
            raise LayoutError(f"{cell.name}: ports {' '.join(cell.ports)} are not the drawn "
                              f"{' '.join(sorted(ports))}")
        for index, name in enumerate(cell.ports, start=1):
            box, direction, use, shape = ports[name]
            self.drawing.port(name, index, box, direction, use, shape)


def plan(cell):
    """The drawing of a cell, ready for Magic."""
    return CellLayout(cell).run()
