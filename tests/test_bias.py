"""Bias reference: sizing, bench reading and a kit run"""
import dataclasses
import math
import statistics

import pytest

from mesta import sizing, spice
from mesta.measure import bias as bench


def figures(**changes):
    found = {name: 10.0 for name in bench.OUTPUTS} | {"ib_min_ua": 10.0, "ib_max_ua": 10.0}
    found.update(changes)
    return {name: value for name, value in found.items() if value is not None}


# sizing refusals
@pytest.mark.parametrize("arguments, message", [
    ({"current": 0.0}, "must be positive"),
    ({"current": -1e-6}, "must be positive"),
    ({"ratio": 1}, "at least 2"),
    ({"ratio": 8.0}, "whole number"),
])
def test_sizing_refuses_bad_targets(arguments, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.bias(**arguments)


def test_sizing_refuses_a_sigma_just_over_its_budget(monkeypatch):
    sigma = sizing.bias().hand["sigma_output"]
    monkeypatch.setattr(sizing, "BIAS_SIGMA", sigma * 1.001)
    sizing.bias()
    monkeypatch.setattr(sizing, "BIAS_SIGMA", sigma * 0.999)
    with pytest.raises(sizing.SizingError, match="above the budget"):
        sizing.bias()


def test_sizing_refuses_a_supply_just_over_its_budget(monkeypatch):
    idd = sizing.bias().hand["idd"]
    monkeypatch.setattr(sizing, "BIAS_IDD", idd * 1.001)
    sizing.bias()
    monkeypatch.setattr(sizing, "BIAS_IDD", idd * 0.999)
    with pytest.raises(sizing.SizingError, match="supply current"):
        sizing.bias()


def test_sizing_refuses_a_mirror_out_of_saturation(monkeypatch):
    monkeypatch.setattr(sizing, "V_CASCODE_BAR", 0.05)
    with pytest.raises(sizing.SizingError, match="out of saturation"):
        sizing.bias()


def test_sizing_command_reports_a_refusal(monkeypatch, capsys):
    monkeypatch.setattr(sizing, "BIAS_IDD", 10e-6)
    assert sizing.main(["bias"]) == 1
    assert "FAIL supply current" in capsys.readouterr().out


def test_hand_current_follows_the_resistor():
    # I R holds, so a drawn resistor 10 % longer gives about 10 % less current
    cell = sizing.bias()
    hand = cell.hand
    assert math.isclose(hand["i_hand"] * hand["r_drawn"], hand["drop"], rel_tol=1e-9)
    assert hand["i_hand"] < hand["i_schematic"]


# bench reading
@pytest.mark.parametrize("changes, message", [
    ({"ib3_ua": None}, "ib3_ua not printed"),
    ({"ib6_ua": float("nan")}, "ib6_ua is nan"),
    ({"ib_min_ua": None}, "ib_min_ua is None"),
    ({"ib_max_ua": float("inf")}, "ib_max_ua is inf"),
    ({"ib2_ua": 9.5}, "ib_min_ua = 10.0 disagrees"),
    ({"ib5_ua": 10.5}, "ib_max_ua = 10.0 disagrees"),
])
def test_missing_or_garbled_figures_are_refused(changes, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.currents(figures(**changes))


@pytest.mark.parametrize("low, high", [(9.5, 10.5), (10.5, 9.5)])
def test_least_and_greatest_in_both_orders(low, high):
    found = figures(ib1_ua=low, ib4_ua=high, ib_min_ua=min(low, high), ib_max_ua=max(low, high))
    assert bench.currents(found)["ib1_ua"] == low


def test_a_missing_netlist_is_refused(tmp_path):
    with pytest.raises(bench.BenchError, match="not found"):
        bench.deck(spice.corner_named("tt"), tmp_path / "bias.spice")


# kit runs on the schematic netlist
@pytest.fixture(scope="module")
def bias_netlist(tmp_path_factory):
    from mesta import schematic
    folder = tmp_path_factory.mktemp("netlist")
    print("netlisting the bias schematic with xschem")
    return schematic.netlist("bias", output_folder=folder, home=folder / "home")


def test_hand_current_and_temperature_rise_against_the_schematic(bias_netlist, tmp_path):
    hand = sizing.bias().hand
    tt = spice.corner_named("tt")
    print("running the bias bench at tt, 27 and 125 C")
    room, _ = bench.run(tt, tmp_path / "room", bias_netlist)
    hot, _ = bench.run(dataclasses.replace(tt, temp=125.0), tmp_path / "hot", bias_netlist)
    current = room["ib1_ua"] * 1e-6
    rise = hot["ib1_ua"] / room["ib1_ua"] - 1
    print(f"ib1 {room['ib1_ua']:.3f} uA (hand {hand['i_schematic'] * 1e6:.3f}), 125 C over 27 C {rise:+.2%}"
          f" (hand {hand['hot_rise'] - 1:+.2%})")
    assert math.isclose(current, hand["i_schematic"], rel_tol=0.03)
    assert 0.5 < rise / (hand["hot_rise"] - 1) < 2


def test_hand_sigma_against_a_seeded_monte_carlo(bias_netlist, tmp_path):
    hand = sizing.bias().hand
    tt = spice.corner_named("tt")
    corner = dataclasses.replace(tt, process=f"{tt.process}_mismatch", res=f"{tt.res}_mismatch")
    values = []
    print("running the bias bench at tt with mismatch, seeds 1 to 20")
    for seed in range(1, 21):
        text = bench.deck(corner, bias_netlist).replace(".option seed=1\n", f".option seed={seed}\n")
        found, _ = spice.run(text, tmp_path / f"seed{seed}")
        values.append(bench.currents(found)["ib1_ua"])
    sigma = statistics.stdev(values) / statistics.mean(values)
    print(f"ib1 sigma {sigma:.2%} over 20 seeds, hand {hand['sigma_output']:.2%}")
    assert 0.5 < sigma / hand["sigma_output"] < 2


def test_rsil_sizes_reach_the_schematic_without_the_layout_segments():
    from mesta import schematic
    values = schematic.table_values("XR1", sizing.Device("rsil", 0.5, 507.7, sizing.RSIL_SEGMENTS))
    assert values == {"w": "0.5u", "l": "507.7u", "m": "1"}
