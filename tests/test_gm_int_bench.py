"""gm_int bench figures on ideal integrators"""
import math
from pathlib import Path

import pytest

from mesta import sizing, spice
from tests.spice_run import run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "gm_int.sp"
IDEAL = ROOT / "tests" / "cases" / "ideal_gm_cell.spice"
FIGURES = ("int_vod_mv", "int_gain", "int_exc_deg", "int_loss_pct", "int_q")
OMEGA = 2 * math.pi * 25e6
GM = 79e-6


def bench_load():
    values = {}
    for line in BENCH.read_text().splitlines():
        if line.lower().startswith(".param"):
            values.update(word.split("=", 1) for word in line.split()[1:])
    return values


def differential_capacitance():
    values = bench_load()
    side = spice_value(values["cnext"]) + spice_value(values["crest"])
    width = spice_value(values["cmim_w"]) * 1e6
    return sizing.cmim_capacitance(width, width) + side / 2


def spice_value(text):
    scale = {"f": 1e-15, "u": 1e-6, "p": 1e-12}
    return float(text[:-1]) * scale[text[-1]]


def run_bench(folder, cell_text):
    models = spice.kit_ngspice_folder() / "models" / "cornerCAP.lib"
    lines = BENCH.read_text().splitlines()
    deck = [lines[0], f".lib {models} cap_typ", ".param vdd=1.2", cell_text, *lines[1:]]
    (folder / "gm_int.sp").write_text("\n".join(deck) + "\n")
    return run_deck(folder, "gm_int.sp", FIGURES, timeout=120)


def cell_with(rd="1meg", lag=False):
    cell = IDEAL.read_text().replace("rd_known=1meg", f"rd_known={rd}")
    if lag:
        # a 250 MHz pole in the control path lags by atan(0.1) at 25 MHz
        cell = cell.replace("(v(inp) - v(inn))", "v(lag)")
        cell = cell.replace("rd outp outn", "elag inlag vss inp inn 1\nrlag inlag lag 1k\nclag lag vss 0.63662p\nrd outp outn")
    return cell


def loss_resistance(loss):
    """Output resistance across the outputs that gives a lossy, phase-free integrator the loss tan(phi)."""
    return f"{1 / (loss * OMEGA * differential_capacitance()):.6g}"


@pytest.fixture(scope="module")
def lossless(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("lossless"), cell_with(rd="1e15"))


def test_lossless_integrator_reads_no_excess_phase(lossless):
    # only the cell's 1 Gohm common-mode resistors are left as loss
    assert abs(lossless["int_exc_deg"]) < 1e-3
    assert abs(lossless["int_loss_pct"]) < 2e-3
    assert abs(lossless["int_q"]) > 5e4
    assert abs(lossless["int_vod_mv"]) < 1e-3


def test_gain_gives_the_node_capacitance(lossless):
    assert math.isclose(GM / (OMEGA * lossless["int_gain"]), differential_capacitance(), rel_tol=0.005)


def test_output_conductance_reads_as_loss(tmp_path):
    figures = run_bench(tmp_path, cell_with(rd="1meg"))
    expected = 1e-6 / (OMEGA * differential_capacitance())
    assert math.isclose(figures["int_loss_pct"], 100 * expected, rel_tol=0.005)
    assert math.isclose(figures["int_exc_deg"], math.degrees(math.atan(expected)), rel_tol=0.005)
    assert math.isclose(figures["int_q"], 1 / expected, rel_tol=0.005)


def test_phase_lag_reads_as_negative_loss(tmp_path):
    figures = run_bench(tmp_path, cell_with(rd="1e15", lag=True))
    assert math.isclose(figures["int_exc_deg"], -math.degrees(math.atan(0.1)), rel_tol=1e-3)
    assert figures["int_loss_pct"] < 0 and figures["int_q"] < 0


@pytest.mark.parametrize("edge", ["min", "max"])
@pytest.mark.parametrize("side", [0.99, 1.01])
def test_losses_just_inside_and_past_the_band_read_on_their_side(tmp_path, edge, side):
    low, high = sizing.gm_cell().hand["band_design"]
    target = (low if edge == "min" else high) * side
    figures = run_bench(tmp_path, cell_with(rd=loss_resistance(target)))
    bound = round(100 * (low if edge == "min" else high), 3)
    assert (figures["int_loss_pct"] > bound) == (side > 1)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_bench(tmp_path, "* no cell")


def test_garbled_cell_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_bench(tmp_path, IDEAL.read_text().replace("rd outp outn {rd_known}", "rd outp outn {rd_unknown}"))
