"""gm_cm bench and common-mode loop gain on an ideal cell of known phase margin"""
import math
from pathlib import Path

import pytest

from mesta import cm_loop, spice
from tests.spice_run import run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "gm_cm.sp"
IDEAL = ROOT / "tests" / "cases" / "ideal_cm_cell.spice"
FIGURES = ("cm_vocm_v", "cm_pm_deg", "cm_fc_mhz", "cm_t0_db")
GC, GO, COUT, CPOLE = 40e-6, 1e-6, 50e-15, 100e-15  # CPOLE is cpole and cq of the cell together


def side_capacitance():
    load = cm_loop.bench_parameters()
    return COUT + sum(float(load[key][:-1]) * 1e-15 for key in ("cnext", "crest"))


def loop(frequency, rpole):
    s = 2j * math.pi * frequency
    return GC / (GO + s * side_capacitance()) / (1 + s * rpole * CPOLE)


def known_margin(rpole):
    """Phase margin and crossover of the ideal cell's loop, by bisection on |T| = 1."""
    low, high = 1e3, 1e11
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle, rpole)) > 1 else (low, middle)
    return 180 + math.degrees(math.atan2(loop(low, rpole).imag, loop(low, rpole).real)), low


def pole_for_margin(margin):
    low, high = 1.0, 1e7
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if known_margin(middle)[0] > margin else (low, middle)
    return low


def cell(rpole):
    return IDEAL.read_text().replace("rpole_known=10k", f"rpole_known={rpole:.8g}")


def run_bench(folder, cell_text):
    models = spice.kit_ngspice_folder() / "models" / "cornerCAP.lib"
    lines = BENCH.read_text().splitlines()
    deck = [lines[0], f".lib {models} cap_typ", ".param vdd=1.2", cell_text, *lines[1:]]
    (folder / "gm_cm.sp").write_text("\n".join(deck) + "\n")
    return run_deck(folder, "gm_cm.sp", FIGURES, timeout=120)


def test_bench_reads_the_known_margin(tmp_path):
    figures = run_bench(tmp_path, cell(10e3))
    margin, crossover = known_margin(10e3)
    print(f"bench {figures['cm_pm_deg']:.2f} deg at {figures['cm_fc_mhz']:.2f} MHz,"
          f" known {margin:.2f} deg at {crossover / 1e6:.2f} MHz")
    assert math.isclose(figures["cm_pm_deg"], margin, abs_tol=0.3)
    assert math.isclose(figures["cm_fc_mhz"], crossover / 1e6, rel_tol=0.01)
    assert math.isclose(figures["cm_t0_db"], 20 * math.log10(GC / GO), abs_tol=0.05)
    assert math.isclose(figures["cm_vocm_v"], 0.6, abs_tol=1e-6)


@pytest.mark.parametrize("margin", [59.5, 60.5])
def test_margins_just_either_side_of_the_limit(tmp_path, margin):
    figures = run_bench(tmp_path, cell(pole_for_margin(margin)))
    assert (figures["cm_pm_deg"] >= 60) == (margin > 60)


def test_a_loop_that_never_reaches_unity_fails(tmp_path):
    weak = IDEAL.read_text().replace("gc_known=40u", "gc_known=0.5u")
    with pytest.raises(RuntimeError):
        run_bench(tmp_path, weak)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_bench(tmp_path, "* no cell")


def test_garbled_cell_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_bench(tmp_path, IDEAL.read_text().replace("{gc_known}", "{gc_unknown}", 1))


# double injection at a break inside the cell

def ideal_lines(folder, rpole=10e3):
    path = folder / "ideal.spice"
    path.write_text(cell(rpole))
    return spice.subcircuit_text(path)


@pytest.mark.parametrize("rpole", [10e3, 40e3])
def test_double_injection_reads_the_known_margin(tmp_path, rpole):
    margin, crossover = cm_loop.loop_gain(spice.corner_named("tt"), ideal_lines(tmp_path, rpole), tmp_path / "run",
                                          devices=("gp", "gn", "cq"), net="ctl")
    known, known_crossover = known_margin(rpole)
    assert math.isclose(margin, known, abs_tol=0.3)
    assert math.isclose(crossover, known_crossover, rel_tol=0.01)


def test_break_of_an_absent_device_fails(tmp_path):
    with pytest.raises(cm_loop.LoopError):
        cm_loop.broken_subckt(ideal_lines(tmp_path), devices=("gp", "gx"), net="ctl")


def test_break_of_a_device_off_the_net_fails(tmp_path):
    with pytest.raises(cm_loop.LoopError):
        cm_loop.broken_subckt(ideal_lines(tmp_path), devices=("gp", "rop"), net="ctl")


def test_margin_needs_a_loop_gain_above_one_at_low_frequency():
    with pytest.raises(cm_loop.LoopError):
        cm_loop.margin([1e5, 1e6, 1e7], [0.5 + 0j, 0.2 + 0j, 0.1 + 0j])


def test_schematic_bench_against_its_loop_gain_at_tt(schematic_netlist, tmp_path, capsys):
    code = cm_loop.main(["--netlist", str(schematic_netlist), "--corners", "tt", "--folder", str(tmp_path)])
    output = capsys.readouterr().out
    print(output)
    assert code == 0 and "PASS" in output
