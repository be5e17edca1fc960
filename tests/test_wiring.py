"""Spacing and errors of the block wiring"""
import pytest

from mesta.layout.tcl import Box
from mesta.layout.wiring import SPACE, WIDE, WIDE_SPACE, RoutingError, Wiring, access


class Canvas:
    def __init__(self):
        self.painted = []

    def paint(self, layer, box):
        self.painted.append((layer, box))

    def label(self, *args, **keywords):
        pass


def wiring_with(layer, box, net="a"):
    wiring = Wiring(Canvas(), 0, 100000)
    wiring.block(layer, box, net)
    return wiring


def shifted(box, dx=0, dy=0):
    return Box(box.x0 + dx, box.y0 + dy, box.x1 + dx, box.y1 + dy)


TAKEN = Box(10000, 10000, 11000, 10300)


@pytest.mark.parametrize("layer", sorted(SPACE))
@pytest.mark.parametrize("side", ["left", "right", "below", "above"])
def test_space_is_kept_on_every_side(layer, side):
    wiring = wiring_with(layer, TAKEN)
    space = SPACE[layer]
    moves = {"left": (-(1000 + space), 0), "right": (1000 + space, 0), "below": (0, -(300 + space)), "above": (0, 300 + space)}
    dx, dy = moves[side]
    print(f"{layer} {side}: at {space} nm and 5 nm closer")
    assert wiring.clear(layer, shifted(TAKEN, dx, dy), "b")
    closer = (dx + 5 * (dx < 0) - 5 * (dx > 0), dy + 5 * (dy < 0) - 5 * (dy > 0))
    assert not wiring.clear(layer, shifted(TAKEN, *closer), "b")


@pytest.mark.parametrize("wide_one", ["taken", "new"])
def test_wide_lines_keep_the_wide_space(wide_one):
    wide = Box(10000, 10000, 11000, 10000 + WIDE + 10)
    narrow = Box(10000, 10000, 11000, 10300)
    taken, new = (wide, narrow) if wide_one == "taken" else (narrow, wide)
    wiring = wiring_with("m2", taken)
    print(f"wide line {wide_one}: at {WIDE_SPACE} nm and 5 nm closer")
    assert wiring.clear("m2", shifted(new, 1000 + WIDE_SPACE), "b")
    assert not wiring.clear("m2", shifted(new, 1000 + WIDE_SPACE - 5), "b")

    # two narrow lines at the same distance
    assert wiring_with("m2", narrow).clear("m2", shifted(narrow, 1000 + WIDE_SPACE - 5), "b")


def test_a_line_just_at_wide_stays_narrow():
    line = Box(10000, 10000, 11000, 10000 + WIDE)
    wiring = wiring_with("m2", line)
    assert wiring.clear("m2", shifted(line, 1000 + SPACE["m2"]), "b")


def test_own_net_may_touch_and_an_unnamed_shape_may_not():
    wiring = wiring_with("m3", TAKEN, "a")
    assert wiring.clear("m3", shifted(TAKEN, 500), "a")
    assert not wiring.clear("m3", shifted(TAKEN, 500), "b")
    blocked = wiring_with("m3", TAKEN, None)
    assert not blocked.clear("m3", shifted(TAKEN, 500), "a")


def test_a_net_touching_another_is_not_painted():
    wiring = wiring_with("m3", TAKEN, "a")
    with pytest.raises(RoutingError, match="runs into another net"):
        wiring.paint("m3", shifted(TAKEN, 1000), "b")
    assert wiring.top.painted == []
    wiring.paint("m3", shifted(TAKEN, 1000), "a")
    assert wiring.top.painted == [("m3", shifted(TAKEN, 1000))]


def track(x0, x1, y, net="a"):
    return access("track", Box(x0, y - 150, x1, y + 150), net)


def test_direct_route_between_terminals():
    wiring = Wiring(Canvas(), 0, 100000)
    x = wiring.direct("a", track(10000, 14000, 10000), track(12000, 16000, 20000))
    assert 12360 <= x <= 13640
    assert {layer for layer, _ in wiring.top.painted} == {"m3", "via2"}


def test_terminals_that_share_no_x_fail():
    wiring = Wiring(Canvas(), 0, 100000)
    with pytest.raises(RoutingError, match="share no x"):
        wiring.direct("a", track(10000, 12000, 10000), track(13000, 15000, 20000))


def test_no_free_column_fails():
    wiring = wiring_with("m3", Box(0, 12000, 100000, 12300), "b")
    with pytest.raises(RoutingError, match="no free column"):
        wiring.direct("a", track(10000, 14000, 10000), track(12000, 16000, 20000))


def test_terminal_too_short_to_reach_fails():
    with pytest.raises(RoutingError, match="too short to reach"):
        access("strap", Box(10000, 10000, 10600, 10300), "a")


def test_route_reaching_another_net_fails():
    wiring = Wiring(Canvas(), 0, 100000)
    with pytest.raises(RoutingError, match="reaches terminals of b"):
        wiring.connect("a", [track(10000, 14000, 10000), track(10000, 14000, 20000, net="b")], 15000)


def test_blocked_trunk_fails():
    wiring = Wiring(Canvas(), 0, 100000, bottom=0, ceiling=40000)
    wiring.block("m4", Box(0, 0, 100000, 40000), "b")
    with pytest.raises(RoutingError, match="no trunk fits"):
        wiring.trunk_route("a", [track(10000, 14000, 10000)], 15000)
