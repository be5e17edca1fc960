"""gm_q bench: its judgement, and its figures on an ideal cell"""
import math
from pathlib import Path

import pytest

from mesta import spice
from mesta.headroom import Mos
from mesta.measure import gm_q_bench

ROOT = Path(__file__).resolve().parents[1]
IDEAL = ROOT / "tests" / "cases" / "ideal_gm_q.spice"
G0, STEP, RD, CG, CD, CO, ICM, RSUP = 3e-6, 0.6e-6, 5e6, 20e-15, 5e-15, 10e-15, 0.4e-6, 60e3


def figures(values, deviations=None, currents=None):
    found = {f"gq{code}_us": value for code, value in enumerate(values)}
    deviations = deviations or [1.0] * len(values)
    found |= {f"lin{code}_pct": value for code, value in enumerate(deviations)}
    currents = currents or [0.1] * len(values)
    found |= {f"icm{code}_ua": value for code, value in enumerate(currents)}
    return found


# judgement

def test_steps_least_and_largest_in_both_orders():
    print("gm_q: steps of a rising trim, small step first and last")
    first = gm_q_bench.judge(figures([1.0, 1.4, 2.0, 2.5]), codes=(0, 1, 2, 3))
    assert math.isclose(first["step_min_us"], 0.4) and first["step_min_code"] == 1
    assert math.isclose(first["step_max_us"], 0.6) and first["step_max_code"] == 2
    second = gm_q_bench.judge(figures([1.0, 1.6, 2.1, 2.5]), codes=(0, 1, 2, 3))
    assert math.isclose(second["step_min_us"], 0.4) and second["step_min_code"] == 3
    assert math.isclose(second["step_max_us"], 0.6) and second["step_max_code"] == 1
    assert first["monotonic"] == second["monotonic"] == 1


def test_a_falling_step_is_not_monotonic():
    print("gm_q: a trim whose gQ falls at one code")
    judged = gm_q_bench.judge(figures([1.0, 1.5, 1.49, 2.0]), codes=(0, 1, 2, 3))
    assert judged["monotonic"] == 0
    assert judged["step_min_code"] == 2 and judged["step_min_us"] < 0


def test_worst_linearity_in_both_orders():
    print("gm_q: the worst deviation, at either end of the codes")
    low = gm_q_bench.judge(figures([1, 2, 3], [9.5, 3.0, 2.0]), codes=(0, 1, 2))
    high = gm_q_bench.judge(figures([1, 2, 3], [2.0, 3.0, 9.5]), codes=(0, 1, 2))
    assert (low["lin_err_pct"], low["lin_err_code"]) == (9.5, 0)
    assert (high["lin_err_pct"], high["lin_err_code"]) == (9.5, 2)


def test_largest_common_mode_current_of_either_sign_in_both_orders():
    print("gm_q: the DC current into W of the largest size, pushed or drawn")
    drawn = gm_q_bench.judge(figures([1, 2, 3], currents=[-1.5, 0.2, 1.4]), codes=(0, 1, 2))
    pushed = gm_q_bench.judge(figures([1, 2, 3], currents=[1.4, 0.2, -1.5]), codes=(0, 1, 2))
    assert (drawn["icm_ua"], drawn["icm_code"]) == (-1.5, 0)
    assert (pushed["icm_ua"], pushed["icm_code"]) == (-1.5, 2)


def test_a_missing_figure_fails():
    found = figures([1.0, 2.0, 3.0])
    del found["lin1_pct"]
    with pytest.raises(gm_q_bench.BenchError, match="lin1_pct"):
        gm_q_bench.judge(found, codes=(0, 1, 2))


def test_one_code_is_no_trim():
    with pytest.raises(gm_q_bench.BenchError):
        gm_q_bench.judge(figures([1.0]), codes=(0,))


@pytest.mark.parametrize("code", [-1, 8, 2.0, True, "3"])
def test_codes_outside_three_bits_fail(code):
    with pytest.raises(gm_q_bench.BenchError):
        gm_q_bench.code_bits(code)


def test_code_bits_least_first():
    assert gm_q_bench.code_bits(6) == [0, 1, 1]


def test_collect_refuses_a_figure_that_is_not_printed():
    found = {"idd_ua": 30.0, "gout_us": 0.2, "cout_ff": 10.0, "cin_ff": 50.0}
    found |= {name: 1.0 for code in gm_q_bench.CODES for name in (f"gq{code}_us", f"lin{code}_pct", f"icm{code}_ua")}
    with pytest.raises(spice.SpiceError, match="gqf0_us"):
        gm_q_bench.collect(found)


def test_ports_of_another_cell_fail(tmp_path):
    netlist = tmp_path / "gm_q.spice"
    netlist.write_text(".subckt gm_q inp inn outp outn vcm ibias vdd vss\nr1 inp inn 1k\n.ends\n")
    with pytest.raises(gm_q_bench.BenchError, match="ports"):
        gm_q_bench.ports(netlist)


# headroom judgement

def test_worst_margin_in_both_orders():
    print("gm_q: the smallest margin, first and last")
    assert gm_q_bench.worst_margin({"XMT1": (0.049, "minus"), "XMK1": (0.051, "plus")})[:2] == ("XMT1", 0.049)
    assert gm_q_bench.worst_margin({"XMK1": (0.051, "plus"), "XMT1": (0.049, "minus")})[:2] == ("XMT1", 0.049)


def test_no_margin_fails():
    with pytest.raises(gm_q_bench.BenchError):
        gm_q_bench.worst_margin({})


def test_switches_inverters_and_diodes_are_not_judged():
    devices = [Mos("XMT1", "s1", "nb", "vss", "sg13_lv_nmos"), Mos("XMPD1", "d1", "d1", "vdd", "sg13_lv_pmos"),
               Mos("XMW0a", "g01", "qb0", "d1", "sg13_lv_pmos"), Mos("XMI2N", "qb2", "qtrim2", "vss", "sg13_lv_nmos")]
    assert [device.name for device in gm_q_bench.judged(devices)] == ["XMT1"]


# figures of an ideal cell

@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ideal")
    header = gm_q_bench.header_file(spice.corner_named("tt"), folder)
    print("gm_q: running the bench on the ideal cell")
    return gm_q_bench.run(header, IDEAL, folder)


def test_gq_of_every_code(ideal):
    for code in gm_q_bench.CODES:
        expected = (G0 + STEP * code - 1 / RD) * 1e6
        assert math.isclose(ideal[f"gq{code}_us"], expected, rel_tol=2e-3), code


def test_steps_of_the_ideal_trim(ideal):
    assert math.isclose(ideal["step_min_us"], STEP * 1e6, rel_tol=5e-3)
    assert math.isclose(ideal["step_max_us"], STEP * 1e6, rel_tol=5e-3)
    assert ideal["monotonic"] == 1


def test_linearity_of_the_ideal_cell(ideal):
    # The largest deviation is at code 0, where the linear rd takes the largest share. The slope of the
    # 20 mV sweep reads it about 0.3 points high, on the safe side.
    gq = G0 * (1 / math.cosh(0.3)) ** 2 - 1 / RD
    expected = abs(gq / (G0 - 1 / RD) - 1) * 100
    assert ideal["lin_err_code"] == 0
    assert expected <= ideal["lin_err_pct"] < expected * 1.05


def test_real_part_at_f0_is_the_conductance(ideal):
    assert math.isclose(ideal["gqf3_us"], (G0 + 3 * STEP - 1 / RD) * 1e6, rel_tol=5e-3)


def test_output_conductance_and_capacitances(ideal):
    assert math.isclose(ideal["gout_us"], 1e6 / RD, rel_tol=1e-2)
    assert math.isclose(ideal["cin_ff"], (CG + 2 * CD) * 1e15, rel_tol=1e-2)
    assert math.isclose(ideal["cout_ff"], CO * 1e15, rel_tol=1e-2)


def test_common_mode_current_is_pushed_into_the_node(ideal):
    for code in gm_q_bench.CODES:
        assert math.isclose(ideal[f"icm{code}_ua"], ICM * 1e6, rel_tol=1e-3)
    assert math.isclose(ideal["icm_ua"], ICM * 1e6, rel_tol=1e-3)


def test_supply_current_counts_the_bias(ideal):
    assert math.isclose(ideal["idd_ua"], 10 + 1.2 / RSUP * 1e6, rel_tol=1e-3)


def test_a_garbled_netlist_fails(tmp_path):
    netlist = tmp_path / "gm_q.spice"
    netlist.write_text(IDEAL.read_text().replace("bp vss outp", "bp vss outp nokit"))
    assert gm_q_bench.main(["--netlist", str(netlist), "--folder", str(tmp_path / "run")]) == 1


# widths scaled for the doubled table

def test_widths_double_in_every_device(tmp_path):
    path = gm_q_bench.widened(IDEAL.parent / "widths_gm_q.spice", 2, tmp_path)
    text = path.read_text()
    assert "XM1 d1 inp s1 vss sg13_lv_nmos w=112u l=0.5u ng=8 m=1" in text
    assert "XRD s1 s2 vss rppd w=1u l=253.24u m=1 b=0" in text
    assert "l=1u" not in text


@pytest.mark.parametrize("factor", [0, -2, "2", True])
def test_a_bad_width_factor_fails(tmp_path, factor):
    with pytest.raises(gm_q_bench.BenchError):
        gm_q_bench.widened(IDEAL.parent / "widths_gm_q.spice", factor, tmp_path)


def test_a_cell_without_widths_fails(tmp_path):
    netlist = tmp_path / "gm_q.spice"
    netlist.write_text(".subckt gm_q inp inn outp outn ibias qtrim0 qtrim1 qtrim2 vdd vss\nr1 inp inn 1k\n.ends\n")
    with pytest.raises(gm_q_bench.BenchError, match="width"):
        gm_q_bench.widened(netlist, 2, tmp_path / "out")
