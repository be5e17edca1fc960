"""Hand sizing tests"""
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from mesta import gmid, sizing
from tests.spice_run import run_deck

ROOT = Path(__file__).resolve().parents[1]
KIT_NGSPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"


# degeneration equation

def test_ratio_is_one_at_balance():
    assert sizing.degenerated_ratio(0.0, 3.0) == 1.0


def test_ratio_known_point():
    # at N = 2 the 10% point of an exponential pair is x = 0.5
    assert math.isclose(sizing.degenerated_ratio(0.5, 2.0), 0.9, rel_tol=1e-12)


def test_more_degeneration_is_more_linear():
    assert sizing.degenerated_ratio(0.5, 4.0) > sizing.degenerated_ratio(0.5, 2.0)
    assert sizing.degenerated_ratio(0.4, 2.0) > sizing.degenerated_ratio(0.5, 2.0)


@pytest.mark.parametrize("split", [1.0, 1.2, -0.1])
def test_ratio_rejects_a_split_out_of_range(split):
    with pytest.raises(sizing.SizingError):
        sizing.degenerated_ratio(split, 2.0)


def test_linear_range_limit_is_sharp():
    # just inside and just past the 10% limit at N = 2
    assert sizing.degenerated_ratio(0.499, 2.0) >= 1 - sizing.LIN_ERROR
    assert sizing.degenerated_ratio(0.501, 2.0) < 1 - sizing.LIN_ERROR


# rppd bar

def test_rppd_length_and_resistance_agree():
    length = sizing.rppd_length(9500.0, 0.5)
    assert math.isclose(sizing.rppd_resistance(length, 0.5), 9500.0, rel_tol=1e-12)


def test_rppd_heads_alone():
    heads = 2 * sizing.RPPD_HEAD / 0.5e-6
    with pytest.raises(sizing.SizingError):
        sizing.rppd_length(heads * 0.99, 0.5)
    assert sizing.rppd_length(heads * 1.01, 0.5) > 0


# the transconductor

@pytest.fixture(scope="module")
def cell():
    return sizing.gm_cell()


def test_gm_target_is_w0_c(cell):
    assert math.isclose(cell.hand["gm_target"], 2 * math.pi * 25e6 * 0.5e-12, rel_tol=1e-12)


def test_hand_gm_lands_on_target(cell):
    assert abs(cell.hand["gm"] / cell.hand["gm_target"] - 1) < 0.01


def test_tail_carries_twice_the_peak_current(cell):
    assert cell.hand["i_tail"] >= cell.hand["i_peak"] / 0.5


def test_feed_in_tail_covers_the_dac(cell):
    # a half-size feed-in cell has half the tail of this one
    assert cell.hand["i_tail"] / 2 >= 1.5 * cell.hand["i_dac"]


def test_hand_linear_range(cell):
    assert cell.hand["ratio_at_vlin"] >= 1 - sizing.LIN_ERROR


def test_hand_intrinsic_q(cell):
    assert cell.hand["q_intrinsic"] >= 18


def test_device_table(cell):
    assert len(cell.devices) == 30
    assert cell.devices["XMT1"].m * sizing.I_UNIT == cell.hand["i_tail"]
    assert cell.devices["XM1"].w_um == cell.devices["XM2"].w_um
    for name, device in cell.devices.items():
        assert device.w_um > 0 and device.l_um > 0, name


def test_bad_gm_target():
    with pytest.raises(sizing.SizingError):
        sizing.gm_cell(gm_target=-1e-6)


def test_missing_table(tmp_path, monkeypatch):
    monkeypatch.setattr(gmid, "_default", {})
    monkeypatch.setattr(gmid, "DEFAULT_TABLE", tmp_path / "missing.csv")
    with pytest.raises(gmid.GmidError):
        sizing.gm_cell()


# hand operating point against ngspice on the schematic

OP_DECK = """gm_cell operating point at tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include gm_cell_probed.spice
.temp 27
xdut inp inn outp outn vcm ibias vdd 0 gm_cell
vdd vdd 0 1.2
vcm vcm 0 0.6
vcmi cmi 0 0.6
vd d 0 0
eip inp cmi d 0 0.5
ein inn cmi d 0 -0.5
vop outp 0 0.6
von outn 0 0.6
ib vdd ibias 10u
.control
op
let tail_ua = i(v.xdut.vtail)*1e6
print tail_ua
dc vd -5m 5m 10m
let iout = (i(vop) - i(von))/2
let gm_us = (iout[1] - iout[0])/0.01*1e6
print gm_us
.endc
.end
"""


def schematic_operating_point(netlist, folder):
    text = Path(netlist).read_text()
    text, count = re.subn(r"(?m)^XMT1 s1 ", "vtail s1 s1_tail 0\nXMT1 s1_tail ", text)
    if count != 1:
        raise RuntimeError("XMT1 not found in the schematic netlist")
    (folder / "gm_cell_probed.spice").write_text(text)
    shutil.copy(KIT_NGSPICE / ".spiceinit", folder / ".spiceinit")
    (folder / "op.cir").write_text(OP_DECK)
    return run_deck(folder, "op.cir", ("tail_ua", "gm_us"))


@pytest.fixture(scope="module")
def schematic_netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    result = subprocess.run(["python3", "-m", "mesta.schematic", "netlist", "gm_cell", "--output", str(folder), "--home", str(folder / "home")],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "gm_cell.spice"


def test_hand_operating_point_matches_ngspice(cell, schematic_netlist, tmp_path):
    figures = schematic_operating_point(schematic_netlist, tmp_path)
    print(f"tail {figures['tail_ua']:.2f} uA (hand {cell.hand['i_tail_real'] * 1e6:.2f}), "
          f"Gm {figures['gm_us']:.2f} uS (hand {cell.hand['gm'] * 1e6:.2f})")
    assert abs(figures["tail_ua"] / (cell.hand["i_tail_real"] * 1e6) - 1) < 0.10
    assert abs(figures["gm_us"] / (cell.hand["gm"] * 1e6) - 1) < 0.10


def test_operating_point_fails_without_the_tail(tmp_path):
    netlist = tmp_path / "broken.spice"
    netlist.write_text(".subckt gm_cell inp inn outp outn vcm ibias vdd vss\n.ends\n")
    run = tmp_path / "run"
    run.mkdir()
    with pytest.raises(RuntimeError):
        schematic_operating_point(netlist, run)
