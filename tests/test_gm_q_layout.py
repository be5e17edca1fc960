# Q cell layout

import dataclasses

import pytest

from mesta import sizing
from mesta.layout.blocks import gm_q
from mesta.layout.checks import floating_metal

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"


@pytest.fixture(scope="module")
def table():
    return sizing.gm_q().devices


@pytest.fixture(scope="module")
def cell():
    print("drawing gm_q from the sizing table")
    return gm_q.draw()


def changed(table, name, **change):
    devices = dict(table)
    devices[name] = dataclasses.replace(table[name], **change)
    return devices


def test_floorplan_holds_exactly_the_devices_of_the_table(cell, table):
    print("placed:", len(cell.placed), "table:", len(table))
    assert set(cell.placed) == set(table)
    for name, device in table.items():
        assert cell.placed[name].model == device.model, name


def test_each_device_gets_its_total_width(cell, table):
    for name, device in table.items():
        if device.model in (NMOS, PMOS):
            assert cell.placed[name].width_um == pytest.approx(device.w_um * device.m), name


def test_pmos_mirror_and_slices_share_one_finger(cell, table):
    # a slice drawn in fingers of another width does not carry its share of the diode's current
    names = [name for name in table if name.startswith(("XMPD", "XMO", "XMS", "XMPZ"))]
    fingers = {(cell.placed[name].finger_width_um, cell.placed[name].length_um) for name in names}
    print("PMOS mirror fingers:", fingers)
    assert fingers == {(0.3, 0.5)}


def test_nmos_mirror_shares_one_finger(cell, table):
    names = ["XMB", "XMT1", "XMT2", "XMN1", "XMN2", "XMZ"]
    assert len({cell.placed[name].finger_width_um for name in names}) == 1


def test_matched_blocks_mirror_about_the_axis(cell):
    placed = {block.name: block.transform.box(block.outline) for block in cell.blocks}
    for block in cell.blocks:
        box = placed[block.name]
        if block.symmetric:
            print(f"{block.name}: centred at {(box.x0 + box.x1) / 2000} um, axis {cell.axis / 1000} um")
            assert abs(box.x0 + box.x1 - 2 * cell.axis) <= 10, block.name
        elif block.twin:
            other = placed[block.twin]
            assert abs(box.x0 + other.x1 - 2 * cell.axis) <= 10 and box.y0 == other.y0, block.name


def test_trim_blocks_are_symmetric_and_hold_both_sides(cell):
    blocks = {block.name: block for block in cell.blocks}
    for bit in range(gm_q.BITS):
        block = blocks[f"trim{bit}"]
        assert block.symmetric
        assert set(block.devices) == {f"XMS{bit}1", f"XMS{bit}2"} | {f"XMW{bit}{side}" for side in "abcd"}


def test_inverters_are_tied_to_their_rings(cell):
    blocks = {block.name: block for block in cell.blocks}
    for name in ("nmos_inverters", "pmos_inverters"):
        assert "vss" not in blocks[name].roles.values() and "vdd" not in blocks[name].roles.values()
        assert blocks[name].terminals["tie"]


def test_no_floating_metal(cell):
    found = floating_metal(cell)
    print("floating metal:", found[:3])
    assert not found


def test_trim_inputs_are_no_pair():
    module = gm_q.floorplanner()
    nets = module.all_nets(module.GM_Q)
    assert gm_q.partner("qtrim1", nets) is None
    assert gm_q.partner("g01", nets) == "g02"
    assert gm_q.partner("d2", nets) == "d1"


def test_a_table_without_a_device_is_refused(table):
    devices = dict(table)
    del devices["XMW1c"]
    with pytest.raises(ValueError, match="XMW1c"):
        gm_q.draw(devices)


def test_a_device_of_another_kind_is_refused(table):
    with pytest.raises(ValueError):
        gm_q.draw(changed(table, "XMS01", model="nokit_pmos"))


def test_gm_cell_keeps_its_own_tables():
    from mesta.layout.blocks import gm_cell
    gm_q.floorplanner()
    assert gm_cell.GM_CELL.name == "gm_cell" and "XMC1" in gm_cell.GM_CELL.mos_nets and "vcm" in gm_cell.PORTS
