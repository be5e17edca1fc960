# Feed-in transconductor

import dataclasses
import math
from pathlib import Path

import pytest

from mesta import schematic, sizing, spice
from mesta.layout.blocks import gm_cell, gm_feed

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def cell():
    return sizing.gm_feed()


def test_gm_target_is_half_of_w0_c(cell):
    assert math.isclose(cell.hand["gm_target"], math.pi * 25e6 * 0.5e-12, rel_tol=1e-12)


def test_top_sources_carry_exactly_the_tail_and_sink_less_the_cmfb_share(cell):
    # 30 uA of tail and 20 uA of sink less 15 uA from the CMFB diodes is seven 5 uA units
    hand = cell.hand
    assert hand["i_top"] == pytest.approx(hand["i_tail"] + hand["i_out"] - hand["i_cmfb"], rel=1e-12)
    top = cell.devices["XMP1"]
    unit = cell.devices["XMPD"]
    print(f"top sources {top.w_um} um x {top.m}, unit {unit.w_um} um carries 10 uA")
    assert top.w_um * top.m / unit.w_um * sizing.I_UNIT == pytest.approx(hand["i_top"], rel=1e-9)
    assert cell.devices["XMP2"] == top


def test_currents_are_about_half_of_gm_cell(cell):
    full = sizing.gm_cell().hand
    for key in ("i_tail", "i_out"):
        print(f"{key}: {cell.hand[key] * 1e6:.1f} uA against {full[key] * 1e6:.1f} uA")
        assert 0.4 < cell.hand[key] / full[key] < 0.65


def test_supply_current_by_hand(cell):
    # per side 35 uA of top sources and 15 uA of CMFB diodes, then the two bias diodes and the two CMFB tails
    assert cell.hand["idd"] == pytest.approx(2 * (35e-6 + 15e-6) + 2 * 10e-6 + 2 * 10e-6, rel=1e-9)


def test_gm_cell_keeps_its_own_table():
    table = sizing.gm_cell().devices
    assert table["XMP1"] == sizing.Device(sizing.PMOS, 10.0, 0.35, 2, 8)
    assert table["XRN"].l_um == 41.0


# cases just past each refusal

@pytest.mark.parametrize("scale, refused", [(0.999, True), (1.001, False)])
def test_full_scale_linearity_refusal_at_its_edge(cell, monkeypatch, scale, refused):
    monkeypatch.setattr(sizing, "FEED_LIN_ERROR", (1 - cell.hand["ratio_at_full_scale"]) * scale)
    if refused:
        with pytest.raises(sizing.SizingError, match="incremental Gm"):
            sizing.gm_feed()
    else:
        sizing.gm_feed()


@pytest.mark.parametrize("scale, refused", [(1.001, True), (0.999, False)])
def test_dac_refusal_at_its_edge(cell, monkeypatch, scale, refused):
    monkeypatch.setattr(sizing, "DAC_MARGIN", cell.hand["i_tail"] / cell.hand["i_dac"] * scale)
    if refused:
        with pytest.raises(sizing.SizingError, match="DAC current"):
            sizing.gm_feed()
    else:
        sizing.gm_feed()


def test_top_current_off_the_half_unit_is_refused(monkeypatch):
    monkeypatch.setattr(sizing, "TOP_UNIT", 4e-6)
    with pytest.raises(sizing.SizingError, match="top sources"):
        sizing.gm_feed()


# layout

def test_layout_is_named_gm_feed_and_holds_the_table(cell):
    print("drawing gm_feed")
    layout = gm_feed.draw()
    assert layout.name == "gm_feed"
    assert set(layout.placed) == set(cell.devices)


def test_a_wrong_model_in_the_feed_table_fails(cell):
    devices = dict(cell.devices)
    devices["XM1"] = dataclasses.replace(devices["XM1"], model="nokit_nmos")
    with pytest.raises(gm_cell.FloorplanError, match="XM1"):
        gm_feed.draw(devices)


# hand figures against the gm_feed bench on the schematic at tt

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("feed")
    netlist = schematic.netlist("gm_feed", schematic.SCHEMATIC_FOLDER, folder / "out", folder / "home")
    lines = spice.subcircuit_text(netlist, "gm_feed")
    deck = (ROOT / "benches" / "gm_feed.sp").read_text().splitlines()
    text = "\n".join([deck[0], spice.header(spice.corner_named("tt")), *lines, *deck[1:], ""])
    found, _ = spice.run(text, folder / "run")
    return {name: spice.need(found, name) for name in ("gm_us", "gm_lin_err_pct", "idd_ua")}


def test_hand_gm_against_the_bench(cell, bench):
    print(f"Gm hand {cell.hand['gm'] * 1e6:.2f} uS, bench {bench['gm_us']:.2f} uS")
    assert 0.9 < cell.hand["gm"] * 1e6 / bench["gm_us"] < 1.1


def test_hand_full_scale_error_against_the_bench(cell, bench):
    hand = (1 - cell.hand["ratio_at_full_scale"]) * 100
    print(f"Gm error at full scale hand {hand:.2f} %, bench {bench['gm_lin_err_pct']:.2f} %")
    assert 0.5 < hand / bench["gm_lin_err_pct"] < 2


def test_hand_supply_current_against_the_bench(cell, bench):
    print(f"supply current hand {cell.hand['idd'] * 1e6:.1f} uA, bench {bench['idd_ua']:.1f} uA")
    assert 0.85 < cell.hand["idd"] * 1e6 / bench["idd_ua"] < 1.2


# headroom of the variant

def test_headroom_holds_at_the_hot_corners(bench, tmp_path, capsys):
    from mesta import headroom
    netlist = next((tmp_path.parent).glob("feed*/out/gm_feed.spice"))
    code = headroom.main(["--cell", "gm_feed", "--netlist", str(netlist), "--corners", "ff_hot", "ss_hot",
                          "--folder", str(tmp_path)])
    output = capsys.readouterr().out
    print(output.splitlines()[-1])
    assert code == 0 and "PASS" in output


def test_headroom_of_a_cell_the_netlist_lacks_fails(tmp_path, capsys):
    from mesta import headroom
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt gm_cell inp inn outp outn vcm ibias vdd vss\n.ends\n")
    assert headroom.main(["--cell", "gm_feed", "--netlist", str(netlist), "--folder", str(tmp_path)]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_headroom_refuses_a_variant_with_other_ports(tmp_path, capsys):
    from mesta import headroom
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt gm_trim inp inn outp outn vcm ibias trim0 trim1 trim2 trim3 vdd vss\n"
                       "XM1 f1 inp s1 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n.ends\n")
    assert headroom.main(["--cell", "gm_trim", "--netlist", str(netlist), "--folder", str(tmp_path)]) == 1
    assert "not gm_cell's" in capsys.readouterr().out
