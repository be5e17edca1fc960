"""Flat bias reference study"""
import dataclasses
import math
from pathlib import Path

import pytest

from benches.studies import flat_bias as study
from benches.studies import run_deck
from mesta import spice

DECK = Path(__file__).resolve().parents[1] / "benches" / "studies" / "constant_gm_tempco.sp"


def currents(**changes):
    values = {"tt": 10.0, "ff_cold": 10.0, "ff_hot": 10.0, "ss_cold": 10.0, "ss_hot": 10.0}
    values.update(changes)
    return values


# hot and cold windows
@pytest.mark.parametrize("name", study.HOT)
@pytest.mark.parametrize("current, expected", [(10.299, True), (10.301, False), (9.701, True), (9.699, False)])
def test_hot_window_edges(name, current, expected):
    hot, cold, _, _ = study.judge(currents(**{name: current}))
    assert hot is expected and cold


@pytest.mark.parametrize("name", study.COLD)
@pytest.mark.parametrize("current, expected", [(8.501, True), (8.499, False), (11.499, True), (11.501, False)])
def test_cold_window_edges(name, current, expected):
    hot, cold, _, _ = study.judge(currents(**{name: current}))
    assert cold is expected and hot


def test_tt_takes_no_part_in_the_verdicts():
    assert study.judge(currents(tt=12.0))[:2] == (True, True)


# worst corner in both orders
@pytest.mark.parametrize("ff_hot, ss_hot, expected", [(10.2, 9.7, "ss_hot"), (9.7, 10.2, "ff_hot"),
                                                      (10.35, 9.8, "ff_hot"), (9.8, 10.35, "ss_hot")])
def test_worst_hot_is_the_farther_from_the_target(ff_hot, ss_hot, expected):
    _, _, hottest, _ = study.judge(currents(ff_hot=ff_hot, ss_hot=ss_hot))
    assert hottest == expected


@pytest.mark.parametrize("ff_cold, ss_cold, expected", [(8.6, 11.2, "ff_cold"), (11.2, 8.6, "ss_cold")])
def test_worst_cold_is_the_farther_from_the_target(ff_cold, ss_cold, expected):
    _, _, _, coldest = study.judge(currents(ff_cold=ff_cold, ss_cold=ss_cold))
    assert coldest == expected


def test_a_tie_goes_to_the_first_name():
    assert study.worst(currents(ff_hot=10.25, ss_hot=9.75), ("ss_hot", "ff_hot")) == "ss_hot"


# refused tables
@pytest.mark.parametrize("changes, message", [
    ({"ss_hot": None}, "no current at ss_hot"),
    ({"ff_cold": None}, "no current at ff_cold"),
    ({"ff_hot": float("nan")}, "ff_hot is nan"),
    ({"ss_cold": float("inf")}, "ss_cold is inf"),
])
def test_a_missing_or_garbled_current_is_refused(changes, message):
    table = currents(**{name: value for name, value in changes.items() if value is not None})
    for name, value in changes.items():
        if value is None:
            del table[name]
    with pytest.raises(study.StudyError, match=message):
        study.judge(table)


def test_a_garbled_ngspice_output_fails_the_table(monkeypatch, tmp_path):
    monkeypatch.setattr(study.spice, "run", lambda deck, folder: ({"i_a": 10.0, "supply_a": 30.0}, ""))
    with pytest.raises(spice.SpiceError, match="i_b not printed at tt"):
        study.run_table([study.CANDIDATES["a"], study.CANDIDATES["b"]], tmp_path, [("tt", spice.corner_named("tt"))])
    monkeypatch.setattr(study.spice, "run", lambda deck, folder: ({"i_a": float("nan"), "supply_a": 30.0}, ""))
    with pytest.raises(spice.SpiceError, match="i_a is nan"):
        study.run_table([study.CANDIDATES["a"]], tmp_path, [("tt", spice.corner_named("tt"))])


def test_a_garbled_ngspice_output_fails_the_command(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(study.spice, "run", lambda deck, folder: ({"i_a": 10.0}, ""))
    assert study.main(["--candidates", "a", "--folder", str(tmp_path)]) == 1
    assert "FAIL supply_a not printed" in capsys.readouterr().out


@pytest.mark.parametrize("arguments, message", [
    (["--candidates", "x"], "no candidate named x"),
    (["--candidates"], "no candidate named (none given)"),
    (["--limits", "missing.toml"], "not found"),
])
def test_bad_arguments_fail_the_command(arguments, message, tmp_path, capsys):
    assert study.main([*arguments, "--folder", str(tmp_path)]) == 1
    assert message in capsys.readouterr().out


def test_corners_without_a_hot_one_are_refused():
    corners = [corner for corner in spice.corners() if corner.name != "ss_hot"]
    with pytest.raises(study.StudyError, match="lack ss_hot"):
        study.conditions(corners)


def test_conditions_change_only_the_supply_or_the_resistor():
    found = dict(study.conditions(spice.corners()))
    tt = spice.corner_named("tt")
    assert found["tt_1.14V"] == dataclasses.replace(tt, vdd=1.14)
    assert found["ss_hot_1.26V"] == dataclasses.replace(spice.corner_named("ss_hot"), vdd=1.26)
    assert found["tt_res_wcs"] == dataclasses.replace(tt, res="wcs")
    assert set(study.HOT_SUPPLY) <= set(found)


# start-up verdicts
@pytest.mark.parametrize("started, bare, ramp, expected", [
    (10.0, 0.0, 10.0, (True, True)),
    (10.09, 10.0, 9.91, (True, False)),
    (10.11, 0.0, 10.0, (False, True)),
    (10.0, 0.0, 9.89, (False, True)),
    (10.0, 9.8, 10.0, (True, True)),
])
def test_startup_verdicts(started, bare, ramp, expected):
    assert study.judge_startup(started, bare, ramp, 10.0) == expected


@pytest.mark.parametrize("values, message", [((float("nan"), 0.0, 10.0, 10.0), "nan"),
                                             ((10.0, 0.0, 10.0, 0.05), "itself gives")])
def test_startup_figures_that_cannot_be_judged_are_refused(values, message):
    with pytest.raises(study.StudyError, match=message):
        study.judge_startup(*values)


def test_the_bare_reference_has_no_startup_and_the_zero_state_is_held():
    candidate = study.CANDIDATES["c"]
    lines, name = study.subcircuit(candidate, startup=False)
    assert name == "ref_c_bare" and not [line for line in lines if line.startswith("XS")]
    deck = study.startup_deck(spice.corner_named("ss_cold"), [candidate])
    held = next(line for line in deck.splitlines() if line.startswith(".ic"))
    assert "v(xc_bare.spg)=1.2" in held and "v(xc.sn1)=0" in held and "xc_ramp" not in held


# size
def test_size_counts_multiples_and_sums_gate_and_resistor_areas():
    # 40 + 4 x 40 + 21.56 + 3 x 20 + 10 + 10 + 1 um2 by hand
    count, area = study.size(study.CANDIDATES["a"])
    assert count == 12 and math.isclose(area, 302.56, abs_tol=1e-6)


def test_a_device_without_a_size_is_refused():
    candidate = dataclasses.replace(study.CANDIDATES["a"], startup=("XSa1 su 0 vdd vdd sg13_lv_pmos w=0.5u",))
    with pytest.raises(study.StudyError, match="no size"):
        study.size(candidate)


# kit run
def test_candidate_a_follows_the_constant_gm_deck_over_temperature(tmp_path):
    # Both are beta multipliers with rppd, so their currents should scale alike from 27 C, although
    # the deck has an ideal mirror and runs in moderate inversion.
    tt = spice.corner_named("tt")
    conditions = [("room", tt), ("hot", dataclasses.replace(tt, temp=125)), ("cold", dataclasses.replace(tt, temp=-40))]
    print("running candidate a at tt over temperature and constant_gm_tempco.sp")
    table, _ = study.run_table([study.CANDIDATES["a"]], tmp_path / "study", conditions)
    row = table["a"]
    figures = run_deck.run(DECK, tmp_path / "deck")
    hot = (row["hot"] / row["room"], figures["iref_hot_ua"] / figures["iref_room_ua"])
    cold = (row["cold"] / row["room"], figures["iref_cold_ua"] / figures["iref_room_ua"])
    print(f"candidate a {row['room']:.3f} uA at 27 C, 125 C over 27 C {hot[0]:.3f} (deck {hot[1]:.3f}), "
          f"-40 C over 27 C {cold[0]:.3f} (deck {cold[1]:.3f})")
    assert math.isclose(row["room"], study.TARGET_UA, abs_tol=0.05)
    assert math.isclose(hot[0], hot[1], rel_tol=0.05) and math.isclose(cold[0], cold[1], rel_tol=0.05)
    assert hot[0] > 1.25


# mismatch
def test_spread_of_two_samples():
    mean, sigma = study.spread([9.0, 11.0])
    assert mean == 10.0 and math.isclose(sigma, math.sqrt(2) / 10, rel_tol=1e-12)


@pytest.mark.parametrize("values, message", [([10.0], "too few"), ([10.0, float("nan")], "not finite"),
                                             ([0.01, 0.02], "mean current")])
def test_a_spread_that_cannot_be_read_is_refused(values, message):
    with pytest.raises(study.StudyError, match=message):
        study.spread(values)


def test_each_mismatch_sample_runs_with_its_own_seed(monkeypatch, tmp_path):
    decks = []

    def run(deck, folder):
        decks.append(deck)
        return {"i_a": 10.0 + len(decks) / 100, "supply_a": 30.0}, ""

    monkeypatch.setattr(study.spice, "run", run)
    found = study.run_mismatch([study.CANDIDATES["a"]], tmp_path, spice.corner_named("tt"), 3)
    assert found == {"a": [10.01, 10.02, 10.03]}
    for seed, deck in enumerate(decks, 1):
        assert f".option seed={seed}\n" in deck and "mos_tt_mismatch" in deck and "res_typ_mismatch" in deck
