# Layout primitives

import shutil

import pytest

from mesta.layout import build
from mesta.layout.devices import Finger, generated_mos, generated_rppd, mos_row, rppd_length
from mesta.layout.primitives.diffpair_cc import diffpair_cc
from mesta.layout.primitives.guard_ring import guard_ring, is_closed
from mesta.layout.primitives.mirror_ratio import interleave, mirror_ratio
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


def test_separate_sources_break_the_diffusion_and_tie_dummies_to_bulk():
    pair = diffpair_cc("sg13_lv_nmos", 2.0, 1.0, 4, sources="separate")
    row = pair.rows[0]
    assert len(row.islands) == 5
    for island in row.islands:
        nets = {net for centre, net in row.strips if island.x0 < centre < island.x1}
        assert len(nets & {"sa", "sb", "bulk"}) == 1
    assert all(f.gate == "bulk" for f in (row.fingers[0], row.fingers[-1]))
    assert "bulk" not in row.tracks
    ring = pair.ring.sides
    links = [shape.box for shape in pair.layout.shapes if shape.layer == "m1"]
    for end, side in (("left", ring["left"]), ("right", ring["right"])):
        tie = row.ties[end]
        assert any(box.overlaps(tie) and box.overlaps(side) for box in links)
    assert set(pair.terminals) == {"ga", "gb", "da", "db", "sa", "sb", "bulk"}


def test_separate_sources_without_ring_leave_the_ties_to_the_block():
    pair = diffpair_cc("sg13_lv_nmos", 2.0, 1.0, 4, sources="separate", ring=False)
    assert [t.box for t in pair.terminals["bulk"]] == [pair.rows[0].ties["left"], pair.rows[0].ties["right"]]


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


@pytest.mark.parametrize("counts", [{"ref": 1, "out1": 4}, {"ref": 4, "out1": 1}, {"ref": 2, "out1": 2, "out2": 2, "out3": 1}])
def test_interleaving_is_symmetric_in_either_order(counts):
    order = interleave(counts)
    assert order == order[::-1]
    assert {name: order.count(name) for name in counts} == counts
    middle = (len(order) - 1) / 2
    for name in counts:
        places = [index for index, unit in enumerate(order) if unit == name]
        assert sum(places) / len(places) == pytest.approx(middle)


@pytest.mark.parametrize("change, message", [
    ({"device": "nokit_nmos"}, "unknown device"),
    ({"outputs": [2, 0]}, "at least 1"),
    ({"reference": 0}, "at least 1"),
    ({"w": -0.5}, "positive"),
    ({"outputs": None}, "missing"),
    ({"outputs": []}, "list"),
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


# Limits, each met and just missed

@pytest.mark.parametrize("make, good, bad", [
    (lambda w: diffpair_cc("sg13_lv_nmos", w, 0.5, 4), 0.3, 0.295),
    (lambda l: diffpair_cc("sg13_lv_nmos", 1.0, l, 4), 0.13, 0.125),
    (lambda w: generated_rppd(w, 2.0), 0.5, 0.495),
    (lambda side: guard_ring("nwell", (0.0, 0.0, side, side)), 0.3, 0.295),
    (lambda height: via_strap("m1", "m2", (0.0, 0.0, 0.3, height)), 0.48, 0.475),
    (lambda side: via_strap("m1", "m2", (0.0, 0.0, side, 1.0)), 0.3, 0.295),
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
    with pytest.raises(ValueError, match="positive"):
        rppd_length(-10e3, 0.5)
    assert rppd_length(10e3, 0.5) == pytest.approx(19.23)


def test_row_refuses_a_gate_net_on_both_sides():
    fingers = [Finger("g", "s", "d", "top"), Finger("g", "d", "s", "bottom")]
    with pytest.raises(ValueError, match="both sides"):
        mos_row("sg13_lv_nmos", 1000, 500, fingers)


def test_row_refuses_a_diode_outside_its_strap():
    fingers = [Finger("g", "g", "d", "top"), Finger("x", "d", "s", "top")]
    with pytest.raises(ValueError, match="outside its gate strap"):
        mos_row("sg13_lv_nmos", 1000, 500, fingers)


# Magic on one small cell

@pytest.mark.magic
def test_magic_builds_a_via_strap_cell(tmp_path):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    import klayout.db as db

    print("running Magic on via_strap_a")
    gds = build.build("via_strap_a", root=tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("via_strap_a")
    cuts = db.Region(top.begin_shapes_rec(layout.layer(19, 0))).count()
    strap = via_strap(**build.CELLS["via_strap_a"]["parameters"])
    assert cuts == 2 * strap.via_counts["via1"]
    assert not db.Region(top.begin_shapes_rec(layout.layer(*build.EXTBLOCK))).is_empty()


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
