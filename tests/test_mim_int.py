"""Integrating capacitors of the loop filter"""
import dataclasses

import pytest

from mesta import schematic, sizing
from mesta.layout.blocks import mim_int


def test_each_capacitor_is_the_effective_capacitance_less_the_drawn_node():
    block = sizing.mim_int()
    target = sizing.C_INT - sizing.C_NODE_DRAWN
    print(f"target {target * 1e15:.1f} fF, drawn {block.hand['capacitance'] * 1e15:.1f} fF")
    assert block.hand["capacitance"] == pytest.approx(target, rel=0.01)
    assert block.hand["units"] == 8


def test_unit_side_inverts_the_kit_capacitance():
    for side in (2.0, 5.7, 12.3):
        assert sizing.cmim_side(sizing.cmim_capacitance(side, side)) == pytest.approx(side, rel=1e-9)


def test_each_capacitor_has_half_its_units_on_each_plate():
    devices = sizing.mim_int(12).devices
    assert [devices[name].m for name in ("XCX1", "XCX2", "XCW1", "XCW2")] == [6, 6, 6, 6]


@pytest.mark.parametrize("units", [6, 0, -4, 2.0, True, None])
def test_a_unit_count_that_splits_unevenly_is_refused(units):
    with pytest.raises(sizing.SizingError):
        sizing.mim_int(units)


def test_cmim_side_refuses_no_capacitance():
    with pytest.raises(sizing.SizingError):
        sizing.cmim_side(0.0)


def test_layout_labels_the_ports_in_subcircuit_order():
    layout = mim_int.draw()
    ports = sorted((label.port, label.text) for label in layout.labels if label.port is not None)
    assert [text for _, text in ports] == schematic.symbol_pins(schematic.SCHEMATIC_FOLDER / "mim_int.sym")


def test_layout_draws_every_unit_of_both_capacitors():
    # 16 core units in a 4 by 4 grid and a ring of 20 dummies
    layout = mim_int.draw()
    units = [device for device in layout.generated if device.device == "cap_cmim"]
    print(f"{len(units)} cmim units placed")
    assert len(units) == 36


def test_layout_refuses_unequal_plate_halves():
    block = sizing.mim_int()
    block.devices["XCW2"] = dataclasses.replace(block.devices["XCW2"], m=2)
    with pytest.raises(ValueError, match="XCW1 and XCW2"):
        mim_int.draw(block)
