"""Bias reference layout"""
import collections
import dataclasses

import pytest

from mesta import sizing
from mesta.layout import build
from mesta.layout.blocks import bias, gm_cell
from mesta.layout.blocks.gm_cell import FloorplanError
from mesta.layout.checks import floating_metal, lone_cuts, shorts
from mesta.layout.devices import RESISTOR_MARGIN, generated_rsil
from mesta.layout.primitives.guard_ring import is_closed, ring_sides
from mesta.layout.tcl import METALS

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"


@pytest.fixture(scope="module")
def table():
    return sizing.bias().devices


@pytest.fixture(scope="module")
def cell():
    print("drawing bias from the sizing table")
    return bias.draw()


# Devices against the sizing table

def test_floorplan_holds_exactly_the_devices_of_the_table(cell, table):
    assert set(cell.placed) == set(table) == set(bias.MOS_NETS) | set(bias.PASSIVES)
    for name, device in table.items():
        assert cell.placed[name].model == device.model, name


def test_painted_rows_give_each_device_its_total_width(cell, table):
    drawn = collections.Counter()
    for block in cell.blocks:
        devices = list(block.devices)
        names = {"ref": devices[0], **{f"out{index}": name for index, name in enumerate(devices[1:], 1)}}
        for row in block.rows:
            for finger in row.fingers:
                if not finger.dummy:
                    drawn[names[finger.unit]] += row.width / 1000
                    assert row.length / 1000 == pytest.approx(table[names[finger.unit]].l_um)
    print("drawn widths:", dict(drawn))
    for name in bias.MOS_NETS:
        assert drawn[name] == pytest.approx(table[name].w_um * table[name].m, abs=1e-6), name


def test_resistors_are_drawn_in_their_segments(cell, table):
    lengths, counts = collections.Counter(), collections.Counter()
    for block in cell.blocks:
        if block.kind == "resistor":
            for item in block.layout.generated:
                parameters = dict(item.parameters)
                assert item.device == table[block.name].model, block.name
                assert parameters["w"] == table[block.name].w_um
                lengths[block.name] += parameters["l"]
                counts[block.name] += 1
    print("segments:", dict(counts))
    assert counts["XR1"] == sizing.RSIL_SEGMENTS
    for name in bias.PASSIVES:
        assert lengths[name] == pytest.approx(table[name].l_um, abs=1e-6), name


# Rings, dummies, ports

def test_each_band_sits_in_one_closed_ring_of_its_kind(cell):
    assert [band.name for band in cell.bands] == ["nmos", "pmos"]
    for band in cell.bands:
        assert band.kind == ("nwell" if band.model == PMOS else "substrate")
        assert is_closed(ring_sides(band.outer, band.inner))
        assert all(band.inner.contains(box) for box in band.diffusions), band.name


def test_every_row_ends_in_dummies(cell):
    rows = 0
    for block in cell.blocks:
        for row in block.rows:
            rows += 1
            assert row.fingers[0].dummy and row.fingers[-1].dummy, block.name
    print("matched rows:", rows)
    assert rows == sum(1 for block in cell.blocks if block.kind != "resistor")


def test_every_port_is_labelled_on_metal_in_port_order(cell):
    ports = {label.text: label for label in cell.labels if label.port is not None}
    assert sorted(ports) == sorted(bias.PORTS)
    for index, port in enumerate(bias.PORTS):
        assert ports[port].port == index and ports[port].layer in METALS
        assert cell.extent.contains(ports[port].box)


def test_no_metal_floats_and_no_two_nets_meet(cell):
    assert floating_metal(cell) == []
    seeds = {}
    for block in cell.blocks:
        for role, net in block.roles.items():
            seeds.setdefault(net, []).extend((t.layer, t.box) for t in block.terminals.get(role, []))
    assert shorts(cell, seeds) == []


def test_every_other_via_has_a_second_cut_beside_it(cell):
    rows = [block.transform.box(block.outline) for block in cell.blocks if block.rows]
    assert lone_cuts(cell, outside=rows) == []


# The floorplan's handling of a single-ended circuit

def test_a_single_ended_circuit_pairs_no_nets():
    nets = gm_cell.all_nets(bias.BIAS)
    assert {"ib1", "ib2", "o1", "o2"} <= nets
    assert [net for net in nets if bias.BIAS.partner(net, nets)] == []
    assert gm_cell.GM_CELL.partner("outp", gm_cell.all_nets()) == "outn"


def test_a_missing_device_fails(table):
    devices = dict(table)
    del devices["XMCO6"]
    with pytest.raises(FloorplanError, match="lacks XMCO6"):
        bias.draw(devices)


def test_an_rppd_in_place_of_the_rsil_fails(table):
    devices = dict(table, XR1=dataclasses.replace(table["XR1"], model="rppd"))
    with pytest.raises(FloorplanError, match="XR1: the floorplan draws it as rsil, not rppd"):
        bias.draw(devices)


# rsil generator and the EXTBlock step

def test_rsil_outline_keeps_its_extblock_apart_from_a_neighbour():
    layout = generated_rsil(0.5, 10.0)
    box = layout.bbox
    print(f"rsil outline {box.as_um()}")
    assert box.height == 10000 + 2 * (350 + RESISTOR_MARGIN["rsil"])
    assert RESISTOR_MARGIN["rsil"] - 180 + gm_cell.SHELF_GAP >= 310


@pytest.mark.parametrize("width, length, message", [(0.4, 10.0, "below 0.5 um"), (0.5, 0.4, "length 0.4")])
def test_rsil_refuses_sizes_below_the_rules(width, length, message):
    with pytest.raises(ValueError, match=message):
        generated_rsil(width, length)


def test_extblock_leaves_rsil_bodies_to_magic(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("res")
    for x in (0, 3000):
        top.shapes(layout.layer(*build.POLYRES)).insert(db.Box(x, 0, x + 500, 4000))
    top.shapes(layout.layer(*build.RSIL_MARK)).insert(db.Box(3000, 0, 3500, 4000))
    gds = tmp_path / "res.gds"
    layout.write(str(gds))
    assert build.add_extblock(gds, "res") == 1
    check = db.Layout()
    check.read(str(gds))
    block = db.Region(check.cell("res").shapes(check.layer(*build.EXTBLOCK)))
    assert block.bbox() == db.Box(-180, -180, 680, 4180)
