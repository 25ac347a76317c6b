# Gates and diffusion columns of a transistor strip

from dataclasses import dataclass, field

from . import template
from .template import LayoutError


@dataclass
class Gate:
    """One finger: its channel, its poly strip and any poly pads and contacts.

    Pads and contacts are (dx0, dx1, y0, y1) with x relative to the gate's left edge.
    """

    net: str
    device: str
    length: int
    bottom: int
    top: int
    poly_bottom: int
    poly_top: int
    pads: list = field(default_factory=list)
    contacts: list = field(default_factory=list)
    x0: int = 0

    @property
    def x1(self):
        return self.x0 + self.length

    @property
    def width(self):
        return self.top - self.bottom

    def on_channel(self, y0, y1):
        return self.bottom <= y0 and y1 <= self.top

    def reach(self):
        """Lowest and highest y of the poly, pads included."""
        return (min([self.poly_bottom] + [pad[2] for pad in self.pads]),
                max([self.poly_top] + [pad[3] for pad in self.pads]))

    def clearance(self, side, y0, y1):
        """Distance that diffusion spanning y0..y1 keeps from this gate's edge."""
        if self.on_channel(y0, y1):
            return 0
        # Past the ends of the poly the columns on both sides face each
        # other across the gate, so each keeps half of Act.b from the gate line
        low, high = self.reach()
        if y1 + template.POLY_TO_ACTIVE <= low or high + template.POLY_TO_ACTIVE <= y0:
            return max(0, template.snap_up(-(-(template.ACTIVE_SPACE - self.length) // 2)))
        need = template.POLY_TO_ACTIVE
        for dx0, dx1, py0, py1 in self.pads:
            if py0 < y1 + template.POLY_TO_ACTIVE and y0 - template.POLY_TO_ACTIVE < py1:
                reach = dx1 - self.length if side == "right" else -dx0
                need = max(need, reach + template.POLY_TO_ACTIVE)
        for dx0, dx1, cy0, cy1 in self.contacts:
            if cy0 < y1 + template.POLY_CONTACT_TO_ACTIVE and y0 - template.POLY_CONTACT_TO_ACTIVE < cy1:
                reach = dx1 - self.length if side == "right" else -dx0
                need = max(need, reach + template.POLY_CONTACT_TO_ACTIVE)
        return need

    def contact_clearance(self, side, row):
        band = (row - template.CONTACT_IN_ACTIVE, row + template.CONTACT + template.CONTACT_IN_ACTIVE)
        low, high = self.reach()
        near = template.CONTACT_TO_GATE
        if row + template.CONTACT + template.CONTACT_TO_GATE <= low or high + template.CONTACT_TO_GATE <= row:
            near = 0
        return max(near, self.clearance(side, *band) + template.CONTACT_IN_ACTIVE)

    def breakpoints(self):
        low, high = self.reach()
        points = {self.bottom, self.top, low - template.POLY_TO_ACTIVE, high + template.POLY_TO_ACTIVE}
        for _, _, y0, y1 in self.pads:
            points |= {y0 - template.POLY_TO_ACTIVE, y1 + template.POLY_TO_ACTIVE}
        for _, _, y0, y1 in self.contacts:
            points |= {y0 - template.POLY_CONTACT_TO_ACTIVE, y1 + template.POLY_CONTACT_TO_ACTIVE}
        return points

    def draw(self, drawing, layer):
        drawing.add(layer, self.x0, self.bottom, self.x1, self.top)
        drawing.add("poly", self.x0, self.poly_bottom, self.x1, self.poly_top)
        for dx0, dx1, y0, y1 in self.pads:
            drawing.add("poly", self.x0 + dx0, y0, self.x0 + dx1, y1)
        for dx0, dx1, y0, y1 in self.contacts:
            drawing.add("pc", self.x0 + dx0, y0, self.x0 + dx1, y1)


@dataclass
class Column:
    """Source or drain diffusion between two fingers, with contacts on given rows.

    A butted column reaches down to the ptap strip and is contacted on its
    butt row; there it is only as wide as its contact, so that Magic's pSD
    closes the 30 nm notch over it (pSD.c1 fails at the corners otherwise).
    """

    net: str
    rows: list
    butt: int = 0
    extra: int = 0
    left: Gate = None
    right: Gate = None
    x0: int = 0
    width: int = 0
    contacts: dict = field(default_factory=dict)
    tab: tuple = None

    def span(self):
        low = [gate.bottom for gate in (self.left, self.right) if gate]
        high = [gate.top for gate in (self.left, self.right) if gate]
        low += [row - template.CONTACT_IN_ACTIVE for row in self.rows]
        high += [row + template.CONTACT + template.CONTACT_IN_ACTIVE for row in self.rows]
        if self.butt:
            low.append(template.PTAP[1])
        return min(low), max(high)

    def profile(self, gate, side):
        """Clearance from one gate along the column, without slivers or notches."""
        y0, y1 = self.span()
        if gate is None:
            return [[y0, y1, 0, True]]
        points = sorted(point for point in gate.breakpoints() | {y0, y1} if y0 <= point <= y1)
        steps = []
        for low, high in zip(points, points[1:]):
            need = gate.clearance(side, low, high)
            fixed = gate.on_channel(low, high)
            if steps and steps[-1][2:] == [need, fixed]:
                steps[-1][1] = high
            else:
                steps.append([low, high, need, fixed])

        # raise a short bump to its neighbours (Act.a) and the sides of a short
        # waist to the waist (Act.b notch); neither may move a channel edge
        changed = True
        while changed:
            changed = False
            for index, (low, high, need, fixed) in enumerate(steps):
                around = [steps[i] for i in (index - 1, index + 1) if 0 <= i < len(steps)]
                if not fixed and high - low < template.ACTIVE_WIDTH and around \
                        and all(need < step[2] for step in around):
                    steps[index][2] = min(step[2] for step in around)
                    changed = True
                elif len(around) == 2 and high - low < template.ACTIVE_SPACE \
                        and all(need > step[2] for step in around):
                    if any(step[3] for step in around):
                        raise LayoutError(f"a {self.net} column would have a notch beside a channel")
                    for step in around:
                        step[2] = need
                    changed = True
                if changed:
                    break
            merged = []
            for step in steps:
                if merged and merged[-1][2:] == step[2:]:
                    merged[-1][1] = step[1]
                else:
                    merged.append(step)
            steps = merged
        return steps

    def bands(self):
        """(y0, y1, left clearance, right clearance, on left channel, on right channel)."""
        left = self.profile(self.left, "right")
        right = self.profile(self.right, "left")
        points = sorted({step[0] for step in left + right} | {step[1] for step in left + right})

        def at(steps, y):
            return next(step for step in steps if step[0] <= y < step[1])

        result = []
        for low, high in zip(points, points[1:]):
            a, b = at(left, low), at(right, low)
            result.append((low, high, a[2], b[2], bool(self.left) and a[3], bool(self.right) and b[3]))
        return result

    def margins(self, row):
        band = (row - template.CONTACT_IN_ACTIVE, row + template.CONTACT + template.CONTACT_IN_ACTIVE)
        left = self.left.contact_clearance("right", row) if self.left else template.CONTACT_IN_ACTIVE
        right = self.right.contact_clearance("left", row) if self.right else template.CONTACT_IN_ACTIVE
        for low, high, near_left, near_right, _, _ in self.bands():
            if low < band[1] and band[0] < high:
                left = max(left, near_left + template.CONTACT_IN_ACTIVE)
                right = max(right, near_right + template.CONTACT_IN_ACTIVE)
        return left, right

    def size(self):
        need = 0
        for row in self.rows:
            left, right = self.margins(row)
            need = max(need, left + template.CONTACT + right)
        for _, _, left, right, on_left, on_right in self.bands():
            need = max(need, left + right + template.ACTIVE_WIDTH)
            # keep Act.c past a channel edge whatever the far side does
            if on_left:
                need = max(need, right + template.ACTIVE_EXTENSION)
            if on_right:
                need = max(need, left + template.ACTIVE_EXTENSION)
        self.width = template.snap_up(need) + self.extra
        return self.width

    def place(self, x0):
        self.x0 = x0
        for row in self.rows:
            left, right = self.margins(row)
            low, high = x0 + left, x0 + self.width - right - template.CONTACT
            self.contacts[row] = template.snap_down((low + high) // 2)
        if self.butt:
            contact = self.contacts[self.butt]
            self.tab = (contact - template.CONTACT_IN_ACTIVE, contact + template.CONTACT + template.CONTACT_IN_ACTIVE)

    def draw(self, drawing, layer, contact_layer):
        floor = None
        if self.butt:
            floor = min([gate.bottom for gate in (self.left, self.right) if gate]
                        + [row - template.CONTACT_IN_ACTIVE for row in self.rows if row != self.butt])
        pieces = []
        for low, high, left, right, _, _ in self.bands():
            box = (self.x0 + left, self.x0 + self.width - right)
            if floor is not None and high <= floor:
                box = (max(box[0], self.tab[0]), min(box[1], self.tab[1]))
            if pieces and pieces[-1][2:] == box:
                pieces[-1] = (pieces[-1][0], high, *box)
            else:
                pieces.append((low, high, *box))
        for low, high, x0, x1 in pieces:
            drawing.add(layer, x0, low, x1, high)
        for row, x in self.contacts.items():
            drawing.add(contact_layer, x, row, x + template.CONTACT, row + template.CONTACT)

    def contact_box(self, row):
        x = self.contacts[row]
        return x, x + template.CONTACT


def link(items):
    """Give every column its neighbouring gates, in a strip of alternating items."""
    for index, item in enumerate(items):
        if isinstance(item, Column):
            item.left = items[index - 1] if index else None
            item.right = items[index + 1] if index + 1 < len(items) else None


def place(items, x):
    """Size and place a strip from its left edge; return its right edge."""
    for item in items:
        if isinstance(item, Column):
            item.size()
            item.place(x)
            x += item.width
        else:
            item.x0 = x
            x += item.length
    return x


def split(width, count):
    """Finger widths on the grid that add up to exactly the device width."""
    base = template.snap_down(width // count)
    extra = (width - base * count) // template.GRID
    return [base + template.GRID if index < extra else base for index in range(count)]


def fingers(width, limit, counts):
    """The first finger count whose fingers fit under a limit."""
    for count in counts:
        parts = split(width, count)
        if max(parts) <= limit and min(parts) >= template.ACTIVE_WIDTH:
            return parts
    return None
