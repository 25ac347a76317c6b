# Metal2 between the stages of a cell

from dataclasses import dataclass

from . import template
from .stage import JOIN_VIA_ROW
from .template import LayoutError

# Horizontal tracks, the lowest at the Via1 row of the input pins
TRACK = template.VIA1 + 2 * template.VIA1_IN_METAL
TRACK_PITCH = TRACK + template.RULES["M2.b"]
TRACK_COUNT = 4
SPACE = template.RULES["M2.b"]


def track_bottom(level):
    return JOIN_VIA_ROW - template.VIA1_IN_METAL + level * TRACK_PITCH


@dataclass(frozen=True)
class Landing:
    """Where a net takes a Via1 from Metal1: its x and the tracks it can take it on."""

    x: int
    levels: tuple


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
        """The highest track at or under the route's own that the landing's Metal1 reaches."""
        return max(level for level in landing.levels if level <= self.level)

    def jogs(self):
        """(x0, x1, lowest level, highest level) of each vertical piece, from the via up to the track."""
        return [(landing.x, landing.x + template.VIA1, self.via_level(landing), self.level)
                for landing in self.landings if self.via_level(landing) < self.level]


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
        if level < route.level:
            # a jog holds its via with end caps above and below
            y = track_bottom(level) + template.VIA1_IN_METAL
            found.append((landing.x, y - template.VIA1_ENDCAP, landing.x + template.VIA1, bottom + TRACK))
    return found


def near(first, second):
    """Whether two boxes lie closer than M2.b."""
    return not (apart((first[0], first[2]), (second[0], second[2])) or apart((first[1], first[3]), (second[1], second[3])))


def clashes(route, others):
    """Whether any Metal2 of a route on its track lies closer than M2.b to that of a placed route."""
    own = boxes(route)
    return any(near(mine, theirs) for other in others for theirs in boxes(other) for mine in own)


def assign(routes):
    """Give each route the lowest track that clashes with none placed before it, shortest first."""
    placed = []
    for route in sorted(routes, key=lambda route: (route.span[1] - route.span[0], route.net)):
        for level in range(TRACK_COUNT):
            if any(min(landing.levels) > level for landing in route.landings):
                continue
            route.level = level
            if not clashes(route, placed):
                break
        else:
            raise LayoutError(f"no Metal2 track is free for {route.net}")
        placed.append(route)
    return routes


def draw(drawing, routes):
    """Vias, jogs and tracks of the assigned routes."""
    for route in routes:
        for box in boxes(route):
            drawing.add("metal2", *box)
        for landing in route.landings:
            y = track_bottom(route.via_level(landing)) + template.VIA1_IN_METAL
            drawing.add("via1", landing.x, y, landing.x + template.VIA1, y + template.VIA1)
