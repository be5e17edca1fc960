# Layout primitives

import shutil

import pytest

from mesta.layout import build
from mesta.layout.checks import floating_metal, grown_nets, lone_cuts, shorts
from mesta.layout.devices import DOUBLE_MIN_PITCH, STRIP_PITCH, Finger, generated_mos, generated_rppd, mos_row
from mesta.layout.primitives.diffpair_cc import diffpair_cc
from mesta.layout.primitives.guard_ring import guard_ring, is_closed
from mesta.layout.primitives.mim_array_cc import centre_of, grid_shape, mim_array_cc, picture, ring_gaps
from mesta.layout.primitives.mirror_ratio import BREAK, fingers_of, interleave, mirror_ratio, mirrored
from mesta.layout.primitives.via_strap import via_positions, via_strap
from mesta.layout.tcl import Box


def centroid(row, unit):
    centres = [(x0 + x1) / 2 for finger, (x0, x1) in zip(row.fingers, row.gates) if finger.unit == unit and not finger.dummy]
    return sum(centres) / len(centres)


def sides_of(row):
    return "".join(finger.unit for finger in row.fingers if not finger.dummy)


# Differential pair

def test_pair_is_abba_with_a_dummy_at_each_end():
    pair = diffpair_cc("sg13_lv_nmos", 1.0, 0.5, 4)
    row = pair.rows[0]
    print("pair order:", sides_of(row))
    assert pair.patterns == ["ABBA"]
    assert sides_of(row) == "AABBBBAA"
    assert row.fingers[0].dummy and row.fingers[-1].dummy
    assert sum(f.dummy for f in row.fingers) == 2
    assert centroid(row, "A") == centroid(row, "B")


def test_pair_counts_fingers_and_dummies_from_parameters():
    pair = diffpair_cc("sg13_lv_pmos", 1.5, 0.3, 8, dummies=2)
    row = pair.rows[0]
    assert sum(f.unit == "A" for f in row.fingers) == 8
    assert sum(f.unit == "B" for f in row.fingers) == 8
    assert [f.dummy for f in row.fingers[:2] + row.fingers[-2:]] == [True] * 4
    assert not row.fingers[2].dummy and not row.fingers[-3].dummy
    assert pair.layout.count("nwell") == 1
    assert pair.ring.parameters["kind"] == "nwell"


def test_dummies_are_tied_to_the_shared_source_beside_them():
    row = diffpair_cc("sg13_lv_nmos", 1.0, 0.5, 4).rows[0]
    for dummy, neighbour in ((row.fingers[0], row.fingers[1]), (row.fingers[-1], row.fingers[-2])):
        assert dummy.gate == dummy.left == dummy.right == "s"
        assert "s" in (neighbour.left, neighbour.right)
    assert len(row.islands) == 1


def breaks_have_dummies(row):
    """Whether every island of a row begins and ends with a dummy tied to the strip beside it."""
    for index, (finger, following) in enumerate(zip(row.fingers, row.fingers[1:])):
        if finger.right != following.left and not (finger.dummy and following.dummy):
            return False
    return row.fingers[0].dummy and row.fingers[-1].dummy


def test_separate_sources_end_every_island_in_dummies_on_their_own_source():
    pair = diffpair_cc("sg13_lv_nmos", 2.0, 1.0, 4, sources="separate")
    row = pair.rows[0]
    print("pair fingers:", "".join("d" if f.dummy else f.unit for f in row.fingers))
    assert len(row.islands) == 3
    assert breaks_have_dummies(row)
    for island in row.islands:
        nets = {net for centre, net in row.strips if island.x0 < centre < island.x1}
        assert len(nets & {"sa", "sb"}) == 1
    dummies = [f.gate for f in row.fingers if f.dummy]
    assert all(f.gate == f.left == f.right for f in row.fingers if f.dummy)
    assert dummies.count("sa") == dummies.count("sb") == 4
    assert set(pair.terminals) == {"ga", "gb", "da", "db", "sa", "sb", "bulk"}


@pytest.mark.parametrize("fingers", [4, 8, 12])
def test_separate_sources_give_both_sides_as_many_dummies(fingers):
    row = diffpair_cc("sg13_lv_nmos", 1.0, 0.5, fingers, sources="separate").rows[0]
    dummies = [f.gate for f in row.fingers if f.dummy]
    print(fingers, "fingers per side:", dummies.count("sa"), "and", dummies.count("sb"), "dummies")
    assert dummies.count("sa") == dummies.count("sb")
    assert breaks_have_dummies(row)
    units = [f.unit or "d" for f in row.fingers]
    assert units == units[::-1]


def test_a_row_with_a_bare_break_is_caught():
    fingers = [Finger("s", "s", "s", "bottom", dummy=True), Finger("g", "s", "d"), Finger("g", "x", "y"),
               Finger("y", "y", "y", "bottom", dummy=True)]
    row = mos_row("sg13_lv_nmos", 1000, 500, fingers, ["d", "s", "x", "y"])
    assert not breaks_have_dummies(row)


def test_ab_pair_is_its_own_mirror_image_with_the_sides_swapped():
    pair = diffpair_cc("sg13_lv_pmos", 2.0, 0.5, 4, sources="separate", pattern="AB", gates="shared")
    row = pair.rows[0]
    units = [f.unit for f in row.fingers]
    swap = {"A": "B", "B": "A", "": ""}
    assert units == [swap[unit] for unit in units[::-1]]
    assert row.levels == [["da", "db"], ["sa", "sb"]]
    boxes = dict(row.track_boxes)
    middle = (row.gates[0][0] + row.gates[-1][1]) / 2
    for a, b in (("da", "db"), ("sa", "sb")):
        assert boxes[a].y0 == boxes[b].y0
        assert boxes[a].x1 < middle < boxes[b].x0
    assert set(pair.terminals) == {"g", "da", "db", "sa", "sb", "bulk"}
    assert pair.terminal("g").box.y0 > row.width


@pytest.mark.parametrize("fingers", [8, 16])
def test_abbabaab_pair_gives_each_side_one_end_and_as_many_islands(fingers):
    pair = diffpair_cc("sg13_lv_nmos", 1.0, 0.35, fingers, sources="separate", pattern="ABBABAAB")
    row = pair.rows[0]
    units = [f.unit for f in row.fingers if not f.dummy]
    swap = {"A": "B", "B": "A"}
    print("pair fingers:", "".join("d" if f.dummy else f.unit for f in row.fingers))
    assert units == [swap[unit] for unit in units[::-1]]
    assert abs(centroid(row, "A") - centroid(row, "B")) < 1e-6
    islands = [part for part in "".join("d" if f.dummy else f.unit for f in row.fingers).split("d") if part]
    assert len(islands) == len(row.islands)
    assert all(len(set(island)) == 1 for island in islands)
    assert [island[0] for island in islands].count("A") == [island[0] for island in islands].count("B")
    dummies = [f.gate for f in row.fingers if f.dummy]
    assert dummies.count("sa") == dummies.count("sb")
    assert breaks_have_dummies(row)
    assert pair.terminal("ga").box.y0 > row.width and pair.terminal("gb").box.y1 < 0


def test_abbabaab_pair_refuses_fingers_short_of_two_groups():
    with pytest.raises(ValueError, match="common-centroid"):
        diffpair_cc("sg13_lv_nmos", 1.0, 0.35, 4, sources="separate", pattern="ABBABAAB")


def test_shared_source_keeps_one_diffusion():
    pair = diffpair_cc("sg13_lv_nmos", 1.0, 0.5, 8)
    assert len(pair.rows[0].islands) == 1
    assert set(pair.terminals) == {"ga", "gb", "da", "db", "s", "bulk"}


def test_gate_straps_lie_above_and_below_the_row():
    pair = diffpair_cc("sg13_lv_nmos", 1.0, 0.5, 4)
    row = pair.rows[0]
    assert pair.terminal("ga").box.y0 > row.width
    assert pair.terminal("gb").box.y1 < 0
    tracks = sorted(row.tracks.values(), key=lambda box: box.y0)
    assert all(b.y0 - a.y1 >= 210 for a, b in zip(tracks, tracks[1:]))


def test_degeneration_resistor_is_placed_inside_the_ring():
    pair = diffpair_cc("sg13_lv_nmos", 2.0, 1.0, 4, sources="separate", resistor=(0.5, 4.0))
    assert len(pair.layout.generated) == 1 and pair.layout.generated[0].device == "rppd"
    assert pair.ring.inner.contains(Box.around(pair.layout.outlines))


def test_pair_can_be_placed_flipped():
    pair = diffpair_cc("sg13_lv_nmos", 1.0, 0.5, 4)
    from mesta.layout.tcl import Layout
    block = Layout("block")
    terminals = pair.place_into(block, 10.0, 0.0, flip_y=True, prefix="p_")
    assert terminals["p_ga"][0].box.y1 < 0 < terminals["p_gb"][0].box.y0


@pytest.mark.parametrize("fingers", [2, 6])
def test_pair_refuses_finger_counts_without_a_common_centroid(fingers):
    with pytest.raises(ValueError, match="common-centroid"):
        diffpair_cc("sg13_lv_nmos", 1.0, 0.5, fingers)


@pytest.mark.parametrize("change, message", [
    ({"device": "nokit_nmos"}, "unknown device"),
    ({"w": -1.0}, "positive"),
    ({"l": 0.1}, "below"),
    ({"l": 0.505}, "multiple of 10 nm"),
    ({"fingers": None}, "missing"),
    ({"fingers": 5}, "even"),
    ({"dummies": 0}, "at least 1"),
    ({"sources": "floating"}, "sources"),
    ({"resistor": (0.5, 4.0)}, "separate sources"),
])
def test_pair_refuses_bad_parameters(change, message):
    parameters = {"device": "sg13_lv_nmos", "w": 1.0, "l": 0.5, "fingers": 4} | change
    with pytest.raises(ValueError, match=message):
        diffpair_cc(**parameters)


# Mirror

def test_mirror_units_follow_the_ratios():
    mirror = mirror_ratio("sg13_lv_nmos", 1.0, 1.0, 2, [2, 2, 1])
    row = mirror.rows[0]
    fingers = [f.unit for f in row.fingers if not f.dummy]
    print("mirror order:", mirror.patterns[0])
    assert {unit: fingers.count(unit) for unit in set(fingers)} == {"ref": 4, "out1": 4, "out2": 4, "out3": 2}
    assert row.fingers[0].dummy and row.fingers[-1].dummy
    assert mirror.patterns[0] == mirror.patterns[0][::-1]
    assert set(mirror.terminals) == {"g", "s", "ref", "out1", "out2", "out3", "bulk"}


def test_mirror_diode_joins_reference_drain_to_gate_strap():
    mirror = mirror_ratio("sg13_lv_nmos", 1.0, 1.0, 1, [2])
    strap = mirror.terminal("g").box
    row = mirror.rows[0]
    bars = [shape.box for shape in row.layout.shapes if shape.layer == "m1"]
    reference = [centre for centre, net in row.strips if net == "ref"]
    assert reference
    for centre in reference:
        assert any(bar.x0 < centre < bar.x1 and bar.y1 >= strap.y0 and bar.y0 < row.width for bar in bars)


def finger_places(tokens):
    """Each device's finger positions in a row of tokens, breaks counted as a place of their own."""
    places, position = {}, 0
    for token in tokens:
        if token == BREAK:
            position += 1
            continue
        kind, name = token
        for _ in range(2 if kind == "U" else 1):
            places.setdefault(name, []).append(position)
            position += 1
    return places, position - 1


def reads_the_same_both_ways(tokens, counts):
    """Whether a row reads the same from both ends and holds every device at its count with its centroid in the middle."""
    places, last = finger_places(tokens)
    if tokens != mirrored(tokens) or {name: len(found) for name, found in places.items()} != \
            {name: 2 * count for name, count in counts.items()}:
        return False
    return all(abs(sum(found) / len(found) - last / 2) < 1e-9 for found in places.values())


@pytest.mark.parametrize("counts", [
    {"ref": 1, "out1": 4}, {"ref": 4, "out1": 1}, {"ref": 2, "out1": 2, "out2": 2, "out3": 1},
    {"ref": 1, "out1": 1, "out2": 4}, {"ref": 1, "out2": 4, "out1": 1}, {"out1": 1, "ref": 1, "out2": 4},
    {"ref": 3, "out1": 1}, {"ref": 1, "out1": 3}, {"ref": 1, "out1": 1, "out2": 1},
    {"ref": 1, "out1": 5, "out2": 5, "out3": 1, "out4": 1}, {"ref": 2, "out1": 5, "out2": 7},
])
def test_interleaving_is_symmetric_for_any_counts_in_either_order(counts):
    order = interleave(counts)
    print(counts, "->", " ".join(token if token == BREAK else f"{token[0]}:{token[1]}" for token in order))
    assert reads_the_same_both_ways(order, counts)


@pytest.mark.parametrize("first, second", [("out1", "out2"), ("out2", "out1")])
def test_two_odd_counts_give_the_same_row_whichever_comes_first(first, second):
    one = interleave({"ref": 4, first: 1, second: 1})
    other = interleave({"ref": 4, second: 1, first: 1})
    assert one == other
    assert reads_the_same_both_ways(one, {"ref": 4, first: 1, second: 1})


def test_an_odd_pair_of_outputs_keeps_equal_dummies():
    counts = {"ref": 1, "out1": 5, "out2": 5}
    tokens = interleave(counts, [("out1", "out2")])
    assert reads_the_same_both_ways(tokens, counts)
    fingers = fingers_of(tokens, "ref")
    dummies = [f.gate for f in fingers if f.dummy]
    print("dummies:", dummies)
    assert dummies.count("out1") == dummies.count("out2")


def test_the_old_dict_order_row_is_caught():
    # out2 out2 ref out1 out2 out2, as mirror_ratio_c used to give
    old = [("U", "out2"), ("U", "out2"), ("U", "ref"), ("U", "out1"), ("U", "out2"), ("U", "out2")]
    assert not reads_the_same_both_ways(old, {"ref": 1, "out1": 1, "out2": 4})


def test_mirror_row_follows_its_symmetric_order_and_breaks_hold_dummies():
    mirror = mirror_ratio("sg13_lv_nmos", 1.0, 1.0, 1, [1, 1, 4])
    row = mirror.rows[0]
    assert breaks_have_dummies(row)
    units = [f.unit or "dummy" for f in row.fingers]
    assert units == units[::-1]


def test_mirror_pairs_have_mirror_image_neighbours():
    mirror = mirror_ratio("sg13_lv_nmos", 2.0, 1.0, 1, [2, 2, 1, 1, 3], pairs=[(1, 2), (3, 4)])
    levels = [level[0] for level in mirror.rows[0].levels]
    print("tracks bottom up:", levels)
    swap = {"out1": "out2", "out2": "out1", "out3": "out4", "out4": "out3"}
    assert [swap.get(net, net) for net in levels[::-1]] == levels


@pytest.mark.parametrize("change, message", [
    ({"device": "nokit_nmos"}, "unknown device"),
    ({"outputs": [2, 0]}, "at least 1"),
    ({"reference": 0}, "at least 1"),
    ({"w": -0.5}, "positive"),
    ({"outputs": None}, "missing"),
    ({"outputs": "two"}, "list"),
    ({"pairs": [(1, 3)]}, "pair"),
    ({"ring": False}, "ring"),
])
def test_mirror_refuses_bad_parameters(change, message):
    parameters = {"device": "sg13_lv_nmos", "w": 1.0, "l": 1.0, "reference": 1, "outputs": [1]} | change
    with pytest.raises(ValueError, match=message):
        mirror_ratio(**parameters)


# Guard ring

@pytest.mark.parametrize("kind, tap, well", [("substrate", "psd", 0), ("nwell", "nsd", 1)])
def test_ring_is_closed_around_its_inner_box(kind, tap, well):
    ring = guard_ring(kind, (0.0, 0.0, 3.0, 2.0))
    assert is_closed(ring.sides)
    assert ring.layout.count(tap) == 4 and ring.layout.count("m1") == 4
    assert ring.layout.count("nwell") == well
    assert not any(ring.inner.overlaps(shape.box) for shape in ring.layout.shapes if shape.layer != "nwell")
    assert ring.outer.contains(ring.inner)


def test_ring_check_sees_a_missing_side():
    ring = guard_ring("substrate", (0.0, 0.0, 3.0, 2.0))
    broken = dict(ring.sides)
    broken["left"] = Box(broken["left"].x0, broken["left"].y0, broken["left"].x1, broken["left"].y1 - 500)
    assert not is_closed(broken)


@pytest.mark.parametrize("inner, message", [
    ((0.0, 0.0, 0.0, 0.0), "at least"),
    ((0.0, 0.0, 3.0, 0.2), "at least"),
    ("everywhere", "Box"),
])
def test_ring_refuses_bad_boxes(inner, message):
    with pytest.raises(ValueError, match=message):
        guard_ring("substrate", inner)


def test_ring_refuses_unknown_kind_and_missing_box():
    with pytest.raises(ValueError, match="unknown ring kind"):
        guard_ring("nokit_well", (0.0, 0.0, 1.0, 1.0))
    with pytest.raises(ValueError, match="missing"):
        guard_ring("substrate")


# Via strap

@pytest.mark.parametrize("size, count", [
    ((1.0, 1.0), 4),       # 2 by 2
    ((1.52, 1.52), 9),     # 3 by 3 at the normal gap
    ((1.53, 1.53), 9),     # 4 by 4 would fit, so the large-array gap leaves 3 by 3
    ((1.53, 1.12), 12),    # 4 by 3 keeps the normal gap
    ((2.0, 2.0), 16),
])
def test_via_counts_follow_the_box(size, count):
    strap = via_strap("m1", "m3", (0.0, 0.0, *size))
    assert strap.via_counts == {"via1": count, "via2": count}
    assert strap.layout.count("via1") == count


def test_vias_keep_their_spacing_and_enclosure():
    for size in ((1.53, 1.12), (2.0, 2.0)):
        box = Box.from_um(0, 0, *size)
        positions = via_positions(box)
        large = len({x for x, _ in positions}) > 3 and len({y for _, y in positions}) > 3
        xs = sorted({x for x, _ in positions})
        assert all(b - a - 200 >= (280 if large else 210) for a, b in zip(xs, xs[1:]))
        assert min(xs) - box.x0 >= 50 and box.x1 - (max(xs) + 200) >= 50


@pytest.mark.parametrize("parameters, message", [
    ({"bottom": "m3", "top": "m1", "box": (0, 0, 1, 1)}, "above"),
    ({"bottom": "m1", "top": "m9", "box": (0, 0, 1, 1)}, "unknown metal"),
    ({"bottom": "m1", "top": "m2", "box": (0, 0, 0.2, 0.2)}, "too small|least area"),
    ({"bottom": "m1", "top": "m2", "box": (0, 0, 0, 0)}, "no area"),
    ({"bottom": "m1", "top": "m2"}, "missing"),
])
def test_via_strap_refuses_bad_parameters(parameters, message):
    with pytest.raises(ValueError, match=message):
        via_strap(**parameters)


# MIM array

MIM_CASES = [(2.0, [4]), (3.5, [12]), (5.0, [8, 8]), (2.0, [8]), (2.0, [16]), (2.0, [4, 12]), (2.5, [12, 12])]


@pytest.mark.parametrize("unit, units", MIM_CASES)
def test_mim_classes_have_their_centroids_at_the_array_centre(unit, units):
    array = mim_array_cc(unit, units)
    centre_x, centre_y = centre_of(array)
    print(f"{units} of {unit} um, grid {array.grid}:")
    print(picture(array))
    for capacitor in range(len(units)):
        for orientation in (0, 1):
            members = [item for item in array.units if item.capacitor == capacitor and item.orientation == orientation]
            x = sum(item.x for item in members) / len(members)
            y = sum(item.y for item in members) / len(members)
            print(f"  capacitor {capacitor + 1}, orientation {orientation}: {len(members)} units, "
                  f"centroid off the centre by ({(x - centre_x) / 1000:.3f}, {(y - centre_y) / 1000:.3f}) um")
            assert x == pytest.approx(centre_x, abs=1e-6) and y == pytest.approx(centre_y, abs=1e-6)


@pytest.mark.parametrize("unit, units", MIM_CASES)
def test_mim_capacitors_split_their_plates_evenly(unit, units):
    array = mim_array_cc(unit, units)
    for capacitor, ((a, b), count) in enumerate(zip(array.nets, units)):
        members = [item for item in array.units if item.capacitor == capacitor]
        tops = [item.top for item in members]
        print(f"{units}: capacitor {capacitor + 1} has {tops.count(a)} tops on {a} and {tops.count(b)} on {b}")
        assert len(members) == count
        assert tops.count(a) == tops.count(b) == count // 2
        assert all({item.top, item.bottom} == {a, b} for item in members)


@pytest.mark.parametrize("unit, units", MIM_CASES)
def test_mim_dummy_ring_is_closed(unit, units):
    array = mim_array_cc(unit, units)
    rows, columns = array.grid
    dummies = [item for item in array.units if item.dummy]
    print(f"{units}: {len(dummies)} dummies around {rows} by {columns}")
    assert ring_gaps(array) == []
    assert len(dummies) == 2 * (rows + columns) + 4
    assert all(item.top == item.bottom == "dummy" for item in dummies)
    assert not any(item.dummy for item in array.units if 0 < item.row <= rows and 0 < item.column <= columns)


def test_a_missing_dummy_opens_the_ring():
    array = mim_array_cc(2.0, [4])
    array.units = [item for item in array.units if (item.row, item.column) != (0, 2)]
    assert ring_gaps(array) == [(0, 2)]


@pytest.mark.parametrize("unit, units", MIM_CASES[:3])
def test_mim_plates_reach_their_own_nets_only(unit, units):
    import klayout.db as db

    array = mim_array_cc(unit, units)
    seeds = {net: [(terminal.layer, terminal.box) for terminal in terminals] for net, terminals in array.terminals.items()}
    assert shorts(array.layout, seeds) == []
    assert floating_metal(array.layout) == []
    assert lone_cuts(array.layout) == []
    grown = grown_nets(array.layout, seeds)
    for item in array.units:
        for net, pad in ((item.top, item.top_pad), (item.bottom, item.bottom_pad)):
            region = db.Region(db.Box(pad.x0, pad.y0, pad.x1, pad.y1))
            reached = [name for name in grown if not grown[name]["m5"].interacting(region).is_empty()]
            assert reached == [net], (item, reached)
    print(f"{units}: {len(array.units)} units reach their nets, no shorts, no floating metal, no lone cuts")


def test_mim_terminals_are_spines_on_metal3():
    assert set(mim_array_cc(2.0, [4]).terminals) == {"a", "b", "dummy"}
    array = mim_array_cc(2.0, [4, 4])
    assert set(array.terminals) == {"a1", "b1", "a2", "b2", "dummy"}
    assert all(terminal.layer == "m3" for terminals in array.terminals.values() for terminal in terminals)
    assert all(len(terminals) == 2 for terminals in array.terminals.values())


@pytest.mark.parametrize("total, shape", [(4, (2, 2)), (8, (2, 4)), (12, (3, 4)), (16, (4, 4)), (20, (4, 5)), (28, (4, 7))])
def test_mim_grid_is_the_most_nearly_square(total, shape):
    assert grid_shape(total) == shape


@pytest.mark.parametrize("change, message", [
    ({"unit": None}, "missing"),
    ({"units": None}, "missing"),
    ({"unit": -2.0}, "positive"),
    ({"unit": 2.005}, "multiple of 10 nm"),
    ({"units": 8}, "list"),
    ({"units": []}, "list"),
    ({"units": [6]}, "multiple of 4"),
    ({"units": [4.0]}, "whole number"),
    ({"units": [4, 4, 4]}, "at most 2"),
])
def test_mim_array_refuses_bad_parameters(change, message):
    parameters = {"unit": 2.0, "units": [4]} | change
    with pytest.raises(ValueError, match=message):
        mim_array_cc(**parameters)


# Limits, each met and just missed

@pytest.mark.parametrize("make, good, bad", [
    (lambda w: diffpair_cc("sg13_lv_nmos", w, 0.5, 4), 0.3, 0.295),
    (lambda l: diffpair_cc("sg13_lv_nmos", 1.0, l, 4), 0.13, 0.125),
    (lambda w: generated_rppd(w, 2.0), 0.5, 0.495),
    (lambda side: guard_ring("nwell", (0.0, 0.0, side, side)), 0.3, 0.295),
    (lambda height: via_strap("m1", "m2", (0.0, 0.0, 0.3, height)), 0.48, 0.475),
    (lambda side: via_strap("m1", "m2", (0.0, 0.0, side, 1.0)), 0.3, 0.295),
    (lambda unit: mim_array_cc(unit, [4]), 2.0, 1.99),
    (lambda unit: mim_array_cc(unit, [4]), 30.0, 30.01),
    (lambda count: mim_array_cc(2.0, [count]), 4, 3),
    (lambda count: mim_array_cc(2.0, [count]), 8, 7),
    (lambda count: mim_array_cc(2.0, [32, count]), 32, 36),
    (lambda capacitors: mim_array_cc(2.0, [4] * capacitors), 2, 3),
])
def test_limits(make, good, bad):
    make(good)
    with pytest.raises(ValueError):
        make(bad)


# Single generated devices

def test_generated_devices_refuse_bad_input():
    with pytest.raises(ValueError, match="unknown device"):
        generated_mos("nokit_nmos", 1.0, 0.5)
    with pytest.raises(ValueError, match="Rppd.a"):
        generated_rppd(0.3, 4.0)


def test_row_refuses_a_gate_net_on_both_sides():
    fingers = [Finger("g", "s", "d", "top"), Finger("g", "d", "s", "bottom")]
    with pytest.raises(ValueError, match="both sides"):
        mos_row("sg13_lv_nmos", 1000, 500, fingers)


def test_a_diode_strap_runs_over_every_strip_of_its_net():
    fingers = [Finger("g", "g", "d", "top"), Finger("x", "d", "s", "top")]
    row = mos_row("sg13_lv_nmos", 1000, 500, fingers, ["d", "s"])
    strap = row.straps["g"]
    assert all(strap.x0 < centre < strap.x1 for centre, net in row.strips if net == "g")


def test_a_working_finger_tied_like_a_dummy_is_refused():
    fingers = [Finger("s", "s", "s", "top"), Finger("g", "s", "d", "top")]
    with pytest.raises(ValueError, match="dummy"):
        mos_row("sg13_lv_nmos", 1000, 500, fingers, ["s", "d"])


def test_a_net_only_under_dummies_is_refused():
    fingers = [Finger("x", "x", "x", "top", dummy=True), Finger("g", "s", "d", "top")]
    with pytest.raises(ValueError, match="float"):
        mos_row("sg13_lv_nmos", 1000, 500, fingers, ["x", "s", "d"])


# Cuts

def strip_cuts(row):
    return {key: count for key, count in row.cuts.items()}


SHORTEST_DOUBLE = -(-(DOUBLE_MIN_PITCH - STRIP_PITCH) // 10) * 10


@pytest.mark.parametrize("l_nm, double", [(SHORTEST_DOUBLE, True), (SHORTEST_DOUBLE - 10, False)])
def test_every_strip_reaches_its_track_through_two_cuts(l_nm, double):
    fingers = [Finger("s", "s", "s", "bottom", dummy=True), Finger("g", "s", "d"), Finger("g", "d", "s"),
               Finger("s", "s", "s", "bottom", dummy=True)]
    row = mos_row("sg13_lv_nmos", 2000, l_nm, fingers, ["d", "s"])
    print(f"l = {l_nm} nm: levels {row.levels}, cuts {set(row.cuts.values())}")
    assert all(count >= 2 for count in row.cuts.values())
    assert len(row.levels) == (2 if double else 4)
    if double:
        assert lone_cuts(row.layout) == []


def test_source_ties_to_the_ring_take_two_cuts_each():
    for cell in ("mirror_ratio_a", "mirror_ratio_b"):
        parameters = build.CELLS[cell]["parameters"]
        mirror = mirror_ratio(**parameters)
        assert lone_cuts(mirror.layout) == [], cell


def test_a_lone_cut_is_caught():
    mirror = mirror_ratio(**build.CELLS["mirror_ratio_a"]["parameters"])
    mirror.layout.paint("via2", Box(-5000, -5000, -4800, -4800))
    found = lone_cuts(mirror.layout)
    print("lone cuts:", [str(item) for item in found])
    assert [item.layer for item in found] == ["via2"]


def test_rows_are_named_with_their_dummies():
    row = diffpair_cc("sg13_lv_nmos", 2.0, 1.0, 4, sources="separate").rows[0]
    notes = [note.text for note in row.layout.notes]
    assert notes.count(f"row={row.layout.name}") == 1
    assert notes.count(f"dummy={row.layout.name}") == sum(f.dummy for f in row.fingers)


# Magic on one small cell

def magic_top(cell, folder):
    """Layout and top cell of a test cell that Magic builds into folder"""
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    import klayout.db as db

    print(f"running Magic on {cell}")
    gds = build.build(cell, root=folder)
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.cell(cell)


@pytest.mark.magic
def test_magic_builds_a_via_strap_cell(tmp_path):
    import klayout.db as db

    layout, top = magic_top("via_strap_a", tmp_path)
    cuts = db.Region(top.begin_shapes_rec(layout.layer(19, 0))).count()
    strap = via_strap(**build.CELLS["via_strap_a"]["parameters"])
    assert cuts == 2 * strap.via_counts["via1"]
    assert not db.Region(top.begin_shapes_rec(layout.layer(*build.EXTBLOCK))).is_empty()


@pytest.mark.magic
def test_magic_builds_a_mim_array_cell(tmp_path):
    import klayout.db as db

    layout, top = magic_top("mim_array_cc_a", tmp_path)
    mims = db.Region(top.begin_shapes_rec(layout.layer(36, 0))).merged().count()
    array = mim_array_cc(**build.CELLS["mim_array_cc_a"]["parameters"])
    print(f"{mims} MIM shapes for {len(array.units)} units")
    assert mims == len(array.units)


# Build failures

def fake_magic(folder, body):
    """A stand-in magic on PATH that runs body as a shell script."""
    folder.mkdir(exist_ok=True)
    program = folder / "magic"
    program.write_text("#!/bin/sh\n" + body + "\n")
    program.chmod(0o755)
    return folder


def test_build_fails_without_magic(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(build.shutil, "which", lambda name: None)
    monkeypatch.setattr(build, "ROOT", tmp_path)
    assert build.main(["via_strap_a"]) == 1
    assert "magic is not on PATH" in capsys.readouterr().err


@pytest.mark.parametrize("body, message", [
    ('echo "MESTA ERROR: box values: bad"', "magic reported"),
    ('echo "Unrecognized layer: metal9"; echo "MESTA DONE via_strap_a"', "magic reported"),
    ('echo "Loading"', "stopped before the end"),
    ('echo "MESTA DONE via_strap_a"', "wrote no GDS"),
    ('sleep 3', "ran past"),
])
def test_build_fails_when_magic_goes_wrong(tmp_path, monkeypatch, body, message):
    bin_folder = fake_magic(tmp_path / "bin", body)
    monkeypatch.setenv("PATH", f"{bin_folder}:/usr/bin:/bin")
    monkeypatch.setattr(build, "MAGIC_MINUTES", 0.02)
    with pytest.raises(build.BuildError, match=message):
        build.build("via_strap_a", root=tmp_path)


@pytest.mark.parametrize("cell", ["nokit_cell", "../nokit"])
def test_build_refuses_unknown_cells(cell):
    with pytest.raises(build.BuildError, match="unknown cell"):
        build.draw(cell)


def test_extblock_covers_the_resistor_and_its_heads(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("res")
    top.shapes(layout.layer(*build.POLYRES)).insert(db.Box(0, 0, 500, 4000))
    top.shapes(layout.layer(*build.GATPOLY)).insert(db.Box(0, 4000, 500, 4430))
    top.shapes(layout.layer(*build.GATPOLY)).insert(db.Box(0, -430, 500, 0))
    top.shapes(layout.layer(*build.GATPOLY)).insert(db.Box(3000, 0, 3500, 500))
    gds = tmp_path / "res.gds"
    layout.write(str(gds))
    assert build.add_extblock(gds, "res") == 1
    check = db.Layout()
    check.read(str(gds))
    block = db.Region(check.cell("res").shapes(check.layer(*build.EXTBLOCK)))
    assert block.bbox() == db.Box(-180, -610, 680, 4610)


def test_extblock_fails_on_a_cell_without_rppd_or_a_garbled_file(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    layout.create_cell("empty").shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 100, 100))
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(build.BuildError, match="no PolyRes"):
        build.add_extblock(tmp_path / "empty.gds", "empty")
    (tmp_path / "garbled.gds").write_bytes(b"not a stream file")
    with pytest.raises(build.BuildError, match="could not be read"):
        build.add_extblock(tmp_path / "garbled.gds", "garbled")
    with pytest.raises(build.BuildError, match="no cell"):
        build.add_extblock(tmp_path / "empty.gds", "nokit_cell")


def test_extblock_reaches_into_subcells_and_may_find_none_in_a_block(tmp_path):
    import klayout.db as db

    # a block of subcells may hold no rppd at all; one that does gets EXTBlock in its top cell
    layout = db.Layout()
    child = layout.create_cell("child")
    child.shapes(layout.layer(*build.POLYRES)).insert(db.Box(0, 0, 500, 4000))
    top = layout.create_cell("block")
    top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(10000, 0))))
    layout.create_cell("bare").shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 100, 100))
    layout.write(str(tmp_path / "block.gds"))
    assert build.add_extblock(tmp_path / "block.gds", "bare", required=False) == 0
    assert build.add_extblock(tmp_path / "block.gds", "block", required=False) == 1
    read = db.Layout()
    read.read(str(tmp_path / "block.gds"))
    shapes = read.cell("block").shapes(read.layer(*build.EXTBLOCK))
    assert shapes.size() == 1 and next(iter(shapes.each())).bbox().left < 10000


def test_notes_go_to_the_text_layer_and_a_garbled_file_fails(tmp_path):
    import klayout.db as db

    from mesta.layout.tcl import Note

    layout = db.Layout()
    layout.dbu = 0.001
    layout.create_cell("rows").shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 100, 100))
    gds = tmp_path / "rows.gds"
    layout.write(str(gds))
    assert build.add_notes(gds, "rows", [Note("row=a", 50, 50), Note("dummy=a", 10, 50)]) == 2
    check = db.Layout()
    check.read(str(gds))
    texts = sorted(shape.text_string for shape in check.cell("rows").shapes(check.layer(*build.TEXT)).each() if shape.is_text())
    assert texts == ["dummy=a", "row=a"]
    with pytest.raises(build.BuildError, match="no cell"):
        build.add_notes(gds, "nokit_cell", [])
    (tmp_path / "garbled.gds").write_bytes(b"not a stream file")
    with pytest.raises(build.BuildError, match="could not be read"):
        build.add_notes(tmp_path / "garbled.gds", "garbled", [])
