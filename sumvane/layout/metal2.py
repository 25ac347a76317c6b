# Metal2 between the stages of a cell

from dataclasses import dataclass

from . import template
from .stage import JOIN_VIA_ROW
from .template import LayoutError

# Horizontal tracks, the lowest at the Via1 row of the input pins
TRACK = template.VIA1 + 2 * template.VIA1_IN_METAL
TRACK_PITCH = TRACK + template.RULES["M2.b"]
TRACK_COUNT = 4
# A track one pitch under the pin row, which only a drain stub reaches
LOWEST = -1
# Tracks under it, down to the VSS rail, which a route reaches by jogging down from its vias
DEEPEST = -4
SPACE = template.RULES["M2.b"]


def track_bottom(level):
    return JOIN_VIA_ROW - template.VIA1_IN_METAL + level * TRACK_PITCH


@dataclass(frozen=True)
class Landing:
    """Where a net takes a Via1 from Metal1: its x and the tracks it can take it on."""

    x: int
    levels: tuple
    # the Metal1 stub (x0, y0, x1, y1) that is drawn up or down to the Via1, where the landing has one
    stub: tuple = None


@dataclass
class Route:
    net: str
    landings: list
    level: int = None

    @property
    def span(self):
        """The track's x extent: end caps over the vias on it, flush with the jogs that leave it."""
        ends = []
        for landing in self.landings:
            cap = template.VIA1_ENDCAP if self.level is None or self.via_level(landing) == self.level else 0
            ends += [landing.x - cap, landing.x + template.VIA1 + cap]
        return min(ends), max(ends)

    def via_level(self, landing):
        """The highest track at or under the route's own that the landing's Metal1 reaches, else its lowest."""
        under = [level for level in landing.levels if level <= self.level]
        return max(under) if under else min(landing.levels)

    def jogs(self):
        """(x0, x1, lowest level, highest level) of each vertical piece between a via and the track."""
        found = []
        for landing in self.landings:
            level = self.via_level(landing)
            if level != self.level:
                found.append((landing.x, landing.x + template.VIA1, min(level, self.level), max(level, self.level)))
        return found


def apart(first, second):
    return first[1] + SPACE <= second[0] or second[1] + SPACE <= first[0]


def boxes(route):
    """The Metal2 of a route on its track as (x0, y0, x1, y1): the track, and each jog from its via up."""
    bottom = track_bottom(route.level)
    low, high = route.span
    high = max(high, low + template.snap_up(-(-template.METAL2_AREA // TRACK)))
    found = [(low, bottom, high, bottom + TRACK)]
    for landing in route.landings:
        level = route.via_level(landing)
        if level == route.level:
            continue
        # a jog up from a pin or strap holds its via with end caps above and below
        if level < route.level and landing.stub is None:
            y = track_bottom(level) + template.VIA1_IN_METAL
            found.append((landing.x, y - template.VIA1_ENDCAP, landing.x + template.VIA1, bottom + TRACK))
            continue

        # Any other jog holds its via with end caps at the sides, within the
        # via's own track, so that the tracks next to it stay free
        found.append((landing.x, track_bottom(min(level, route.level)), landing.x + template.VIA1,
                      track_bottom(max(level, route.level)) + TRACK))
        found.append((landing.x - template.VIA1_ENDCAP, track_bottom(level),
                      landing.x + template.VIA1 + template.VIA1_ENDCAP, track_bottom(level) + TRACK))
    return found


def near(first, second):
    """Whether two boxes lie closer than M2.b."""
    return not (apart((first[0], first[2]), (second[0], second[2])) or apart((first[1], first[3]), (second[1], second[3])))


def clashes(route, others):
    """Whether any Metal2 of a route on its track lies closer than M2.b to that of a placed route."""
    own = boxes(route)
    return any(near(mine, theirs) for other in others for theirs in boxes(other) for mine in own)


def candidates(route, deepest=None):
    """Tracks to try for a route: those its vias reach or jog up to, lowest first, then those under them to deepest."""
    reached = [level for level in range(LOWEST, TRACK_COUNT)
               if all(min(landing.levels) <= level for landing in route.landings)]
    if deepest is None:
        return reached
    return reached + [level for level in range(min(reached, default=TRACK_COUNT) - 1, deepest - 1, -1)]


def assign(routes, limit=20000, deepest=None):
    """Give each route the lowest track that clashes with none placed before it, shortest first.

    Where a route finds no free track, the routes before it move in turn, and
    where that fails too, the longest routes are placed first. Each search
    stops after limit trials, so that the result is repeatable. Tracks under
    the landings, down to deepest, are tried only where deepest is given.
    """
    def width(route):
        return route.span[1] - route.span[0]

    failed = None
    for ordered in (sorted(routes, key=lambda route: (width(route), route.net)),
                    sorted(routes, key=lambda route: (-width(route), route.net))):
        for route in routes:
            route.level = None
        found, stuck = search(ordered, limit, deepest)
        if found:
            return routes
        failed = failed or stuck
    raise LayoutError(f"no Metal2 track is free for {failed}")


def open_track(route, placed, deepest=None):
    """Whether some track of a route clashes with none of the placed routes; the route's level is kept."""
    kept = route.level
    try:
        for level in candidates(route, deepest):
            route.level = level
            if not clashes(route, placed):
                return True
        return False
    finally:
        route.level = kept


def search(ordered, limit, deepest=None):
    """Depth-first search over the tracks of each route in turn; (found, the route that was left without one)."""
    trials = 0
    stuck = [-1, ordered[0].net if ordered else ""]

    def note(depth, net):
        if depth >= stuck[0]:
            stuck[:] = [depth, net]

    def step(index, placed):
        nonlocal trials
        if index == len(ordered):
            return True
        route = ordered[index]
        for level in candidates(route, deepest):
            trials += 1
            if trials > limit:
                return False
            route.level = level
            if clashes(route, placed):
                continue

            # look ahead: every route still to come must keep a free track
            now = placed + [route]
            later = next((item for item in ordered[index + 1:] if not open_track(item, now, deepest)), None)
            if later is not None:
                note(index + 1, later.net)
            elif step(index + 1, now):
                return True
        route.level = None
        note(index, route.net)
        return False

    return step(0, []), stuck[1]


def draw(drawing, routes):
    """Vias, jogs and tracks of the assigned routes."""
    for route in routes:
        for box in boxes(route):
            drawing.add("metal2", *box)
        for landing in route.landings:
            y = track_bottom(route.via_level(landing)) + template.VIA1_IN_METAL
            drawing.add("via1", landing.x, y, landing.x + template.VIA1, y + template.VIA1)


def check_edges(drawing):
    """Refuse Metal2 within half of M2.b of either side edge, where a neighbour's Metal2 may lie as close."""
    margin = SPACE // 2 + SPACE % 2
    for box in drawing.boxes:
        if box.layer == "metal2" and (box.x0 < margin or box.x1 > drawing.width - margin):
            raise LayoutError(f"Metal2 from {template.um(box.x0)} to {template.um(box.x1)} um comes within "
                              f"{template.um(margin)} um of a side edge of the {template.um(drawing.width)} um cell")
