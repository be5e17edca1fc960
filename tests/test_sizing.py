"""Hand sizing tests"""
import math
import os
import re
import shutil
from pathlib import Path

import pytest

import tomllib

from mesta import gmid, sizing, spice
from tests.spice_run import run_deck

ROOT = Path(__file__).resolve().parents[1]


def kit_ngspice():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, point it at the folder that holds ihp-sg13g2")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (folder / ".spiceinit").is_file():
        raise RuntimeError(f"no ihp-sg13g2 under PDK_ROOT={root}")
    return folder


def test_kit_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT is not set"):
        kit_ngspice()


def test_kit_refuses_a_root_without_the_kit(monkeypatch, tmp_path):
    (tmp_path / "nokit" / "libs.tech" / "ngspice").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RuntimeError, match="no ihp-sg13g2"):
        kit_ngspice()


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


def test_tail_is_the_next_unit_above_twice_the_peak_current(cell):
    # 2 pi 25 MHz 0.5 pF 0.3 V = 23.6 uA of peak, twice that is 47.1 uA, so five 10 uA units
    assert cell.hand["i_tail"] == pytest.approx(50e-6, rel=1e-9)
    assert cell.devices["XMT1"].m == 5


def test_dac_current_by_hand(cell):
    # half of 78.5 uS times 0.3 V over a peak state of 1.9
    assert cell.hand["i_dac"] == pytest.approx(6.20e-6, rel=0.005)


def test_supply_current_by_hand(cell):
    # per side eight 10 uA top sources and 15 uA of CMFB diodes, then the two bias diodes and the two CMFB tails
    assert cell.hand["idd"] == pytest.approx(2 * (80e-6 + 15e-6) + 2 * 10e-6 + 2 * 10e-6, rel=1e-9)


# cases just past each refusal of gm_cell

@pytest.mark.parametrize("target", [0.0, -1e-6])
def test_bad_gm_target(target):
    with pytest.raises(sizing.SizingError, match="Gm target"):
        sizing.gm_cell(gm_target=target)


@pytest.mark.parametrize("scale, refused", [(0.999, True), (1.001, False)])
def test_linear_range_refusal_at_its_edge(cell, monkeypatch, scale, refused):
    monkeypatch.setattr(sizing, "LIN_ERROR", (1 - cell.hand["ratio_at_vlin"]) * scale)
    if refused:
        with pytest.raises(sizing.SizingError, match="incremental Gm"):
            sizing.gm_cell()
    else:
        sizing.gm_cell()


@pytest.mark.parametrize("scale, refused", [(0.999, True), (1.001, False)])
def test_dac_refusal_at_its_edge(cell, monkeypatch, scale, refused):
    # the peak state at which 1.5 DAC currents fill half the tail exactly
    edge = 1.5 * cell.hand["gm_target"] / 2 * sizing.V_LIN / (cell.hand["i_tail"] / 2)
    monkeypatch.setattr(sizing, "PEAK_STATE", edge * scale)
    if refused:
        with pytest.raises(sizing.SizingError, match="DAC current"):
            sizing.gm_cell()
    else:
        sizing.gm_cell()


@pytest.mark.parametrize("scale, refused", [(1.001, True), (0.999, False)])
def test_upper_band_refusal_at_its_edge(cell, monkeypatch, scale, refused):
    # the tt loss at which it meets the upper edge of its own band
    feed_in = cell.hand["g_out"] / 2 / cell.hand["gm_target"]
    edge = 1 / (2 * sizing.Q_DESIGN * (1 - sizing.K_Q_CELL)) - feed_in
    monkeypatch.setattr(sizing, "INT_LOSS_TT", edge * scale)
    if refused:
        with pytest.raises(sizing.SizingError, match="outside its own band"):
            sizing.gm_cell()
    else:
        sizing.gm_cell()


@pytest.mark.parametrize("scale, refused", [(1.001, True), (0.999, False)])
def test_lower_band_refusal_at_its_edge(monkeypatch, scale, refused):
    # the lower edge k (1 + tolerance) lam_tt - feed_in reaches the tt loss lam_tt - feed_in when the
    # Q cell may be 1/k - 1 high
    tolerance = (1 / sizing.K_Q_CELL - 1) * scale
    monkeypatch.setattr(sizing.loss_band, "__defaults__", (sizing.K_Q_CELL, tolerance))
    if refused:
        with pytest.raises(sizing.SizingError, match="outside its own band"):
            sizing.gm_cell()
    else:
        sizing.gm_cell()


@pytest.mark.parametrize("step, refused", [(-0.001, True), (0.001, False)])
def test_lead_capacitor_refusal_at_its_edge(cell, monkeypatch, step, refused):
    # the phase target that the lag less the tails' lead and the layout's lead meets with no capacitor
    edge = cell.hand["lead_source_deg"] - cell.hand["lag_deg"] + sizing.LAYOUT_LEAD_DEG
    monkeypatch.setattr(sizing, "PHASE_TT_DEG", edge + step)
    if refused:
        with pytest.raises(sizing.SizingError, match="needs no lead capacitor"):
            sizing.gm_cell()
    else:
        sizing.gm_cell()


# bias point searches, just inside and just past each end of the table

@pytest.mark.parametrize("device, vds", [(sizing.NMOS, 0.6), (sizing.PMOS, 0.3)])
@pytest.mark.parametrize("end, scale, refused", [(3.0, 1.02, True), (3.0, 0.98, False),
                                                 (25.0, 1 / 1.02, True), (25.0, 1.02, False)])
def test_density_search_at_both_ends(device, vds, end, scale, refused):
    density = gmid.lookup(device, "tt", 0.35, end, vds=vds)["id_per_um"] * scale
    if refused:
        with pytest.raises(sizing.SizingError, match="cannot carry"):
            sizing.point_at_density(device, 0.35, density, vds=vds)
    else:
        point = sizing.point_at_density(device, 0.35, density, vds=vds)
        assert point["id_per_um"] == pytest.approx(density, rel=0.01)


@pytest.mark.parametrize("gm_id", [0.5, 40.0])
def test_width_search_refuses_gm_id_outside_the_table(gm_id):
    with pytest.raises(gmid.GmidError):
        sizing.width_for_current(sizing.NMOS, 0.35, gm_id, 10e-6, vds=0.3)


def test_device_table(cell):
    assert len(cell.devices) == 31
    assert cell.devices["XMT1"].m * sizing.I_UNIT == cell.hand["i_tail"]
    assert cell.devices["XMN1"].m * sizing.I_UNIT == cell.hand["i_out"]
    assert cell.devices["XM1"].w_um == cell.devices["XM2"].w_um
    for name, device in cell.devices.items():
        assert device.w_um > 0 and device.l_um > 0, name


def test_currents_balance_at_the_folding_node(cell):
    hand = cell.hand
    assert math.isclose(hand["i_top"] + hand["i_cmfb"], hand["i_tail"] + hand["i_out"], rel_tol=0.1)


def test_bias_cascode_matches_the_output_cascodes(cell):
    # XMKB carries one unit at the density of XMK1, which carries the sink
    kb, k1 = cell.devices["XMKB"], cell.devices["XMK1"]
    assert kb.l_um == k1.l_um
    assert math.isclose(kb.w_um / k1.w_um, sizing.I_UNIT / cell.hand["i_out"], rel_tol=0.02)


def test_node_capacitance_adds_up_to_the_integrating_capacitance(cell):
    hand = cell.hand
    total = hand["c_mim"] + (hand["c_out"] + hand["c_rest"] + sizing.C_NEXT_INPUT) / 2
    assert math.isclose(total, sizing.C_INT, rel_tol=0.02)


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
    shutil.copy(kit_ngspice() / ".spiceinit", folder / ".spiceinit")
    (folder / "op.cir").write_text(OP_DECK)
    return run_deck(folder, "op.cir", ("tail_ua", "gm_us"))


def test_hand_operating_point_matches_ngspice(cell, schematic_netlist, tmp_path):
    figures = schematic_operating_point(schematic_netlist, tmp_path)
    print(f"tail {figures['tail_ua']:.2f} uA (hand {cell.hand['i_tail'] * 1e6:.2f}), "
          f"Gm {figures['gm_us']:.2f} uS (hand {cell.hand['gm'] * 1e6:.2f})")
    assert abs(figures["tail_ua"] / (cell.hand["i_tail"] * 1e6) - 1) < 0.10
    assert abs(figures["gm_us"] / (cell.hand["gm"] * 1e6) - 1) < 0.10


def test_operating_point_fails_without_the_tail(tmp_path):
    netlist = tmp_path / "broken.spice"
    netlist.write_text(".subckt gm_cell inp inn outp outn vcm ibias vdd vss\n.ends\n")
    run = tmp_path / "run"
    run.mkdir()
    with pytest.raises(RuntimeError):
        schematic_operating_point(netlist, run)


# loss band of one integrating cell

def resonator_q(loss, feed_in, kappa):
    return 1 / (2 * (loss + feed_in) - kappa)


def test_band_edges_give_the_q_floor_and_zero_margin_damping():
    lam_tt, feed_in = 0.02, 0.006
    low, high = sizing.loss_band(lam_tt, feed_in, 30.0, k=0.5, tolerance=0.1)
    kappa = 2 * 0.5 * lam_tt
    assert math.isclose(resonator_q(high, feed_in, kappa), 30.0, rel_tol=1e-9)
    # at the low edge the damping is exactly used up by a Q cell 10% high
    assert math.isclose(2 * (low + feed_in), kappa * 1.1, rel_tol=1e-9)


def test_band_just_inside_and_just_past_its_edges():
    lam_tt, feed_in = 0.02, 0.006
    low, high = sizing.loss_band(lam_tt, feed_in, 30.0)
    kappa = 2 * sizing.K_Q_CELL * lam_tt
    assert resonator_q(high * 0.999, feed_in, kappa) > 30 > resonator_q(high * 1.001, feed_in, kappa)
    over = kappa * (1 + sizing.Q_CELL_TOLERANCE)
    assert 2 * (low * 1.001 + feed_in) > over > 2 * (low * 0.999 + feed_in)


def test_band_narrows_with_a_higher_q_floor():
    spec = sizing.loss_band(0.02, 0.006, 15.0)
    design = sizing.loss_band(0.02, 0.006, 30.0)
    assert spec[0] == design[0] and spec[1] > design[1]


@pytest.mark.parametrize("k", [0.0, 1.0, -0.2])
def test_band_refuses_a_q_cell_ratio_out_of_range(k):
    with pytest.raises(sizing.SizingError):
        sizing.loss_band(0.02, 0.006, 30.0, k=k)


def test_band_refuses_a_cell_without_loss():
    with pytest.raises(sizing.SizingError):
        sizing.loss_band(0.0, 0.006, 30.0)


def test_band_refuses_a_q_floor_no_loss_can_meet():
    # with a very high floor the upper edge falls below the lower one
    with pytest.raises(sizing.SizingError):
        sizing.loss_band(0.05, 0.006, 1000.0)


def test_measured_tt_loss_lies_in_its_band(cell):
    low, high = cell.hand["band_design"]
    assert low < sizing.INT_LOSS_TT < high


# committed rows and bench loads against the sizing

def spec_row(name):
    rows = tomllib.loads((ROOT / "signoff" / "bpdsm.toml").read_text())["spec"]
    found = [row for row in rows if row["name"] == name]
    assert len(found) == 1, name
    return found[0]


def bench_parameters(deck):
    values = {}
    for line in (ROOT / "benches" / deck).read_text().splitlines():
        if line.lower().startswith(".param"):
            values.update(word.split("=", 1) for word in line.split()[1:])
    return values


def test_loss_row_holds_the_band_the_sizing_prints(cell):
    row = spec_row("gm_cell_int_loss")
    low, high = cell.hand["band_design"]
    assert row["min"] == round(low * 100, 3) and row["max"] == round(high * 100, 3)
    printed = sizing.report(cell)
    assert f"{row['min']:.3f} to {row['max']:.3f} % for Q at least 30" in printed


@pytest.mark.parametrize("deck", ["gm_int.sp", "gm_cm.sp"])
def test_bench_load_is_the_sized_node(cell, deck):
    values = bench_parameters(deck)
    assert values["cmim_w"] == values["cmim_l"] == f"{cell.hand['w_mim']:g}u"
    assert values["cnext"] == f"{sizing.C_NEXT_INPUT * 1e15:g}f"
    assert values["crest"] == f"{cell.hand['c_rest'] * 1e15:.1f}f"


# hand output conductance and phase against the gm bench on the schematic at tt

def bench_figures(netlist, folder, deck, names, drop_lead=False):
    lines = spice.subcircuit_text(netlist)
    if drop_lead:
        lines = [line for line in lines if not line.startswith("XCD ")]
    bench = (ROOT / "benches" / deck).read_text().splitlines()
    text = "\n".join([bench[0], spice.header(spice.corner_named("tt")), *lines, *bench[1:], ""])
    found, _ = spice.run(text, folder)
    return {name: spice.need(found, name) for name in names}


@pytest.fixture(scope="module")
def schematic_bench(schematic_netlist, tmp_path_factory):
    folder = tmp_path_factory.mktemp("bench")
    return {"with": bench_figures(schematic_netlist, folder / "with", "gm.sp",
                                    ("gout_us", "gm_phase_deg", "idd_ua", "gm_us", "gm_lin_err_pct")),
            "without": bench_figures(schematic_netlist, folder / "without", "gm.sp", ("gm_phase_deg",), drop_lead=True),
            "int": bench_figures(schematic_netlist, folder / "int", "gm_int.sp", ("int_loss_pct", "int_exc_deg"))}


def within(hand, bench, factor=1.5):
    return hand * bench > 0 and 1 / factor < hand / bench < factor


def test_hand_output_conductance_against_the_bench(cell, schematic_bench):
    bench = schematic_bench["with"]["gout_us"]
    print(f"g_out hand {cell.hand['g_out'] * 1e6:.3f} uS, bench {bench:.3f} uS")
    assert within(cell.hand["g_out"] * 1e6, bench)


def test_hand_intrinsic_q_against_the_bench(cell, schematic_bench):
    figures = schematic_bench["with"]
    bench = figures["gm_us"] / (3 * figures["gout_us"])
    print(f"intrinsic Q hand {cell.hand['q_intrinsic']:.1f}, bench {bench:.1f}")
    assert within(cell.hand["q_intrinsic"], bench)


def test_hand_supply_current_against_the_bench(cell, schematic_bench):
    # The hand figure counts the bias input as the unit of XMB. It also counts eight top units and the
    # CMFB diodes at each folding node, where the common-mode loop trims XMQ1 and XMQ2 to the 90 uA
    # of tail and sink, so it reads about 10 % above the bench.
    bench = schematic_bench["with"]["idd_ua"]
    print(f"supply current hand {cell.hand['idd'] * 1e6:.1f} uA, bench {bench:.1f} uA")
    assert within(cell.hand["idd"] * 1e6, bench, factor=1.2)


def test_hand_linear_range_against_the_bench(cell, schematic_bench):
    bench = schematic_bench["with"]["gm_lin_err_pct"]
    hand = (1 - cell.hand["ratio_at_vlin"]) * 100
    print(f"Gm error at {sizing.V_LIN} V hand {hand:.2f} %, bench {bench:.2f} %")
    assert within(hand, bench)


def test_hand_lag_against_the_bench_without_the_lead_capacitor(cell, schematic_bench):
    hand = cell.hand["phase_deg"] - (cell.hand["lead_deg"] - cell.hand["lead_source_deg"])
    bench = schematic_bench["without"]["gm_phase_deg"]
    print(f"phase without XCD: hand {hand:+.2f} deg, bench {bench:+.2f} deg")
    assert within(hand, bench)


def test_hand_lead_of_the_capacitor_against_the_bench(cell, schematic_bench):
    hand = cell.hand["lead_deg"] - cell.hand["lead_source_deg"]
    bench = schematic_bench["with"]["gm_phase_deg"] - schematic_bench["without"]["gm_phase_deg"]
    print(f"lead of XCD: hand {hand:+.2f} deg, bench {bench:+.2f} deg")
    assert within(hand, bench)


def test_measured_tt_loss_constant_is_the_extracted_bench_reading():
    bench = extracted_figures()["int_loss_pct"] / 100
    print(f"INT_LOSS_TT {sizing.INT_LOSS_TT * 100:.3f} %, extracted gm_int bench {bench * 100:.3f} %")
    assert abs(bench / sizing.INT_LOSS_TT - 1) < 0.05


def test_hand_integrator_loss_against_the_extracted_bench(cell):
    bench = extracted_figures()["int_loss_pct"] / 100
    print(f"integrator loss of the drawn cell: hand {cell.hand['loss'] * 100:.3f} %, extracted bench {bench * 100:.3f} %")
    assert within(cell.hand["loss"], bench, factor=2.0)


def test_layout_lead_from_the_extracted_and_schematic_benches(schematic_bench):
    # both runs have the XCD of the committed sizes, so their difference is the layout's own lead
    derived = extracted_figures()["int_exc_deg"] - schematic_bench["int"]["int_exc_deg"]
    print(f"LAYOUT_LEAD_DEG {sizing.LAYOUT_LEAD_DEG}, from the benches {derived:.3f}")
    assert abs(derived / sizing.LAYOUT_LEAD_DEG - 1) < 0.15


def test_within_catches_a_factor_of_two_and_a_swapped_sign():
    assert within(1.4, 1.0) and within(-0.8, -1.0)
    assert not within(2.0, 1.0) and not within(0.5, 1.0) and not within(-1.0, 1.0)


# calibrations re-derived from bench runs

def extracted_figures(path=ROOT / "data" / "gm_cell_extracted_tt.csv"):
    lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    if not lines or lines[0] != "figure,value,unit":
        raise ValueError(f"{path}: expected the header figure,value,unit")
    figures = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != 3:
            raise ValueError(f"{path}: row {number} has {len(fields)} fields")
        figures[fields[0]] = float(fields[1])
    return figures


def test_extracted_figures_refuse_a_garbled_file(tmp_path):
    path = tmp_path / "garbled.csv"
    path.write_text("figure,value,unit\ngm_us;77.7;uS\n")
    with pytest.raises(ValueError):
        extracted_figures(path)
    path.write_text("gm_us,77.7,uS\n")
    with pytest.raises(ValueError):
        extracted_figures(path)


def drawn_size(netlist, name):
    """Width and length in um of one device of the schematic netlist, as xschem holds them."""
    found = re.findall(rf"(?m)^{name} .* w=([0-9.]+)u l=([0-9.]+)u", Path(netlist).read_text())
    if len(found) != 1:
        raise ValueError(f"{name} with w and l not found once in {netlist}")
    return tuple(float(value) for value in found[0])


def drawn_degeneration(netlist):
    return sizing.rppd_resistance(*reversed(drawn_size(netlist, "XRD")))


def test_drawn_size_refuses_a_missing_device(tmp_path):
    netlist = tmp_path / "gm_cell.spice"
    netlist.write_text("XCD s1 s2 cap_cmim w=4.45u l=4.45u m=1\n")
    with pytest.raises(ValueError):
        drawn_size(netlist, "XRD")


def test_hand_gm_of_the_drawn_resistor_against_the_extracted_bench(cell, schematic_netlist):
    # the hand equation on the XRD of the schematic, with the wiring of the layout
    hand = cell.hand
    series = drawn_degeneration(schematic_netlist) + sizing.R_WIRE + hand["r_folds"] + 2 / hand["gm_in"]
    gm = sizing.GM_SCALE * hand["alpha"] / series * 1e6
    bench = extracted_figures()["gm_us"]
    print(f"Gm hand {gm:.2f} uS, extracted bench {bench:.2f} uS")
    assert abs(gm / bench - 1) < 0.015


def test_gm_scale_from_the_schematic_bench(cell, schematic_netlist, schematic_bench):
    hand = cell.hand
    unscaled = hand["alpha"] / (drawn_degeneration(schematic_netlist) + 2 / hand["gm_in"])
    derived = schematic_bench["with"]["gm_us"] * 1e-6 / unscaled
    print(f"GM_SCALE {sizing.GM_SCALE}, from the schematic bench {derived:.4f}")
    assert abs(derived / sizing.GM_SCALE - 1) < 0.015


def test_series_wiring_from_the_extracted_and_schematic_benches(cell, schematic_netlist, schematic_bench):
    # the schematic over the extracted Gm leaves the scale out, so only the series wiring and the heads
    # at the folds of the drawn XRD remain
    ratio = schematic_bench["with"]["gm_us"] / extracted_figures()["gm_us"]
    derived = (drawn_degeneration(schematic_netlist) + 2 / cell.hand["gm_in"]) * (ratio - 1)
    series = sizing.R_WIRE + cell.hand["r_folds"]
    print(f"R_WIRE and the fold heads {series:.0f} ohm, from the benches {derived:.0f} ohm")
    assert abs(derived / series - 1) < 0.05


def test_lead_scale_from_the_schematic_bench(cell, schematic_netlist, schematic_bench):
    # unscaled lead of the drawn XCD across the drawn XRD, as gm_cell writes it
    resistance = drawn_degeneration(schematic_netlist)
    capacitance = sizing.cmim_capacitance(*drawn_size(schematic_netlist, "XCD"))
    n_deg = cell.hand["gm_in"] * (resistance + sizing.R_WIRE + cell.hand["r_folds"]) / 2
    share = n_deg / (1 + n_deg)
    hand = math.degrees(2 * math.pi * sizing.F0 * capacitance * resistance * share)
    bench = schematic_bench["with"]["gm_phase_deg"] - schematic_bench["without"]["gm_phase_deg"]
    derived = bench / hand
    print(f"LEAD_SCALE {sizing.LEAD_SCALE}, from the schematic bench {derived:.3f}")
    assert abs(derived / sizing.LEAD_SCALE - 1) < 0.05


# folds of the drawn rppd bars

@pytest.mark.parametrize("length, symmetric, segments", [(10.0, False, 1), (10.01, False, 2), (10.0, True, 2),
                                                         (20.0, True, 2), (20.01, True, 4), (41.0, False, 5)])
def test_bars_fold_at_the_segment_length(length, symmetric, segments):
    assert sizing.rppd_segments(length, symmetric) == segments


@pytest.mark.parametrize("length", [0.0, -1.0])
def test_a_bar_without_length_is_refused(length):
    with pytest.raises(sizing.SizingError):
        sizing.rppd_segments(length)


def test_fold_heads_are_two_kit_heads_a_fold():
    assert math.isclose(sizing.fold_resistance(4, 0.5), 3 * 2 * sizing.RPPD_HEAD / 0.5e-6)
    assert sizing.fold_resistance(1, 0.5) == 0


def test_degeneration_takes_the_fewest_segments_that_fit_its_bar(cell):
    device = cell.devices["XRD"]
    segments = device.ng
    assert segments % 2 == 0 and sizing.rppd_segments(device.l_um, symmetric=True) <= segments
    assert math.isclose(cell.hand["r_folds"], sizing.fold_resistance(segments, device.w_um))
    if segments > 2:
        # two segments fewer drop two folds of heads, and the longer bar that this asks for needs more
        fewer = sizing.fold_resistance(segments - 2, device.w_um)
        longer = sizing.snap(sizing.rppd_length(cell.hand["r_deg"] + cell.hand["r_folds"] - fewer, device.w_um), 0.1)
        print(f"XRD {device.l_um} um in {segments} segments; in {segments - 2} it would be {longer} um")
        assert sizing.rppd_segments(longer, symmetric=True) > segments - 2


# f0 spread from mismatch

def test_f0_sigma_adds_the_cells_and_the_bias_by_their_share():
    spread = sizing.f0_sigma()
    cell = sizing.gm_cell()
    reference = sizing.bias()
    print(f"f0 sigma {spread['sigma'] * 100:.3f} %, slope {spread['slope']:.3f}")
    assert spread["slope"] == pytest.approx(1 / (1 + cell.hand["n_deg"]))
    assert spread["cells"] == pytest.approx(sizing.GM_SIGMA / 2 ** 0.5)
    assert spread["reference"] == pytest.approx(spread["slope"] * reference.hand["sigma_core"])
    assert spread["sigma"] ** 2 == pytest.approx(spread["cells"] ** 2 + spread["reference"] ** 2 + spread["mirrors"] ** 2)


def test_f0_sigma_follows_the_cell_and_not_only_the_bias():
    # doubling the cells' own mismatch must show, and the bias part must stay small beside it
    base = sizing.f0_sigma()["sigma"]
    saved = sizing.GM_SIGMA
    try:
        sizing.GM_SIGMA = 2 * saved
        doubled = sizing.f0_sigma()["sigma"]
    finally:
        sizing.GM_SIGMA = saved
    assert 1.9 < doubled / base < 2.0
