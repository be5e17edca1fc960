# Transconductor layout

import collections
import dataclasses

import pytest

from mesta import sizing
from mesta.layout import build
from mesta.layout.blocks import gm_cell
from mesta.layout.blocks.gm_cell import DIODES, MIRRORS, PAIRS, PORTS, FloorplanError
from mesta.layout.devices import PLATE_TO_ISLAND, generated_cmim
from mesta.layout.primitives.guard_ring import is_closed, ring_sides
from mesta.layout.tcl import METALS

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
TAP = {"substrate": "psd", "nwell": "nsd"}


@pytest.fixture(scope="module")
def table():
    return sizing.gm_cell().devices


@pytest.fixture(scope="module")
def cell():
    print("drawing gm_cell from the sizing table")
    return gm_cell.draw()


def changed(table, name, **change):
    devices = dict(table)
    devices[name] = dataclasses.replace(table[name], **change)
    return devices


def drawn_fingers(cell):
    """Fingers of each device counted in the painted rows, with their width and length in um."""
    fingers = {}
    for name, group in cell.groups.items():
        if name in MIRRORS:
            model, reference, outputs = MIRRORS[name]
            units = {"ref": reference, **{f"out{index}": device for index, device in enumerate(outputs, 1)}}
        elif name in PAIRS:
            model, side_a, side_b, _ = PAIRS[name]
            units = {"A": side_a, "B": side_b}
        else:
            continue
        for row in group.rows:
            for finger in row.fingers:
                if not finger.dummy:
                    device = units[finger.unit]
                    count, _, _ = fingers.get(device, (0, 0, 0))
                    fingers[device] = (count + 1, row.width / 1000, row.length / 1000)
    return fingers


def generated(cell, device):
    return [dict(item.parameters) for item in cell.generated if item.device == device]


# Devices against the sizing table

def test_floorplan_holds_exactly_the_devices_of_the_table(cell, table):
    print("placed:", len(cell.placed), "table:", len(table))
    assert set(cell.placed) == set(table)
    for name, device in table.items():
        assert cell.placed[name].model == device.model, name


def test_painted_rows_give_each_device_its_total_width(cell, table):
    fingers = drawn_fingers(cell)
    for name, (count, width, length) in fingers.items():
        device = table[name]
        print(f"{name}: {count} fingers of {width} um, table {device.w_um} um x {device.m}")
        assert count * width == pytest.approx(device.w_um * device.m, abs=1e-6), name
        assert length == pytest.approx(device.l_um), name
        assert count == cell.placed[name].fingers, name
    in_rows = {name for _, reference, outputs in MIRRORS.values() for name in (reference, *outputs)}
    in_rows |= {name for _, side_a, side_b, _ in PAIRS.values() for name in (side_a, side_b)}
    assert set(fingers) == in_rows


def test_generated_devices_follow_the_table(cell, table):
    mos = generated(cell, NMOS) + generated(cell, PMOS)
    diodes = sorted((round(p["w"], 3), round(p["l"], 3)) for p in mos)
    assert diodes == sorted((table[name].w_um, table[name].l_um) for _, name in DIODES.values())
    (resistor,) = generated(cell, "rppd")
    assert (resistor["w"], resistor["l"]) == (table["XRD"].w_um, table["XRD"].l_um)
    (capacitor,) = generated(cell, "cap_cmim")
    assert (capacitor["w"], capacitor["l"]) == (table["XCD"].w_um, table["XCD"].l_um)


def test_total_width_per_model_matches_the_table(cell, table):
    expected, drawn = collections.Counter(), collections.Counter()
    for name, device in table.items():
        if device.model in (NMOS, PMOS):
            expected[device.model] += device.w_um * device.m
    for name, (count, width, _) in drawn_fingers(cell).items():
        drawn[cell.placed[name].model] += count * width
    for _, name in DIODES.values():
        drawn[table[name].model] += cell.placed[name].width_um
    print("width per model:", dict(drawn))
    for model in (NMOS, PMOS):
        assert drawn[model] == pytest.approx(expected[model], abs=1e-6)


# Guard rings and dummies

def test_every_mos_group_sits_in_a_closed_ring_of_its_kind(cell):
    shapes = collections.defaultdict(set)
    for shape in cell.shapes:
        shapes[shape.layer].add(shape.box)
    for name, group in cell.groups.items():
        kind = "nwell" if group.model == PMOS else "substrate"
        print(f"{name}: {group.model} in a {group.kind} ring")
        assert group.kind == kind, name
        sides = ring_sides(group.outer, group.inner)
        assert is_closed(sides)
        assert set(sides.values()) <= shapes[TAP[kind]], name
        if kind == "nwell":
            assert any(box.contains(group.outer) for box in shapes["nwell"]), name
        assert group.diffusions
        assert all(group.inner.contains(box) for box in group.diffusions), name


def test_no_painted_diffusion_lies_outside_a_ring(cell):
    rings = {"ndiff": "substrate", "pdiff": "nwell"}
    for shape in cell.shapes:
        if shape.layer in rings:
            assert any(group.kind == rings[shape.layer] and group.inner.contains(shape.box)
                       for group in cell.groups.values()), shape.box.as_um()


def test_nmos_rings_are_clear_of_every_n_well(cell):
    wells = [shape.box for shape in cell.shapes if shape.layer == "nwell"]
    for group in cell.groups.values():
        if group.kind == "substrate":
            assert not any(well.overlaps(group.outer) for well in wells), group.name


def test_every_matched_row_ends_in_dummies(cell):
    rows = 0
    for name, group in cell.groups.items():
        if group.primitive == "guard_ring":
            assert not group.rows and len(group.diffusions) == 1, name
            continue
        for row in group.rows:
            rows += 1
            assert row.fingers[0].dummy and row.fingers[-1].dummy, name
            assert not all(finger.dummy for finger in row.fingers), name
    print("matched rows:", rows)
    assert rows == len(MIRRORS) + len(PAIRS)


def test_tails_and_sinks_are_symmetric_about_the_mirror_row(cell):
    (row,) = cell.groups["nmos_mirror"].rows
    model, reference, outputs = MIRRORS["nmos_mirror"]
    units = {f"out{index}": name for index, name in enumerate(outputs, 1)}
    centres = collections.defaultdict(list)
    for finger, (x0, x1) in zip(row.fingers, row.gates):
        if not finger.dummy and finger.unit in units:
            centres[units[finger.unit]].append((x0 + x1) / 2)
    middle = (row.gates[0][0] + row.gates[-1][1]) / 2
    centroid = {name: sum(values) / len(values) for name, values in centres.items()}
    print({name: round((value - middle) / 1000, 3) for name, value in centroid.items()})
    assert centroid["XMT1"] - middle == pytest.approx(middle - centroid["XMT2"], abs=1)
    assert centroid["XMN1"] == pytest.approx(middle, abs=1)
    assert centroid["XMN2"] == pytest.approx(middle, abs=1)


# Ports and supplies

def test_every_port_is_labelled_on_metal_in_port_order(cell):
    ports = {label.text: label for label in cell.labels if label.port is not None}
    assert sorted(ports) == sorted(PORTS)
    for index, port in enumerate(PORTS):
        label = ports[port]
        print(f"{port}: {label.layer} at {label.box.as_um()}")
        assert label.port == index
        assert label.layer in METALS
        assert cell.extent.contains(label.box)


def test_supplies_run_along_the_bottom_and_top_edges(cell):
    extent = cell.extent
    straps = {}
    for net, y in (("vss", extent.y0), ("vdd", extent.y1)):
        boxes = [shape.box for shape in cell.shapes if shape.layer == "m1" and shape.box.x0 == extent.x0
                 and shape.box.x1 == extent.x1 and y in (shape.box.y0, shape.box.y1)]
        assert boxes, net
        straps[net] = boxes[0]
    labels = {label.text: label.box for label in cell.labels}
    for net, strap in straps.items():
        assert strap.contains(labels[net]), net


def test_signal_ports_sit_on_the_cell_sides(cell):
    for label in cell.labels:
        if label.text in PORTS and label.text not in ("vdd", "vss"):
            assert label.box.x0 == cell.extent.x0 or label.box.x1 == cell.extent.x1, label.text


def test_nothing_sticks_out_past_the_supply_straps(cell):
    assert cell.bbox == cell.extent


def test_cell_keeps_within_its_area_budget(cell):
    area = cell.bbox.area_um2
    print(f"bounding box {cell.bbox.width / 1000} um x {cell.bbox.height / 1000} um = {area:.0f} um2")
    assert area <= 3000


# Tables that the floorplan must refuse

def test_a_missing_device_fails(table):
    devices = dict(table)
    del devices["XMT2"]
    with pytest.raises(FloorplanError, match="lacks XMT2"):
        gm_cell.draw(devices)


@pytest.mark.parametrize("name", ["XM1", "XMPD", "XRD", "XCD"])
def test_an_unknown_model_fails(table, name):
    with pytest.raises(FloorplanError, match="unknown model 'nokit_nmos'"):
        gm_cell.draw(changed(table, name, model="nokit_nmos"))


def test_a_device_without_a_place_fails(table):
    devices = dict(table, XNOKIT=table["XMB"])
    with pytest.raises(FloorplanError, match="no place for XNOKIT"):
        gm_cell.draw(devices)


@pytest.mark.parametrize("name, model", [("XM1", PMOS), ("XMPC", NMOS)])
def test_a_device_of_the_other_kind_fails(table, name, model):
    with pytest.raises(FloorplanError, match="draws it as"):
        gm_cell.draw(changed(table, name, model=model))


@pytest.mark.parametrize("width", [5.01, 4.99, 7.5])
def test_a_mirror_output_of_no_whole_unit_count_fails(table, width):
    with pytest.raises(FloorplanError, match="no whole number"):
        gm_cell.draw(changed(table, "XMT1", w_um=width))


def test_a_mirror_output_of_another_length_fails(table):
    with pytest.raises(FloorplanError, match="differs from its reference"):
        gm_cell.draw(changed(table, "XMN2", l_um=1.5))


@pytest.mark.parametrize("first, second", [("XM1", "XM2"), ("XM2", "XM1")])
def test_pair_sides_of_unequal_width_fail_in_either_order(table, first, second):
    devices = changed(table, first, w_um=table[first].w_um + 0.5)
    with pytest.raises(FloorplanError, match="differ in size"):
        gm_cell.draw(devices)


def test_pair_fingers_stop_at_the_contact_width(table):
    at_limit = changed(changed(table, "XMK1", w_um=1.2), "XMK2", w_um=1.2)
    assert gm_cell.pair_fingers(at_limit, "XMK1", "XMK2") == (4, 300)
    past = changed(changed(table, "XMK1", w_um=1.18), "XMK2", w_um=1.18)
    with pytest.raises(FloorplanError, match="narrower than a contact"):
        gm_cell.pair_fingers(past, "XMK1", "XMK2")


def test_a_bias_diode_of_several_fingers_fails(table):
    with pytest.raises(FloorplanError, match="bias diode"):
        gm_cell.draw(changed(table, "XMNB", m=2))


@pytest.mark.parametrize("name, nets", [("XMT1", ("s1", "vbp", "vss")), ("XMP2", ("f2", "vbp", "vss")),
                                        ("XM2", ("f2", "inn", "s1")), ("XMNB", ("vbn", "vbp", "vss"))])
def test_a_net_table_that_the_primitives_cannot_draw_fails(monkeypatch, name, nets):
    monkeypatch.setitem(gm_cell.MOS_NETS, name, nets)
    with pytest.raises(FloorplanError, match=name):
        gm_cell.draw()


def test_build_runs_the_block_through_draw(monkeypatch, table):
    monkeypatch.setattr(gm_cell.sizing, "gm_cell", lambda: sizing.GmCell(devices=changed(table, "XM2", model="nokit_nmos")))
    with pytest.raises(FloorplanError, match="XM2"):
        build.draw("gm_cell")


# MIM wrapper

def test_mim_plates_reach_metal5_apart():
    mim = generated_cmim(5.5, 5.5)
    top, bottom = mim.terminals["top"][0], mim.terminals["bottom"][0]
    assert top.layer == bottom.layer == "m5"
    assert bottom.box.x0 - top.box.x1 == PLATE_TO_ISLAND
    assert bottom.box.width == bottom.box.height == 5500 + 2 * 600
    (capacitor,) = [dict(item.parameters) for item in mim.generated if item.device == "cap_cmim"]
    (via,) = [dict(item.parameters) for item in mim.generated if item.device == "via"]
    assert (via["metalbot"], via["metaltop"]) == ("metal5", "metal6")
    top_plate_left = -(5500 // 2 - 200 + round(capacitor["top_surround"] * 1000))
    island_metal6_right = (top.box.x0 + top.box.x1) // 2 + 1640 // 2
    assert top_plate_left < island_metal6_right
    assert mim.bbox.contains(bottom.box) and mim.bbox.contains(top.box)


@pytest.mark.parametrize("w, l, message", [
    (1.99, 5.0, "outside"), (5.0, 30.01, "outside"), (5.505, 5.5, "multiple of 10 nm"), (-1.0, 5.0, "positive"),
    ("5", 5.0, "number"),
])
def test_mim_refuses_sizes_past_the_generator(w, l, message):
    with pytest.raises(ValueError, match=message):
        generated_cmim(w, l)


@pytest.mark.parametrize("w, l", [(2.0, 2.0), (30.0, 30.0)])
def test_mim_takes_the_generator_limits(w, l):
    assert generated_cmim(w, l).terminals["bottom"][0].box.width == round(w * 1000) + 1200
