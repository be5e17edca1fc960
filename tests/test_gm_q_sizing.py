"""Hand sizing of the Q cell, and its figures against the gm_q bench on the schematic"""
import math
import re
from pathlib import Path

import pytest

from mesta import schematic, sizing, spice
from mesta.measure import gm_q_bench

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def cell():
    return sizing.gm_q()


def test_codes_add_equal_steps(cell):
    hand = cell.hand
    print(f"gm_q: steps of {hand['steps'][0] * 1e6:.3f} uS")
    assert len(hand["gq"]) == 2 ** sizing.Q_BITS
    assert all(math.isclose(step, hand["steps"][0], rel_tol=1e-9) for step in hand["steps"])


def test_range_of_the_trim_by_hand(cell):
    ratios = cell.hand["gq_ratio"]
    assert 0.038 <= ratios[0] <= 0.046
    assert 0.090 <= ratios[-1] <= 0.096
    assert 0.006 <= ratios[1] - ratios[0] <= 0.008


def test_slices_keep_the_output_current(cell):
    devices = cell.devices
    slices = sum(devices[f"XMS{bit}1"].m for bit in range(sizing.Q_BITS))
    assert devices["XMO1"].m + slices == devices["XMPD1"].m
    assert [devices[f"XMS{bit}1"].m for bit in range(sizing.Q_BITS)] == [2, 4, 8]
    # the replica diode and its NMOS source run at the density of the side diodes
    replica = devices["XMPZ"].m / devices["XMPD1"].m
    assert math.isclose(devices["XMZ"].w_um / devices["XMT1"].w_um, replica, rel_tol=1e-9)


def test_every_pmos_mirror_device_shares_one_unit(cell):
    names = ["XMPD1", "XMPD2", "XMO1", "XMO2", "XMPZ"] + [f"XMS{bit}{side}" for bit in range(3) for side in "12"]
    assert {(cell.devices[name].w_um, cell.devices[name].l_um, cell.devices[name].ng) for name in names} == {(0.6, 0.5, 2)}


def test_degeneration_segments_are_equal_on_the_grid(cell):
    device = cell.devices["XRD"]
    assert device.ng % 2 == 0
    assert math.isclose(round(device.l_um / device.ng, 2), device.l_um / device.ng, abs_tol=1e-9)


def test_supply_current_by_hand(cell):
    # the bias, two tails, two outputs and the replica at a third of a tail
    assert math.isclose(cell.hand["idd"], sizing.I_UNIT * (3 + 1 / 6), rel_tol=1e-9)


def test_linearity_by_hand(cell):
    assert cell.hand["linearity"] > 1 - sizing.LIN_ERROR


@pytest.mark.parametrize("target", [0.0, -78e-6])
def test_bad_gm_target(target):
    with pytest.raises(sizing.SizingError, match="Gm target"):
        sizing.gm_q(target)


def test_report_lists_every_code(cell):
    text = sizing.report_gm_q(cell)
    for code in range(2 ** sizing.Q_BITS):
        assert re.search(rf"(?m)^\s+{code}\s+\d", text)


def test_schematic_holds_the_table(cell):
    found = schematic.differences(schematic.read(ROOT / "xschem" / "gm_q.sch"), cell.devices)
    assert found == []


def test_symbol_ports_in_order():
    assert schematic.symbol_pins(ROOT / "xschem" / "gm_q.sym") == list(gm_q_bench.PORTS)


# hand figures against the bench on the schematic at tt

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gm_q")
    netlist = schematic.netlist("gm_q", schematic.SCHEMATIC_FOLDER, folder / "out", folder / "home")
    header = gm_q_bench.header_file(spice.corner_named("tt"), folder)
    print("gm_q: running the bench on the schematic at tt")
    return gm_q_bench.run(header, netlist, folder)


def test_hand_gq_against_the_bench(cell, bench):
    hand = [value * 1e6 for value in cell.hand["gq"]]
    print(f"gm_q: code 0 {hand[0]:.3f} uS by hand, {bench['gq0_us']:.3f} uS on the schematic; "
          f"step {cell.hand['steps'][0] * 1e6:.3f} against {bench['step_max_us']:.3f} uS")
    assert abs(bench["gq0_us"] / hand[0] - 1) < 0.06
    assert abs(bench["step_max_us"] / (cell.hand["steps"][0] * 1e6) - 1) < 0.03


def test_hand_output_conductance_against_the_bench(cell, bench):
    assert abs(bench["gout_us"] / (cell.hand["g_out"] * 1e6) - 1) < 0.3


def test_hand_input_capacitance_against_the_bench(cell, bench):
    assert abs(bench["cin_ff"] / (cell.hand["c_in"] * 1e15) - 1) < 0.05


def test_hand_supply_current_against_the_bench(cell, bench):
    assert abs(bench["idd_ua"] / (cell.hand["idd"] * 1e6) - 1) < 0.05
