"""Loop filter bench on an ideal biquad"""
import math
from pathlib import Path

import numpy as np
import pytest

from mesta import spice
from mesta.measure import loop_bench as bench
from mesta.measure import resonance

IDEAL = Path(__file__).parent / "cases" / "ideal_biquad.spice"
KNOWN = {"gm_low": 65e-6, "gm_step": 2e-6, "c": 0.5e-12, "g1": 1e-6, "g2": 3e-6, "gq": 2e-6, "gq_step": 0.5e-6}


def variant(folder, **changes):
    """The ideal biquad with some of its known values replaced"""
    text = IDEAL.read_text()
    for name, value in changes.items():
        old = f"{name}_known="
        start = text.index(old) + len(old)
        end = text.index(" ", start)
        text = text[:start] + value + text[end:]
    path = Path(folder) / "biquad.spice"
    path.write_text(text)
    return path


def bench_run(netlist, folder, capsys, corner="tt"):
    print(f"loop bench on {Path(netlist).name} at {corner}")
    code = bench.main(["--netlist", str(netlist), "--corner", corner, "--folder", str(folder)])
    output = capsys.readouterr().out
    print(output)
    return code, spice.figures(output), output


def hand(code, q_code=0, gm_low=KNOWN["gm_low"], gm_step=KNOWN["gm_step"], gq=KNOWN["gq"], gq_step=KNOWN["gq_step"]):
    """f0 and Q of the node equations at one pair of codes: a0 = (Gm^2 + g1 (g2 - gQ))/C^2, a1 = (g1 + g2 - gQ)/C"""
    gm = gm_low + gm_step * code
    gq = gq + gq_step * q_code
    c, g1, g2 = KNOWN["c"], KNOWN["g1"], KNOWN["g2"]
    w0 = math.sqrt(gm * gm + g1 * (g2 - gq)) / c
    damping = (g1 + g2 - gq) / c
    return w0 / (2 * math.pi), w0 / damping if damping else math.inf


def hand_offsets(vos_x, vos_w, code, q_code):
    """DC X and W of the node equations with the input offsets of the cells that sense X and W"""
    gm = KNOWN["gm_low"] + KNOWN["gm_step"] * code
    g1, loss = KNOWN["g1"], KNOWN["g2"] - KNOWN["gq"] - KNOWN["gq_step"] * q_code
    # 0 = -gm (W - vos_w) - g1 X and 0 = gm (X - vos_x) - loss W
    x, w = np.linalg.solve([[-g1, -gm], [gm, -loss]], [-gm * vos_w, gm * vos_x])
    return x, w


def nearest(table):
    return min(table, key=lambda code: (abs(table[code][0] - 25e6), code))


def hand_search(**known):
    """Codes of the two searches by hand: the f0 code at Q code 0, then the lowest Q code with Q of 60"""
    code = nearest({code: hand(code, 0, **known) for code in range(16)})
    reaching = [q_code for q_code in range(8) if hand(code, q_code, **known)[1] >= 60]
    return code, min(reaching) if reaching else None


# the ideal biquad at tt

@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ideal")
    print("loop bench on the ideal biquad at tt")
    header = bench.header_file(spice.corner_named("tt"), folder)
    pairs = [(code, q_code) for code in range(16) for q_code in (0, 5)]
    points = bench.run(header, IDEAL, folder, pairs, dc=True)
    return points, folder


def test_every_pair_reads_the_node_equations(ideal):
    points, _ = ideal
    assert sorted(points) == [(code, q_code) for code in range(16) for q_code in (0, 5)]
    for (code, q_code), point in points.items():
        f0, q = hand(code, q_code)
        print(f"trim {code:2d} Q code {q_code}: f0 {point.fit.f0_hz / 1e6:.5f} MHz (hand {f0 / 1e6:.5f}), "
              f"Q {point.fit.q:.4f} (hand {q:.4f})")
        assert math.isclose(point.fit.f0_hz, f0, rel_tol=1e-6) and math.isclose(point.fit.q, q, rel_tol=1e-4)


def test_command_prints_the_figures_after_both_searches(tmp_path, capsys):
    code, figures, output = bench_run(IDEAL, tmp_path, capsys)
    best, best_q = hand_search()
    assert code == 0 and (best, best_q) == (7, 2)
    assert figures["trim_code"] == best and figures["q_code"] == best_q
    f0, q = hand(best, best_q)
    assert math.isclose(figures["f0_mhz"], f0 / 1e6, rel_tol=1e-6) and math.isclose(figures["q"], q, rel_tol=1e-4)
    assert hand(best, best_q - 1)[1] < 60 <= q
    assert figures["dc_x_mv"] < 1e-6 and figures["dc_w_mv"] < 1e-6
    assert output.count("chosen") == 2


def test_deck_sets_the_trim_bits_of_each_pair(ideal):
    _, folder = ideal
    deck = (folder / "run.sp").read_text()
    assert deck.count("\nop\n") == 32 and deck.count(f"\nac {bench.SWEEP}\n") == 32
    block = deck.split("alter vtrimbit0")[12]
    assert block.startswith(" dc=1") and "alter vtrimbit1 dc=0" in block and "alter vtrimbit2 dc=1" in block
    assert "alter vtrimbit3 dc=0" in block and "alter vqtrimbit0 dc=1" in block
    assert "alter vqtrimbit1 dc=0" in block and "alter vqtrimbit2 dc=1" in block
    assert "wrdata ac_t05_q5.txt h" in block


def test_ports_are_bound_by_name_in_the_order_of_the_netlist(tmp_path, capsys):
    text = IDEAL.read_text().replace(
        ".subckt biquad up un xp xn wp wn trim0 trim1 trim2 trim3 qtrim0 qtrim1 qtrim2 ibdac vdd vss",
        ".subckt biquad vss vdd ibdac qtrim2 qtrim1 qtrim0 trim3 trim2 trim1 trim0 wn wp xn xp un up")
    netlist = tmp_path / "reordered.spice"
    netlist.write_text(text)
    code, figures, _ = bench_run(netlist, tmp_path / "run", capsys)
    assert code == 0 and figures["trim_code"] == 7 and figures["q_code"] == 2
    assert math.isclose(figures["f0_mhz"], hand(7, 2)[0] / 1e6, rel_tol=1e-6)


# trim search at the ends of the range

@pytest.mark.parametrize("gm_low, expected", [("80u", 0), ("45u", 15)])
def test_search_reaches_either_end_of_the_code(tmp_path, capsys, gm_low, expected):
    code, figures, _ = bench_run(variant(tmp_path, gm_low=gm_low), tmp_path / "run", capsys)
    best, best_q = hand_search(gm_low=float(gm_low[:-1]) * 1e-6)
    f0, q = hand(expected, best_q, gm_low=float(gm_low[:-1]) * 1e-6)
    assert code == 0 and figures["trim_code"] == expected == best and figures["q_code"] == best_q
    assert math.isclose(figures["f0_mhz"], f0 / 1e6, rel_tol=1e-6) and math.isclose(figures["q"], q, rel_tol=1e-4)


# DC balance

@pytest.mark.parametrize("node", ["x", "w"])
@pytest.mark.parametrize("offset, passed", [("5.05m", False), ("4.95m", True)])
def test_a_dc_differential_past_5_mv_fails(tmp_path, capsys, node, offset, passed):
    code, figures, output = bench_run(variant(tmp_path, **{f"vos_{node}": offset}), tmp_path / "run", capsys)
    volts = float(offset[:-1]) * 1e-3
    x, w = hand_offsets(volts if node == "x" else 0.0, volts if node == "w" else 0.0, 7, 2)
    print(f"hand: X {x * 1e3:.4f} mV, W {w * 1e3:.4f} mV")
    assert (code == 0) is passed and ("FAIL" in output) is not passed
    assert math.isclose(figures["dc_x_mv"], abs(x) * 1e3, rel_tol=1e-5, abs_tol=1e-4)
    assert math.isclose(figures["dc_w_mv"], abs(w) * 1e3, rel_tol=1e-5, abs_tol=1e-4)


def point(dc_x_v=0.0, dc_w_v=0.0, f0=25e6, q=40.0, code=0, q_code=0):
    return bench.Point(code, q_code, resonance.Resonance(f0, q, f0), dc_x_v, dc_w_v)


@pytest.mark.parametrize("dc_x_v, dc_w_v, failed", [
    (4.999e-3, 0.0, []), (5.001e-3, 0.0, ["dc_x_mv"]), (-5.001e-3, 0.0, ["dc_x_mv"]),
    (0.0, -4.999e-3, []), (0.0, 5.001e-3, ["dc_w_mv"]), (6e-3, -6e-3, ["dc_x_mv", "dc_w_mv"]),
])
def test_dc_limit_is_sharp_on_either_sign(dc_x_v, dc_w_v, failed):
    _, problems = bench.figures_of(point(dc_x_v, dc_w_v))
    assert [problem.split()[0] for problem in problems] == failed


@pytest.mark.parametrize("order", [1, -1])
def test_each_search_picks_by_its_own_figure_in_either_order(order):
    f0_points = dict(list({(0, 0): point(f0=22e6), (1, 0): point(f0=25.1e6, code=1), (2, 0): point(f0=27e6, code=2)}.items())[::order])
    assert bench.search_f0(f0_points) == 1
    q_points = dict(list({(1, q): point(q=value, code=1, q_code=q) for q, value in enumerate([30.0, 59.99, 60.0, 90.0])}.items())[::order])
    assert bench.search_q(q_points) == 2


# an oscillating resonator

def test_negative_q_is_printed_with_its_sign(tmp_path, capsys):
    # every Q code pushes past the loss, so the search keeps the lowest
    code, figures, output = bench_run(variant(tmp_path, gq="5u"), tmp_path / "run", capsys)
    f0, q = hand(7, 0, gq=5e-6)
    print(f"hand: f0 {f0 / 1e6:.5f} MHz, Q {q:.4f}")
    assert code == 0 and figures["trim_code"] == 7 and figures["q_code"] == 0 and q < 0
    assert math.isclose(figures["f0_mhz"], f0 / 1e6, rel_tol=1e-6) and math.isclose(figures["q"], q, rel_tol=1e-4)
    assert "q = -" in output


# failures

def test_a_netlist_without_the_cell_fails(tmp_path, capsys):
    netlist = tmp_path / "other.spice"
    netlist.write_text(IDEAL.read_text().replace(".subckt biquad", ".subckt resonator"))
    code, figures, output = bench_run(netlist, tmp_path / "run", capsys)
    assert code == 1 and "no .subckt biquad" in output and not figures


def test_a_missing_netlist_fails(tmp_path, capsys):
    code, _, output = bench_run(tmp_path / "missing.spice", tmp_path / "run", capsys)
    assert code == 1 and "not found" in output


def test_a_cell_with_other_ports_fails(tmp_path, capsys):
    netlist = tmp_path / "ports.spice"
    netlist.write_text(IDEAL.read_text().replace(" trim3 qtrim0", " qtrim0"))
    code, _, output = bench_run(netlist, tmp_path / "run", capsys)
    assert code == 1 and "the bench drives" in output


def test_one_code_without_a_resonance_fails_the_bench(tmp_path, capsys):
    # code 15 alone gets a Gm that puts its f0 far below the sweep
    text = IDEAL.read_text().replace("bgm gm vss v = ", "bgm gm vss v = v(code,vss) > 14.5 ? 1u : ")
    netlist = tmp_path / "dead.spice"
    netlist.write_text(text)
    code, figures, output = bench_run(netlist, tmp_path / "run", capsys)
    assert code == 1 and "no fit at trim code 15" in output and not figures


def test_an_ngspice_error_fails_the_bench(tmp_path, capsys):
    netlist = tmp_path / "broken.spice"
    netlist.write_text(IDEAL.read_text().replace("cx xp xn {c_known}", "cx xp xn {c_unknown}"))
    code, figures, output = bench_run(netlist, tmp_path / "run", capsys)
    assert code == 1 and "FAIL" in output and not figures


@pytest.mark.parametrize("line", [
    "op simulation(s) aborted", "doAnalyses: iteration limit reached", "Error: no such vector h",
    "ac simulation(s) aborted", "Too few parameters for subcircuit type \"biquad\" (instance: xxloop)",
])
def test_log_lines_that_void_a_run(ideal, line):
    _, folder = ideal
    log = (folder / "run.log").read_text()
    assert bench.log_failure(log) is None
    assert bench.log_failure(log + line + "\n") == line


def test_an_unknown_corner_fails(tmp_path, capsys):
    code, _, output = bench_run(IDEAL, tmp_path, capsys, corner="nokit_corner")
    assert code == 1 and "nokit_corner" in output


def response_file(folder, lines):
    path = Path(folder) / bench.result_name(3, 0)
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("lines, message", [
    ([" frequency       h               h", " 1.0e+07  x  0.0"], "not a number"),
    ([" frequency       h               h", " 1.0e+07  1.0"], "three columns"),
    ([" frequency       h               h"], "three columns"),
    ([" frequency       v(wp)", " 1.0e+07  1.0"], "begin with"),
    ([], "begin with"),
])
def test_a_garbled_ac_file_is_refused(tmp_path, lines, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.read_response(response_file(tmp_path, lines))


PAIRS = [(code, 0) for code in bench.CODES]


def copy_run(ideal, folder):
    _, source = ideal
    for code, q_code in PAIRS:
        name = bench.result_name(code, q_code)
        (Path(folder) / name).write_text((source / name).read_text())
    return spice.figures((source / "run.log").read_text())


def test_a_garbled_ac_result_fails_the_fit(ideal, tmp_path):
    found = copy_run(ideal, tmp_path)
    path = tmp_path / bench.result_name(4, 0)
    lines = path.read_text().splitlines()
    lines[40] = " 1.50000000e+07  nan  0.0"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(bench.BenchError, match="no fit at trim code 4, Q code 0: .*not finite"):
        bench.collect(tmp_path, found, PAIRS, dc=True)


def test_a_missing_ac_result_fails(ideal, tmp_path):
    found = copy_run(ideal, tmp_path)
    (tmp_path / bench.result_name(9, 0)).unlink()
    with pytest.raises(bench.BenchError, match="no AC result ac_t09_q0.txt"):
        bench.collect(tmp_path, found, PAIRS, dc=True)


def test_a_missing_dc_figure_fails(ideal, tmp_path):
    found = copy_run(ideal, tmp_path)
    del found["dc_w_t12_q0"]
    with pytest.raises(spice.SpiceError, match="dc_w_t12_q0 not printed at trim code 12, Q code 0"):
        bench.collect(tmp_path, found, PAIRS, dc=True)


def test_old_results_are_cleared_before_a_run(tmp_path, capsys):
    # a run that stops early must not be completed by the files of an earlier one
    assert bench_run(IDEAL, tmp_path, capsys)[0] == 0
    netlist = tmp_path / "broken.spice"
    netlist.write_text(IDEAL.read_text().replace("cx xp xn {c_known}", "cx xp xn {c_unknown}"))
    assert bench_run(netlist, tmp_path, capsys)[0] == 1
    assert not list(tmp_path.glob("ac_*.txt"))


# under sign-off

def test_signoff_environment_sets_the_header_netlist_and_folder(tmp_path, capsys, monkeypatch):
    header = bench.header_file(spice.corner_named("ss_hot"), tmp_path)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(IDEAL))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    assert bench.main([]) == 0
    output = capsys.readouterr().out
    print(output)
    deck = (tmp_path / "f0_search.sp").read_text()
    assert f'.include "{header.resolve()}"' in deck and f'.include "{IDEAL.resolve()}"' in deck
    assert "at ss_hot" in output and spice.figures(output)["trim_code"] == 7


# warm start of the operating points

def test_nodeset_keeps_the_cells_own_nodes_but_those_a_source_drives(tmp_path):
    warm = tmp_path / "warm.txt"
    warm.write_text("* Intermediate Transient Solution\n.ic v(vdd) = 1.2\n.ic v(xloop.n1) = 0.42\n"
                    ".ic v(xloop.code) = 7\n.ic v(xloop.xm1.d) = 3.1e-01\n")
    path = bench.nodeset(warm, tmp_path / "nodeset.spice", {"xloop.code"})
    assert path.read_text().splitlines() == [".nodeset v(xloop.n1)=0.42", ".nodeset v(xloop.xm1.d)=3.1e-01"]


def test_the_ideal_cells_sources_are_found_as_forced_nodes():
    assert bench.forced_nodes(IDEAL) == {"xloop.code", "xloop.gm", "xloop.qcode"}


@pytest.mark.parametrize("text", [None, "", "* Intermediate Transient Solution\nv(xloop.n1) 0.42\n"])
def test_a_missing_or_garbled_operating_point_fails(tmp_path, text):
    warm = tmp_path / "warm.txt"
    if text is not None:
        warm.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.nodeset(warm, tmp_path / "nodeset.spice")


def test_search_checks_dc_once_at_the_chosen_pair(tmp_path, capsys):
    assert bench_run(IDEAL, tmp_path, capsys)[0] == 0
    for name, ops in (("f0_search", 0), ("q_search", 0), ("chosen", 1)):
        assert (tmp_path / f"{name}.sp").read_text().count("\nop\n") == ops
    assert '.include "' + str((tmp_path / "nodeset.spice").resolve()) in (tmp_path / "f0_search.sp").read_text()


def test_every_run_starts_from_the_seed_corners_operating_point(tmp_path, capsys):
    assert bench_run(IDEAL, tmp_path, capsys, corner="ff_cold")[0] == 0
    first, last = bench.SEED_CORNERS[0], bench.SEED_CORNERS[-1]
    assert (tmp_path / f"seed_{first}" / "header.spice").read_text().startswith(f"* {first}:")
    assert "nodeset" not in (tmp_path / f"seed_{first}" / "warm.sp").read_text()
    assert str((tmp_path / f"seed_{first}" / "nodeset.spice").resolve()) in (tmp_path / f"seed_{last}" / "warm.sp").read_text()
    warm = (tmp_path / "warm.sp").read_text()
    assert str((tmp_path / f"seed_{last}" / "nodeset.spice").resolve()) in warm
    assert (tmp_path / "header.spice").read_text().startswith("* ff_cold:")
