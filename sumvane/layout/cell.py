# Layout of a cell from its stages and joins

from dataclasses import dataclass

from . import template
from .drawing import Box, Drawing
from .stage import JOIN_VIA_ROW, narrowest
from .template import LayoutError


@dataclass
class Placed:
    """A stage's layout and the x of its left edge in the cell."""

    layout: object
    offset: int

    @property
    def stage(self):
        return self.layout.stage


def moved(box, offset):
    return Box(box.layer, box.x0 + offset, box.y0, box.x1 + offset, box.y1)


def shift(drawing, boxes, offset):
    for box in boxes:
        drawing.boxes.append(moved(box, offset))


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

    def place_columns(self):
        """Each stage at its narrowest, left to right in the order of the plan."""
        check_devices(self.cell)
        targets = {join.target for join in self.cell.joins}
        offset = 0
        for stage in self.cell.stages:
            layout = narrowest(self.cell, stage, joined=stage.name in targets)
            self.placed.append(Placed(layout, offset))
            offset += layout.width
        self.drawing.width = template.check_width(offset)

        # note the drawn fingers; a cell of one stage keeps that stage's notes
        self.drawing.notes["devices"] = {}
        for item in self.placed:
            self.drawing.notes["devices"].update(item.layout.drawing.notes["devices"])
        if len(self.placed) == 1:
            self.drawing.notes.update({key: value for key, value in self.placed[0].layout.notes.items()})
        self.drawing.notes["fingers"] = sum(item.layout.notes["fingers"] for item in self.placed)

    def draw_devices(self):
        for item in self.placed:
            shift(self.drawing, item.layout.device_boxes, item.offset)

    def wire_stages(self):
        self.pins = {}
        for item in self.placed:
            shift(self.drawing, item.layout.wiring_boxes, item.offset)
            self.pins[(item.stage.name, "input")] = moved(item.layout.input_box, item.offset)
            self.pins[(item.stage.name, "output")] = moved(item.layout.output_box, item.offset)

    def wire_joins(self):
        """Via1 on the driving stage's output strap and on the taking stage's input pin, Metal2 between."""
        stages = {item.stage.name: item for item in self.placed}
        rows = (JOIN_VIA_ROW, JOIN_VIA_ROW + template.VIA1)
        for join in self.cell.joins:
            strap = self.pins[(join.source, "output")]
            target = stages[join.target].layout.join_via + stages[join.target].offset
            source = template.snap_down((strap.x0 + strap.x1) // 2 - template.VIA1 // 2)
            if source - strap.x0 < template.VIA1_IN_METAL or strap.y0 > rows[0] - template.VIA1_ENDCAP \
                    or strap.y1 < rows[1] + template.VIA1_ENDCAP:
                raise LayoutError(f"{self.cell.name}: the output strap of {join.source} has no room for "
                                  f"the Via1 of {join.net}")
            for x in (source, target):
                self.drawing.add("via1", x, rows[0], x + template.VIA1, rows[1])

            # Metal2 between, long enough for M2.d
            low = min(source, target) - template.VIA1_ENDCAP
            high = max(source, target) + template.VIA1 + template.VIA1_ENDCAP
            bottom, top = rows[0] - template.VIA1_IN_METAL, rows[1] + template.VIA1_IN_METAL
            high = max(high, low + template.snap_up(-(-template.METAL2_AREA // (top - bottom))))
            self.drawing.add("metal2", low, bottom, high, top)

    def draw_rails_and_taps(self):
        drawing, width = self.drawing, self.drawing.width
        template.check_edge_zones(drawing.boxes, width)

        # the NWell over each stage's loads
        for item in self.placed:
            layout = item.layout
            drawing.add("nwell", layout.pdiff[0] - template.NWELL_OVER_PDIFF + item.offset, layout.nwell_bottom,
                        layout.pdiff[1] + template.NWELL_OVER_PDIFF + item.offset, template.NWELL_TOP)

        tabs = [(column.tab[0] + item.offset, column.tab[1] + item.offset)
                for item in self.placed for column in item.layout.sources]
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
                    ports.setdefault(net, (self.pins[(stage.name, "input")], "input", "signal", ""))
            if stage.output in cell.outputs:
                ports[stage.output] = (self.pins[(stage.name, "output")], "output", "signal", "")
        if set(ports) != set(cell.ports):
            raise LayoutError(f"{cell.name}: ports {' '.join(cell.ports)} are not the drawn "
                              f"{' '.join(sorted(ports))}")
        for index, name in enumerate(cell.ports, start=1):
            box, direction, use, shape = ports[name]
            self.drawing.port(name, index, box, direction, use, shape)


def plan(cell):
    """The drawing of a cell, ready for Magic."""
    return CellLayout(cell).run()
