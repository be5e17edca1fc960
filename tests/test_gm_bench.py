"""gm bench figures on an ideal cell"""
import math
from pathlib import Path

import pytest

from tests.spice_run import run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "gm.sp"
IDEAL = ROOT / "tests" / "cases" / "ideal_gm_cell.spice"
FIGURES = ("idd_ua", "vocm_v", "gout_us", "gout_swing_us", "gm_us", "gm_lin_err_pct", "gm_ls_err_pct",
           "gm_phase_deg", "q_intrinsic", "q_swing")


def run_bench(folder, cell_text, parameters=""):
    lines = BENCH.read_text().splitlines()
    deck = [lines[0], ".param vdd=1.2", parameters, cell_text, *lines[1:]]
    (folder / "gm.sp").write_text("\n".join(deck) + "\n")
    return run_deck(folder, "gm.sp", FIGURES, timeout=120)


@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("ideal"), IDEAL.read_text())


def test_gm(ideal):
    assert math.isclose(ideal["gm_us"], 79.0, rel_tol=1e-3)


def test_incremental_deviation(ideal):
    expected = (1 - 1 / math.cosh(0.3) ** 2) * 100
    assert math.isclose(ideal["gm_lin_err_pct"], expected, rel_tol=0.01)


def test_secant_deviation(ideal):
    expected = (1 - math.tanh(0.3) / 0.3) * 100
    assert math.isclose(ideal["gm_ls_err_pct"], expected, rel_tol=0.01)


def test_output_conductance_and_q(ideal):
    assert math.isclose(ideal["gout_us"], 1.0, rel_tol=1e-3)
    assert math.isclose(ideal["q_intrinsic"], 79.0 / 3.0, rel_tol=2e-3)


def test_linear_output_reads_the_same_at_swing(ideal):
    assert math.isclose(ideal["gout_swing_us"], 1.0, rel_tol=1e-3)
    assert math.isclose(ideal["q_swing"], 79.0 / 3.0, rel_tol=2e-3)


@pytest.mark.parametrize("curvature", [1e-6, -1e-6])
def test_swing_conductance_takes_the_worse_side(tmp_path, curvature):
    # a current of c v^2 across the outputs adds 2 c v at v = +/-0.3 V, so one side reads 1.6 uS and the other 0.4 uS
    cell = IDEAL.read_text().replace("rd outp outn {rd_known}",
                                     f"rd outp outn {{rd_known}}\nbq outp outn i = {curvature:g}*(v(outp) - v(outn))^2")
    figures = run_bench(tmp_path, cell)
    assert math.isclose(figures["gout_us"], 1.0, rel_tol=1e-3)
    assert math.isclose(figures["gout_swing_us"], 1.6, rel_tol=0.02)
    assert math.isclose(figures["q_swing"], figures["gm_us"] / (3 * figures["gout_swing_us"]), rel_tol=1e-3)


def settled_common_mode():
    # the load icm on each side settles against gcm
    return 0.6 + 1e-9 / 100e-9


def test_common_mode_supply_and_phase(ideal):
    assert math.isclose(ideal["vocm_v"], settled_common_mode(), abs_tol=1e-6)
    assert math.isclose(ideal["idd_ua"], 1.2 / 12e3 * 1e6 + 10.0, rel_tol=1e-3)
    assert abs(ideal["gm_phase_deg"]) < 1e-3


def with_offset_current(current="2u"):
    # set the value in the cell itself, because a .param ahead of the cell is overridden by the cell's own
    return IDEAL.read_text().replace("ioff_known=0", f"ioff_known={current}")


def test_offset_current_is_not_conductance(tmp_path):
    figures = run_bench(tmp_path, with_offset_current())
    assert math.isclose(figures["vocm_v"], settled_common_mode(), abs_tol=1e-6)
    assert math.isclose(figures["gout_us"], 1.0, rel_tol=1e-3)


def test_common_mode_read_at_one_output_fails(tmp_path):
    # an offset current splits the outputs of the feedback copy by about 25 mV
    print("bench reading vocm_v at fbp alone")
    bench = tmp_path / "one_output"
    bench.mkdir()
    text = BENCH.read_text().replace("let vocm_v = (v(fbp) + v(fbn))/2", "let vocm_v = v(fbp)")
    assert text != BENCH.read_text()
    lines = text.splitlines()
    deck = [lines[0], ".param vdd=1.2", with_offset_current(), *lines[1:]]
    (bench / "gm.sp").write_text("\n".join(deck) + "\n")
    figures = run_deck(bench, "gm.sp", FIGURES, timeout=120)
    reference = run_bench(tmp_path, with_offset_current())
    assert math.isclose(reference["vocm_v"], settled_common_mode(), abs_tol=1e-6)
    assert abs(figures["vocm_v"] - reference["vocm_v"]) > 5e-3


def test_positive_common_mode_feedback_fails(tmp_path, ideal):
    # with the loop's sign reversed the load current pulls the outputs below vcm
    cell = IDEAL.read_text().replace("i = {gcm_known}", "i = {-gcm_known}")
    assert cell.count("{-gcm_known}") == 2
    figures = run_bench(tmp_path, cell)
    assert abs(figures["vocm_v"] - ideal["vocm_v"]) > 5e-3


def test_secant_deviation_picks_the_worse_side(tmp_path):
    # an offset in the transfer makes the two sides unequal, in both orders
    for sign in (1, -1):
        cell = IDEAL.read_text().replace("tanh((v(inp) - v(inn))/{vlin_known})",
                                         f"tanh((v(inp) - v(inn) + {sign * 0.05})/{{vlin_known}})")
        figures = run_bench(tmp_path, cell)
        both = []
        for v in (0.3, -0.3):
            gain = 79e-6 / math.cosh(0.05 * sign) ** 2
            current = 79e-6 * (math.tanh(v + 0.05 * sign) - math.tanh(0.05 * sign))
            both.append(abs(current / (v * gain) - 1) * 100)
        assert math.isclose(figures["gm_ls_err_pct"], max(both), rel_tol=0.02)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_bench(tmp_path, "* no cell")


def test_garbled_cell_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_bench(tmp_path, IDEAL.read_text().replace("rd outp outn {rd_known}", "rd outp outn {rd_unknown}"))


def test_phase_lag_reads_negative(tmp_path):
    # a 250 MHz pole in the control path lags by atan(0.1) at 25 MHz
    cell = IDEAL.read_text().replace("(v(inp) - v(inn))", "v(lag)")
    cell = cell.replace("rd outp outn", "elag inlag vss inp inn 1\nrlag inlag lag 1k\nclag lag vss 0.63662p\nrd outp outn")
    figures = run_bench(tmp_path, cell)
    assert math.isclose(figures["gm_phase_deg"], -math.degrees(math.atan(0.1)), rel_tol=1e-3)
    assert math.isclose(figures["gm_us"], 79.0, rel_tol=1e-3)


@pytest.mark.xfail(strict=True, reason="the bench reads the common mode from one operating point, which also solves "
                                       "at the unstable balance of a positive loop; with no load current that "
                                       "balance is vcm, so a reversed loop reads 0.6 V")
def test_positive_common_mode_feedback_without_load_fails(tmp_path):
    cell = IDEAL.read_text().replace("i = {gcm_known}", "i = {-gcm_known}").replace("icm_known=1n", "icm_known=0")
    figures = run_bench(tmp_path, cell)
    assert abs(figures["vocm_v"] - 0.6) > 5e-3
