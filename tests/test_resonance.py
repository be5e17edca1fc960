"""Resonance fit and trim search"""
import math

import numpy as np
import pytest

from mesta.measure import resonance


def sweep(f0=24.7e6, q=35.0, zero=0.0, points=201, low=20e6, high=30e6):
    frequency = np.linspace(low, high, points)
    s = 1j * 2 * math.pi * frequency
    w0 = 2 * math.pi * f0
    return frequency, (s + zero * w0) / (s * s + w0 / q * s + w0 * w0)


@pytest.mark.parametrize("f0, q", [(24.7e6, 35.0), (25.3e6, 15.0), (25.0e6, 300.0)])
def test_fit_finds_f0_and_q_of_a_bandpass(f0, q):
    found = resonance.fit(*sweep(f0, q))
    print(f"f0 {found.f0_hz / 1e6:.6f} MHz, Q {found.q:.4f}")
    assert math.isclose(found.f0_hz, f0, rel_tol=1e-9) and math.isclose(found.q, q, rel_tol=1e-7)


def test_fit_finds_them_with_the_zero_of_the_loop_filter():
    found = resonance.fit(*sweep(24.9e6, 40.0, zero=-0.3))
    assert math.isclose(found.f0_hz, 24.9e6, rel_tol=1e-9) and math.isclose(found.q, 40.0, rel_tol=1e-7)


def test_an_oscillating_resonator_reads_a_negative_q():
    found = resonance.fit(*sweep(25.1e6, -60.0))
    assert math.isclose(found.q, -60.0, rel_tol=1e-7)


def test_a_flat_response_is_refused():
    frequency = np.linspace(20e6, 30e6, 101)
    with pytest.raises(resonance.ResonanceError, match="no peak"):
        resonance.fit(frequency, np.ones_like(frequency))


@pytest.mark.parametrize("change, message", [
    (lambda f, h: (f, np.where(np.arange(f.size) == 50, np.nan, h)), "not finite"),
    (lambda f, h: (f[:-1], h), "one length"),
    (lambda f, h: (f[:4], h[:4]), "too few"),
    (lambda f, h: (f[::-1], h[::-1]), "rising"),
    (lambda f, h: (["x"] * f.size, h), "not a list of numbers"),
])
def test_a_garbled_ac_result_is_refused(change, message):
    with pytest.raises(resonance.ResonanceError, match=message):
        resonance.fit(*change(*sweep()))


def test_a_missing_ac_result_is_refused():
    with pytest.raises(resonance.ResonanceError):
        resonance.fit([], [])


# trim search

def codes(f0_at_zero, step):
    return {code: f0_at_zero * (1 + step) ** code for code in range(16)}


def test_search_picks_the_nearest_code():
    found = codes(20e6, 0.027)
    best = resonance.best_code(found)
    print(f"code {best}, f0 {found[best] / 1e6:.3f} MHz")
    assert all(abs(found[best] - 25e6) <= abs(f0 - 25e6) for f0 in found.values())


def test_search_can_end_at_code_zero_and_at_code_fifteen():
    assert resonance.best_code(codes(24.9e6, 0.027)) == 0
    assert resonance.best_code(codes(16e6, 0.027)) == 15


@pytest.mark.parametrize("order", [(3, 4), (4, 3)])
def test_two_codes_equally_near_give_the_lower_one_in_either_order(order):
    values = {3: 24.5e6, 4: 25.5e6}
    assert resonance.best_code({code: values[code] for code in order}) == 3


def test_a_code_just_past_the_f0_limit_is_still_the_search_result():
    # the search reports its best code; the f0 row judges the 2 % limit
    found = {0: 25e6 * 1.0201, 1: 25e6 * 1.07}
    assert resonance.best_code(found) == 0


@pytest.mark.parametrize("found", [{}, {0: float("nan")}, {0: -1.0}, {-1: 25e6}, {True: 25e6}, {"7": 25e6}])
def test_search_refuses_a_garbled_code_table(found):
    with pytest.raises(resonance.ResonanceError):
        resonance.best_code(found)


# Q-trim search

@pytest.mark.parametrize("table, expected", [
    ({0: 30.0, 1: 45.0, 2: 60.0, 3: 95.0, 4: -200.0}, 2),
    ({0: 30.0, 1: 59.99, 2: 60.01, 3: 95.0}, 2),
    ({0: 30.0, 1: 59.99, 2: -80.0}, 1),
    ({0: 61.0, 1: 90.0}, 0),
    ({0: 40.0, 1: 55.0, 2: 55.0, 3: -30.0}, 1),
    ({0: -400.0, 1: -90.0, 2: -40.0}, 0),
    ({3: math.inf, 1: 20.0}, 3),
])
@pytest.mark.parametrize("order", [1, -1])
def test_q_search_rules(table, expected, order):
    ordered = dict(list(table.items())[::order])
    print(f"Q by code {ordered}: expect code {expected}")
    assert resonance.best_q_code(ordered, 60.0) == expected


@pytest.mark.parametrize("table, target, message", [
    ({}, 60.0, "no Q code"),
    ({0: float("nan")}, 60.0, "not a number"),
    ({0: "60"}, 60.0, "not a number"),
    ({True: 60.0}, 60.0, "not a Q code"),
    ({-1: 60.0}, 60.0, "not a Q code"),
    ({0: 60.0}, 0.0, "not a positive number"),
    ({0: 60.0}, float("nan"), "not a positive number"),
])
def test_q_search_refuses_garbled_tables(table, target, message):
    with pytest.raises(resonance.ResonanceError, match=message):
        resonance.best_q_code(table, target)
