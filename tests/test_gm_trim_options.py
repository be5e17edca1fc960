"""Gm trim options study"""
import math
from pathlib import Path

import pytest

from benches.studies import gm_trim_options as study
from mesta import sizing, spice

ROOT = Path(__file__).resolve().parents[1]
CELL = [".subckt gm_cell inp inn outp outn vcm ibias vdd vss",
        "XM1 f1 inp s1 vss sg13_lv_nmos w=32u l=0.35u ng=8 m=1",
        "XM2 f2 inn s2 vss sg13_lv_nmos w=32u l=0.35u ng=8 m=1",
        "XRD s1 s2 vss rppd w=0.5u l=20u m=1 b=0",
        "XMC1 outn vbc f1 vdd sg13_lv_pmos w=48u l=0.25u ng=8 m=1",
        "XMC2 outp vbc f2 vdd sg13_lv_pmos w=48u l=0.25u ng=8 m=1",
        ".ends"]


def instances(lines):
    return {line.split()[0]: line.split() for line in lines[1:-1]}


# codes and bits
@pytest.mark.parametrize("code, expected", [(0, (False,) * 4), (5, (True, False, True, False)), (15, (True,) * 4)])
def test_bits_are_least_significant_first(code, expected):
    assert study.bits(code) == expected


@pytest.mark.parametrize("code", [-1, 16, 3.0, True, "7"])
def test_a_code_just_past_the_range_or_not_an_integer_is_refused(code):
    with pytest.raises(study.TrimError, match="trim code"):
        study.bits(code)


# span, steps and search
def test_span_is_greatest_over_least_in_either_order():
    assert math.isclose(study.span([60.0, 90.0, 75.0]), 1.5)
    assert math.isclose(study.span([90.0, 60.0, 75.0]), 1.5)


@pytest.mark.parametrize("values", [[], [60.0, 0.0], [60.0, -1.0]])
def test_span_without_positive_values_is_refused(values):
    with pytest.raises(study.TrimError):
        study.span(values)


def test_largest_step_picks_the_greater_rise_in_both_orders():
    early = {0: 100.0, 1: 104.0, 2: 106.0}
    late = {0: 100.0, 1: 102.0, 2: 106.08}
    code, step = study.largest_step(early)
    assert code == 0 and math.isclose(step, 0.04)
    code, step = study.largest_step(late)
    assert code == 1 and math.isclose(step, 0.04)


def test_a_fall_is_reported_ahead_of_a_larger_rise():
    code, step = study.largest_step({0: 100.0, 1: 110.0, 2: 109.9, 3: 112.0})
    assert code == 1 and step < 0


@pytest.mark.parametrize("gms", [{0: 100.0}, {0: 100.0, 2: 104.0}])
def test_steps_need_consecutive_codes(gms):
    with pytest.raises(study.TrimError, match="consecutive"):
        study.largest_step(gms)


def test_nearest_code_in_both_orders_and_the_lower_of_a_tie():
    assert study.nearest_code({3: 79.0, 4: 81.5}, 80.0)[0] == 3
    assert study.nearest_code({3: 78.5, 4: 81.0}, 80.0)[0] == 4
    code, error = study.nearest_code({3: 78.0, 4: 82.0}, 80.0)
    assert code == 3 and math.isclose(error, -0.025)


@pytest.mark.parametrize("gms, target", [({}, 80.0), ({3: 78.0}, 0.0), ({3: 78.0}, float("nan"))])
def test_a_search_without_codes_or_target_is_refused(gms, target):
    with pytest.raises(study.TrimError):
        study.nearest_code(gms, target)


def test_the_window_passes_just_inside_and_fails_just_past():
    inside = {0: 80.0 * (1 + study.WINDOW - 1e-6)}
    outside = {0: 80.0 * (1 + study.WINDOW + 1e-6)}
    assert study.trim_search(inside, 80.0, factors=(1.0,))[0][3]
    assert not study.trim_search(outside, 80.0, factors=(1.0,))[0][3]


def test_the_search_follows_the_capacitance():
    gms = {code: 70.0 * 1.03 ** code for code in study.CODES}
    found = study.trim_search(gms, 80.0)
    assert [factor for factor, *_ in found] == list(study.CAP_FACTORS)
    codes = [code for _, code, _, _ in found]
    assert codes == sorted(codes) and len(set(codes)) == 3
    assert all(ok for *_, ok in found)


# trimmed cells
def test_degeneration_adds_symmetric_binary_parts():
    cell = study.degeneration_cell(CELL, 0b0101, "trim")
    parts = instances(cell)
    assert cell[0].split()[:2] == [".subckt", "trim"] and "XRD" not in parts
    assert study.added_instances(CELL, cell) == (8, 9)
    sizes = study.DEGENERATION
    for bit in range(study.BITS):
        gate = "vdd" if bit in (0, 2) else "vss"
        one, two = parts[f"XMW1{bit}"], parts[f"XMW2{bit}"]
        assert one[2] == two[2] == gate
        assert one[6] == two[6] == f"w={sizes['switch_w'][bit]:g}u"
        assert parts[f"XRW1{bit}"][5] == parts[f"XRW2{bit}"][5]

    # the nominal resistance with every switch open is the fixed part and 15 units
    total = sum(sizing.rppd_resistance(float(words[6][2:-1]), float(words[5][2:-1]))
                for name, words in parts.items() if words[4:5] == ["rppd"])
    assert math.isclose(total, sizes["fixed_ohm"] + 15 * sizes["unit_ohm"], rel_tol=1e-3)


def test_degeneration_chain_runs_from_one_source_to_the_other():
    parts = instances(study.degeneration_cell(CELL, 0, "trim"))
    links = [words[1:3] for words in parts.values() if words[4:5] == ["rppd"]]
    ends = {}
    for a, b in links:
        ends[a] = ends.get(a, 0) + 1
        ends[b] = ends.get(b, 0) + 1
    assert sorted(node for node, count in ends.items() if count == 1) == ["s1", "s2"]


def test_steering_crosses_slices_to_the_other_output():
    cell = study.steering_cell(CELL, 0b0011, "trim")
    parts = instances(cell)
    assert study.added_instances(CELL, cell) == (16, 0)
    assert parts["XRD"][6] == f"l={study.STEERING['r_deg_l']:g}u"
    for bit in range(study.BITS):
        assert parts[f"XMX1{bit}"][1:4] == ["outp", f"trimg{bit}", "f1"]
        assert parts[f"XMX2{bit}"][1:4] == ["outn", f"trimg{bit}", "f2"]
        control = "vss" if bit < 2 else "vdd"
        assert parts[f"XMG{bit}"][1:4] == ["vbc", control, f"trimg{bit}"]
        assert parts[f"XMH{bit}"][1:4] == [f"trimg{bit}", control, "vdd"]


@pytest.mark.parametrize("builder, dropped", [(study.degeneration_cell, "XRD"), (study.steering_cell, "XMC2"),
                                              (study.steering_cell, "XRD")])
def test_a_cell_without_the_trimmed_device_is_refused(builder, dropped):
    lines = [line for line in CELL if line.split()[0] != dropped]
    with pytest.raises(study.TrimError, match=f"lacks {dropped}"):
        builder(lines, 0, "trim")


def test_steering_refuses_cascodes_on_separate_gates():
    lines = [line.replace("outp vbc", "outp vbc2") for line in CELL]
    with pytest.raises(study.TrimError, match="share a gate"):
        study.steering_cell(lines, 0, "trim")


# inputs
def test_a_bench_without_its_load_is_refused(tmp_path):
    bench = tmp_path / "gm_int.sp"
    bench.write_text("* bench\n.param cmim_w=16.25u cmim_l=16.25u cnext=30f\n")
    with pytest.raises(study.TrimError, match="crest"):
        study.bench_parameters(bench, ("cmim_w", "cmim_l", "cnext", "crest"))
    with pytest.raises(study.TrimError, match="not found"):
        study.bench_parameters(tmp_path / "missing.sp", ("vcm",))


def test_the_benches_give_the_study_its_bias_and_load():
    assert study.bench_parameters(study.GM_BENCH, ("vcm", "ibias")) == {"vcm": "0.6", "ibias": "10u"}
    assert set(study.bench_parameters(study.INTEGRATOR_BENCH, ("cmim_w", "cmim_l", "cnext", "crest")))


def test_rows_with_a_missing_or_negative_figure_are_refused():
    found = {f"{figure}_{unit}": 1.0 for unit in ("plain", "c03") for figure in ("gm", "lin", "phase", "loss")}
    assert study.read_rows(found, [3])[3] == (1.0, 1.0, 1.0, 1.0)
    with pytest.raises(spice.SpiceError, match="loss_c03"):
        study.read_rows({key: value for key, value in found.items() if key != "loss_c03"}, [3])
    with pytest.raises(study.TrimError, match="Gm of c03"):
        study.read_rows(dict(found, gm_c03=-2.0), [3])


@pytest.mark.parametrize("arguments, message", [
    (["--codes", "3,x"], "not integers"),
    (["--codes", "16"], "trim code"),
    (["--candidates", "ladder"], "ladder"),
    (["--corners", "nokit"], "nokit"),
])
def test_a_garbled_command_fails(arguments, message, tmp_path, capsys):
    assert study.main([*arguments, "--folder", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "FAIL" in out and message in out


def test_a_missing_netlist_fails_the_command(tmp_path, capsys):
    assert study.main(["--netlist", str(tmp_path / "missing.spice"), "--folder", str(tmp_path)]) == 1
    assert "FAIL" in capsys.readouterr().out


# one real run against the benches
def test_steering_with_every_slice_off_reads_as_the_plain_cell(schematic_netlist, tmp_path):
    # With the plain degeneration and every cross slice off, the steering cell is the plain cell with
    # off slices on its folding nodes and outputs, so the study's code 15 must read as the gm and gm_int
    # benches do. The slices' junctions add about 0.1 degree of lag at 25 MHz, hence the looser phase.
    corner = spice.corner_named("tt")
    plain = spice.subcircuit_text(schematic_netlist, "gm_cell")
    length = float(study.find(plain, "XRD")[6][2:-1])
    rows = study.run("steering", corner, plain, [15], tmp_path / "study", sizes=dict(study.STEERING, r_deg_l=length))
    bench = {}
    for path in (study.GM_BENCH, study.INTEGRATOR_BENCH):
        lines = path.read_text().splitlines()
        found, _ = spice.run("\n".join([lines[0], spice.header(corner), *plain, *lines[1:], ""]),
                             tmp_path / path.stem)
        bench.update(found)
    gm, lin, phase, loss = rows[15]
    print(f"code 15: Gm {gm:.2f} uS, lin {lin:.2f} %, phase {phase:+.3f} deg, loss {loss:.3f} %")
    print(f"benches: Gm {bench['gm_us']:.2f} uS, lin {bench['gm_lin_err_pct']:.2f} %, "
          f"phase {bench['gm_phase_deg']:+.3f} deg, loss {bench['int_loss_pct']:.3f} %")
    assert math.isclose(rows["plain"][0], bench["gm_us"], rel_tol=1e-4)
    assert math.isclose(rows["plain"][3], bench["int_loss_pct"], abs_tol=1e-3)
    assert math.isclose(gm, bench["gm_us"], rel_tol=0.005)
    assert abs(lin - bench["gm_lin_err_pct"]) < 0.2
    assert abs(phase - bench["gm_phase_deg"]) < 0.25
    assert abs(loss - bench["int_loss_pct"]) < 0.3
