# Magic Tcl writer

import math

import pytest

from mesta.layout.tcl import Box, Layout, Transform, nm


def test_lengths_snap_to_the_grid():
    assert nm(1.0) == 1000
    assert nm(0.0049) == 5
    assert nm(0.0024) == 0
    assert nm(-0.5) == -500


@pytest.mark.parametrize("value", [math.nan, math.inf, "1.0", None, True])
def test_garbled_lengths_fail(value):
    with pytest.raises(ValueError):
        nm(value)


def test_box_rejects_swapped_corners_and_off_grid_values():
    with pytest.raises(ValueError):
        Box(10, 0, 0, 10)
    with pytest.raises(ValueError):
        Box(0, 0, 0, 12)
    with pytest.raises(ValueError):
        Box(0, 0, 1.0, 10)


def test_box_arithmetic():
    box = Box.from_um(0, 0, 1, 2)
    assert box.width == 1000 and box.height == 2000
    assert box.grown(100) == Box(-100, -100, 1100, 2100)
    assert box.moved(5, -5) == Box(5, -5, 1005, 1995)
    assert box.area_um2 == pytest.approx(2.0)
    assert Box(0, 0, 0, 100).is_empty()


def test_enclosing_box_takes_the_extremes_in_either_order():
    small, large = Box(0, 0, 100, 100), Box(-50, 20, 300, 400)
    assert Box.around([small, large]) == Box.around([large, small]) == Box(-50, 0, 300, 400)
    with pytest.raises(ValueError):
        Box.around([])


def test_mirrors_and_rotations_compose():
    box = Box(100, 200, 300, 400)
    assert Transform(0, 0, "h").box(box) == Box(-300, 200, -100, 400)
    assert Transform(0, 0, "v").box(box) == Box(100, -400, 300, -200)
    assert Transform(0, 0, "h").then(Transform(0, 0, "h")).orientation == "0"
    assert Transform(0, 0, "90").then(Transform(0, 0, "270")).orientation == "0"
    assert Transform(0, 0, "h").then(Transform(0, 0, "v")).orientation == "180"
    assert Transform.placed(1.0, 2.0, flip_x=True, flip_y=True) == Transform(1000, 2000, "180")
    shifted = Transform(10, 20, "h").then(Transform(100, 0, "v"))
    for x, y in ((0, 0), (35, -70)):
        assert shifted.point(x, y) == Transform(100, 0, "v").point(*Transform(10, 20, "h").point(x, y))
    with pytest.raises(ValueError):
        Transform(0, 0, "45")


def test_paint_and_label_refuse_bad_input():
    layout = Layout("cell")
    with pytest.raises(ValueError):
        layout.paint("metal9", Box(0, 0, 100, 100))
    with pytest.raises(ValueError):
        layout.paint("m1", Box(0, 0, 0, 100))
    with pytest.raises(ValueError):
        layout.label("a", "poly", Box(0, 0, 100, 100))
    with pytest.raises(ValueError):
        layout.label("a b", "m1", Box(0, 0, 100, 100))
    with pytest.raises(ValueError):
        Layout("bad name")


def test_script_paints_lower_planes_first_and_makes_ports(tmp_path):
    layout = Layout("cell")
    layout.paint("m1", Box(0, 0, 500, 500))
    layout.paint("ndiff", Box(0, 0, 500, 500))
    layout.label("vss", "m1", Box(0, 0, 500, 500), port=0)
    script = layout.tcl(tmp_path / "mag", tmp_path / "cell.gds")
    assert script.index("paint ndiff") < script.index("paint m1")
    assert "label vss c m1" in script and "port make 0" in script
    assert "box values 0.000um 0.000um 0.500um 0.500um" in script
    assert f"gds write {{{tmp_path / 'cell.gds'}}}" in script
    assert "MESTA ERROR" in script and "MESTA DONE cell" in script


def test_generated_devices_become_subcells_once(tmp_path):
    layout = Layout("cell")
    for x in (0, 5000):
        layout.generate("rppd", {"w": 0.5, "l": 2.0}, Transform(x, 0, "90"))
    script = layout.tcl(tmp_path, tmp_path / "cell.gds")
    assert script.count("sg13g2::rppd_draw") == 1
    assert script.count("getcell mesta_rppd_") == 2
    assert "parent 5.000um 0.000um 90" in script


def test_placing_moves_shapes_and_terminals():
    part = Layout("part")
    part.paint("m2", Box(0, 0, 1000, 300))
    part.terminal("d", "m2", Box(0, 0, 1000, 300))
    block = Layout("block")
    placed = block.place(part, Transform(2000, 0, "h"), prefix="x_")
    assert block.shapes[0].box == Box(1000, 0, 2000, 300)
    assert placed["x_d"][0].box == Box(1000, 0, 2000, 300)
    assert block.bbox == Box(1000, 0, 2000, 300)


def test_instances_are_placed_and_named(tmp_path):
    block = Layout("block")
    block.instance("part", "x1", Transform(1000, -500, "v"), outline=Box(0, 0, 2000, 1000))
    script = block.tcl(tmp_path, tmp_path / "block.gds")
    assert "getcell part child 0 0 parent 1.000um -0.500um v" in script
    assert "identify x1" in script
    assert block.bbox == Box(1000, -1500, 3000, -500)


def test_notes_move_with_their_cell_and_refuse_spaces():
    part = Layout("part")
    part.note("row=part", 1000, 500)
    block = Layout("block")
    block.place(part, Transform(2000, 0, "h"))
    assert [(note.text, note.x, note.y) for note in block.notes] == [("row=part", 1000, 500)]
    with pytest.raises(ValueError, match="one word"):
        part.note("row part", 0, 0)
    with pytest.raises(ValueError, match="grid"):
        part.note("row=part", 3, 0)
