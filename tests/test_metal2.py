# Metal2 router

import itertools

import pytest

from sumvane.layout import metal2, template
from sumvane.layout.drawing import Drawing
from sumvane.layout.metal2 import SPACE, Landing, Route
from sumvane.layout.template import LayoutError

# a landing on an input pin takes its via on track 0 only
PIN = (0,)


def route(net, *landings):
    return Route(net, [Landing(x, levels) for x, levels in landings])


def pins(net, *xs):
    return route(net, *[(x, PIN) for x in xs])


def distance(a, b):
    dx = max(a.x0 - b.x1, b.x0 - a.x1, 0)
    dy = max(a.y0 - b.y1, b.y0 - a.y1, 0)
    return (dx * dx + dy * dy) ** 0.5


def drawn(routes):
    """Each route's Metal2 boxes, drawn on its own so that every box keeps its net."""
    boxes = {}
    for item in routes:
        drawing = Drawing(item.net)
        metal2.draw(drawing, [item])
        boxes[item.net] = [box for box in drawing.boxes if box.layer == "metal2"]
    return boxes


def least_space(routes):
    """The least distance between Metal2 of two different nets, and the pair."""
    boxes = drawn(routes)
    return min((distance(a, b), first, second)
               for first, second in itertools.combinations(sorted(boxes), 2)
               for a in boxes[first] for b in boxes[second])


def levels(routes):
    return {item.net: item.level for item in routes}


def test_nested_nets_take_one_track_each():
    print("a short net inside the span of a long one, given in both orders")
    for order in (0, 1):
        routes = [pins("OUTER", 1000, 9000), pins("INNER", 3000, 6000)]
        if order:
            routes.reverse()
        assert levels(metal2.assign(routes)) == {"INNER": 0, "OUTER": 1}
        inner, outer = sorted(routes, key=lambda item: item.net)
        assert not metal2.clashes(inner, [outer]) and not metal2.clashes(outer, [inner])
        space = least_space(routes)
        print(f"  least Metal2 space {space[0]:.0f} nm between {space[1]} and {space[2]}")
        assert space[0] >= SPACE


def test_nested_nets_past_the_track_count_are_refused():
    print(f"{metal2.TRACK_COUNT} nested nets fit, one more does not")
    nest = [pins(f"N{index}", 5000 - 600 * index, 5000 + 600 * index) for index in range(1, metal2.TRACK_COUNT + 1)]
    assert levels(metal2.assign(nest)) == {f"N{index}": index - 1 for index in range(1, metal2.TRACK_COUNT + 1)}
    assert least_space(nest)[0] >= SPACE
    outermost = metal2.TRACK_COUNT + 1
    nest = [pins(f"N{index}", 5000 - 600 * index, 5000 + 600 * index) for index in range(1, outermost + 1)]
    with pytest.raises(LayoutError, match=f"no Metal2 track is free for N{outermost}"):
        metal2.assign(nest)


# Two nets whose pins alternate along one side cannot both be joined in Metal2:
# the second net's jog off track 0 always crosses the first net's track or its
# jog. The router refuses the later of the two, shortest first.
@pytest.mark.parametrize("first, second, refused", [
    ((1000, 6000), (3000, 9000), "B"),
    ((1000, 7000), (3000, 8000), "A"),
    ((1000, 6000), (3000, 8000), "B"),
], ids=["A shorter", "B shorter", "equal spans"])
def test_interleaved_nets_on_one_side_are_refused(first, second, refused):
    print(f"A on pins at {first}, B on pins at {second}")
    for order in (0, 1):
        routes = [pins("A", *first), pins("B", *second)]
        if order:
            routes.reverse()
        with pytest.raises(LayoutError, match=f"no Metal2 track is free for {refused}"):
            metal2.assign(routes)


def test_interleaved_nets_are_refused_with_tracks_to_spare(monkeypatch):
    print("the interleaved pair again with twice the tracks")
    monkeypatch.setattr(metal2, "TRACK_COUNT", 2 * metal2.TRACK_COUNT)
    with pytest.raises(LayoutError, match="no Metal2 track is free for B"):
        metal2.assign([pins("A", 1000, 6000), pins("B", 3000, 9000)])


def test_strap_landing_is_never_put_on_track_0():
    print("a net whose strap takes its via on track 1 only, alone and with track 1 taken")
    for strap in ((1,), (1, 2, 3)):
        alone = route("STRAP", (2000, strap), (6000, PIN))
        metal2.assign([alone])
        assert alone.level == 1

        # take track 1 over the strap with a strap net of its own
        blocked = route("STRAP", (2000, strap), (6000, PIN))
        other = route("OTHER", (3000, (1,)), (4000, (1,)))
        metal2.assign([blocked, other])
        assert (other.level, blocked.level) == (1, 2)
        assert blocked.via_level(blocked.landings[0]) == max(level for level in strap if level <= 2)

    # leave track 0 free under the strap for a pin net beside it
    for order in (0, 1):
        routes = [route("STRAP", (2000, (1,)), (2500, (1,))), pins("PIN", 1000, 3000)]
        if order:
            routes.reverse()
        assert levels(metal2.assign(routes)) == {"STRAP": 1, "PIN": 0}


def test_shortest_first_in_every_order():
    print("three nested nets of unequal spans and one apart, in every order of input")
    expected = None
    for order in itertools.permutations(range(4)):
        routes = [pins("LONG", 500, 9000), pins("MIDDLE", 1500, 7000), pins("SHORT", 3000, 5000),
                  pins("APART", 11000, 16000)]
        result = levels(metal2.assign([routes[index] for index in order]))
        expected = expected or result
        assert result == expected
    assert expected == {"SHORT": 0, "MIDDLE": 1, "LONG": 2, "APART": 0}


def test_jog_through_a_track_is_a_clash():
    print("a jog off track 0 inside, just clear of and just inside M2.b of a route on track 0")
    under = pins("UNDER", 1000, 5000)
    under.level = 0
    edge = under.span[1]
    for x, clash in ((3000, True), (edge + SPACE, False), (edge + SPACE - template.GRID, True)):
        over = pins("OVER", x, x + 4000)
        over.level = 1
        print(f"  jog at {x} nm, track 0 ends at {edge} nm: clash {clash}")
        assert metal2.clashes(over, [under]) is clash
        assert metal2.clashes(under, [over]) is clash

    # repeat past the left end of the track
    start = under.span[0]
    for x, clash in ((start - SPACE - template.VIA1, False), (start - SPACE - template.VIA1 + template.GRID, True)):
        over = pins("OVER", x - 4000, x)
        over.level = 1
        assert metal2.clashes(over, [under]) is clash
        assert metal2.clashes(under, [over]) is clash


def test_span_caps_only_the_vias_on_its_own_track():
    print("end caps of a route over its own vias, flush with its jogs")
    cap, via = template.VIA1_ENDCAP, template.VIA1
    mixed = route("MIXED", (1000, (1,)), (5000, PIN))
    assert mixed.span == (1000 - cap, 5000 + via + cap)
    mixed.level = 1
    assert mixed.span == (1000 - cap, 5000 + via)
    assert mixed.jogs() == [(5000, 5000 + via, 0, 1)]
    both = pins("BOTH", 1000, 5000)
    both.level = 0
    assert both.span == (1000 - cap, 5000 + via + cap)
    both.level = 2
    assert both.span == (1000, 5000 + via)


def test_short_route_meets_the_area_rule():
    print("a route of one via is widened to M2.d")
    short = pins("SHORT", 1000)
    metal2.assign([short])
    track = drawn([short])["SHORT"][0]
    assert (track.x1 - track.x0) * (track.y1 - track.y0) >= template.METAL2_AREA
    assert track.y1 - track.y0 >= template.METAL2_WIDTH


# A jog holds its via with end caps above and below, so one that starts on a
# strap's via above track 0 reaches 40 nm under its track. The router judges
# the drawn boxes, so it either keeps M2.b to a route on the track below or
# refuses the net; it never draws the two closer.
@pytest.mark.parametrize("case", ["nested", "strap over a track"])
def test_drawn_routes_keep_metal2_space(case):
    print(f"Metal2 of the assigned routes, {case}")
    if case == "nested":
        routes = [pins("OUTER", 1000, 9000), pins("INNER", 3000, 6000), route("STRAP", (11000, (1,)), (14000, PIN))]
    else:
        routes = [route("BLOCK", (2500, (1,)), (3500, (1,))), pins("PIN", 600, 2000),
                  route("STRAP", (1000, (1,)), (5000, PIN))]
    try:
        metal2.assign(routes)
    except LayoutError as error:
        print(f"  refused: {error}")
        assert case == "strap over a track" and "no Metal2 track is free for STRAP" in str(error)
        return
    print(f"  tracks {levels(routes)}")
    space, first, second = least_space(routes)
    print(f"  least Metal2 space {space:.0f} nm between {first} and {second}")
    assert space >= SPACE
