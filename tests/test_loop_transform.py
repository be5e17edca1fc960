"""Pulse-invariant transform of the loop"""
import math

import mpmath
import numpy as np
import pytest
import sympy as sp

from mesta.loop import transform
from mesta.loop.transform import TransformError, p, s, z

PI = sp.pi
ROOT2 = sp.sqrt(2)
RESONATOR = s**2 + PI**2 / 4

FIRST_LOWPASS = z**-1 / (1 - z**-1)
SECOND_LOWPASS = z**-1 * (2 - z**-1) / (1 - z**-1)**2
BANDPASS = z**-2 / (1 + z**-2)
FOURTH_ORDER = z**-2 * (2 + z**-2) / (1 + z**-2)**2


def general(theta):
    return z**-1 * (2 * sp.cos(theta) - z**-1) / (-1 + 2 * sp.cos(theta) * z**-1 - z**-2)


def general_filter(theta, pulse_name):
    # the printed filters of the general column of Table I, with T = 1
    if pulse_name == "nrz":
        first, hold = 2 * theta, 1 - sp.cos(theta)
    else:
        first, hold = 3 * theta / 2, 1 - sp.cos(theta / 2)
    linear = theta * (sp.cos(first) - sp.cos(theta)) / (2 * sp.sin(theta) * hold)
    constant = -theta**2 * (sp.sin(first) - sp.sin(theta)) / (2 * sp.sin(theta) * hold)
    return (linear * s + constant) / (s**2 + theta**2)


# every column of Table I, (10), (15) and (16), in the project's recomputed forms with T = 1
ACCEPTANCE = {
    "first-order lowpass, NRZ": (FIRST_LOWPASS, "nrz", 0, 1 / s),
    "first-order lowpass, RZ": (FIRST_LOWPASS, "rz", 0, 2 / s),
    "second-order lowpass, NRZ": (SECOND_LOWPASS, "nrz", 0, (1 + sp.Rational(3, 2) * s) / s**2),
    "second-order lowpass, RZ": (SECOND_LOWPASS, "rz", 0, (2 + sp.Rational(5, 2) * s) / s**2),
    "bandpass, NRZ (16)": (BANDPASS, "nrz", 0, (-PI / 4 * s + PI**2 / 8) / RESONATOR),
    "bandpass, RZ": (BANDPASS, "rz", 0, (-(1 + ROOT2) * PI / 4 * s + PI**2 / 8) / RESONATOR),
    "bandpass one delay, NRZ": (BANDPASS, "nrz", 1, (PI / 4 * s + PI**2 / 8) / RESONATOR),
    "bandpass one delay, RZ": (BANDPASS, "rz", 1, (PI / 4 * s + (1 + ROOT2) * PI**2 / 8) / RESONATOR),
    "general at pi/2, NRZ": (general(PI / 2), "nrz", 0, general_filter(PI / 2, "nrz")),
    "general at pi/2, RZ": (general(PI / 2), "rz", 0, general_filter(PI / 2, "rz")),
    "general at pi/3, NRZ": (general(PI / 3), "nrz", 0, general_filter(PI / 3, "nrz")),
    "general at pi/3, RZ": (general(PI / 3), "rz", 0, general_filter(PI / 3, "rz")),
    "fourth order NRZ (10)": (FOURTH_ORDER, "nrz", 1,
                              ((PI / 2 - sp.Rational(1, 4)) * s**3 + (3 * PI**2 / 16 + PI / 4) * s**2
                               + (PI**3 / 8 + PI**2 / 16) * s + sp.Rational(3, 4) * (PI / 2)**4) / RESONATOR**2),
    "fourth order RZ (15)": (FOURTH_ORDER, "rz", 1,
                             (((8 + ROOT2) * PI - 4 * (1 + ROOT2)) / 16 * s**3
                              + (3 * (1 + ROOT2) * PI**2 + 4 * PI) / 16 * s**2
                              + ((8 + ROOT2) * PI**3 / 4 + (1 + ROOT2) * PI**2) / 16 * s
                              + 3 * (1 + ROOT2) / 4 * (PI / 2)**4) / RESONATOR**2),
}


def same_filter(first, second):
    difference = sp.cancel(sp.together(first - second))
    points = (sp.Rational(3, 10) + sp.I / 7, -sp.Rational(11, 10) + 2 * sp.I, sp.Rational(5, 3))
    return all(abs(complex(sp.N(difference.subs(s, point), 30))) < 1e-25 for point in points)


@pytest.mark.parametrize("case", ACCEPTANCE)
def test_acceptance_case_matches_its_filter(case):
    loop, pulse_name, delays, expected = ACCEPTANCE[case]
    result = transform.z_to_s(loop, pulse_name, delays)
    print(f"{case}: {result}")
    assert same_filter(result, expected)


@pytest.mark.parametrize("case", ACCEPTANCE)
def test_acceptance_case_passes_the_inverse_check(case):
    loop, pulse_name, delays, expected = ACCEPTANCE[case]
    check = transform.inverse_check(loop, expected, pulse_name, delays)
    print(f"{case}: worst {check.worst:.2e} at n = {check.index}")
    assert check.count == 64
    assert check.passed and check.worst <= 1e-9


# other pulses, excess loop delay

OTHER_PULSES = {
    "lowpass, HZ": (SECOND_LOWPASS, "hz", 0),
    "bandpass, HZ": (BANDPASS, "hz", 0),
    "fourth order, HZ": (FOURTH_ORDER, "hz", 1),
    "bandpass, late NRZ": (BANDPASS, (sp.Rational(1, 10), 1), 0),
    "fourth order, late NRZ": (FOURTH_ORDER, (sp.Rational(1, 20), 1), 1),
    "general at pi/3, centred": (general(PI / 3), (sp.Rational(1, 4), sp.Rational(3, 4)), 0),
    "lowpass, short": (SECOND_LOWPASS, (0, sp.Rational(9, 10)), 0),
}


@pytest.mark.parametrize("case", OTHER_PULSES)
def test_other_pulses_pass_the_inverse_check(case):
    loop, edges, delays = OTHER_PULSES[case]
    result = transform.z_to_s(loop, edges, delays)
    check = transform.inverse_check(loop, result, edges, delays)
    print(f"{case}: worst {check.worst:.2e} at n = {check.index}")
    assert check.passed and check.worst <= 1e-9


@pytest.mark.xfail(strict=True, raises=TransformError,
                   reason="a delayed NRZ pulse (excess loop delay) runs past T and needs a split pulse")
def test_nrz_pulse_delayed_past_the_period():
    edges = (sp.Rational(1, 20), sp.Rational(21, 20))
    result = transform.z_to_s(BANDPASS, edges)
    assert transform.inverse_check(BANDPASS, result, edges).passed


@pytest.mark.xfail(strict=True, reason="double precision of the state-space check misses 1e-9 "
                                       "once h(n) grows to a few hundred (seventh order, double pole at 1)")
def test_growing_response_passes_the_absolute_check():
    quintic = z**5 - 3 * z**4 + sp.Rational(19, 5) * z**3 - sp.Rational(13, 5) * z**2 + z - sp.Rational(1, 7)
    loop = z**2 / 3 / (quintic * (z - 1)**2)
    result = transform.z_to_s(loop, "nrz")
    check = transform.inverse_check(loop, result, "nrz")
    print(f"worst {check.worst:.3g} at n = {check.index}")
    assert check.passed


def test_poles_without_radicals_are_found_numerically():
    quintic = z**5 - 3 * z**4 + sp.Rational(19, 5) * z**3 - sp.Rational(13, 5) * z**2 + z - sp.Rational(1, 7)
    loop = z**2 / 3 / quintic
    result = transform.z_to_s(loop, "nrz")
    assert transform.inverse_check(loop, result, "nrz").passed


def test_float_coefficients():
    loop = z**-1 * (1.5 - 0.2 * z**-1) / (1 - 1.2 * z**-1 + 0.8 * z**-2)
    result = transform.z_to_s(loop, "rz")
    assert transform.inverse_check(loop, result, "rz").passed


def test_float_edges_are_read_exactly():
    assert transform.pulse((0.1, 1.0)) == transform.pulse((sp.Rational(1, 10), 1))


def test_full_period_edges_are_nrz():
    assert transform.z_to_s(BANDPASS, (0, 1)) == transform.z_to_s(BANDPASS, "NRZ")


def test_three_poles_at_one():
    loop = z**-1 * (3 - 3 * z**-1 + z**-2) / (1 - z**-1)**3
    result = transform.z_to_s(loop, "rz")
    assert transform.inverse_check(loop, result, "rz").passed


def test_distinct_real_and_complex_poles():
    loop = z**-1 * (1 - z**-1 / 3) / ((1 - z**-1 / 2) * (1 + z**-2 / 4))
    result = transform.z_to_s(loop, "nrz")
    assert transform.inverse_check(loop, result, "nrz").passed


# single-pole and double-pole maps

@pytest.mark.parametrize("pulse_name, factor", [
    ("nrz", (1 - sp.exp(p)) / -p),
    ("rz", (1 - sp.exp(p / 2)) * sp.exp(p / 2) / -p),
    ("hz", (1 - sp.exp(p / 2)) / -p),
])
def test_single_pole_gain_is_equations_6_11_12(pulse_name, factor):
    gain = transform.pulse_gain(transform.pulse(pulse_name))
    for point in (sp.I * PI / 2, sp.Rational(-3, 10) + sp.I, sp.Rational(2, 5)):
        assert abs(complex(sp.N((gain - factor).subs(p, point), 30))) < 1e-25


@pytest.mark.parametrize("edges", ["nrz", "rz", "hz", (sp.Rational(1, 10), sp.Rational(7, 10))])
def test_double_pole_map_is_the_limit_of_two_single_poles(edges):
    # move one pole by delta, map both with the single-pole gain and let delta go to 0
    gain = transform.pulse_gain(transform.pulse(edges))
    alpha, beta = transform.double_pole_term(edges)
    single = sp.lambdify(p, gain, "mpmath")
    with mpmath.workdps(40):
        pole = mpmath.mpc(0, mpmath.pi / 2)
        point = mpmath.mpc("0.3", "0.2")
        moved = pole + mpmath.mpf("1e-15")
        quotient = (1 / (single(moved) * (point - moved)) - 1 / (single(pole) * (point - pole))) \
            / (mpmath.exp(moved) - mpmath.exp(pole))
        term = (sp.lambdify(p, alpha, "mpmath")(pole) * point + sp.lambdify(p, beta, "mpmath")(pole)) \
            / (point - pole)**2
        assert abs(quotient - term) < 1e-12 * abs(term)


# bad input

@pytest.mark.parametrize("loop, delays", [
    (1 / (1 - z**-1), 0),
    (z**-1 / (1 + z**-2), 1),
    (BANDPASS, 2),
    (sp.Integer(1), 0),
], ids=["no delay", "delay taken by the digital path", "two digital delays", "constant"])
def test_loop_without_a_delay_left_fails(loop, delays):
    with pytest.raises(TransformError, match="no delay"):
        transform.z_to_s(loop, "nrz", delays)


def test_pole_at_zero_fails():
    with pytest.raises(TransformError, match="z = 0"):
        transform.z_to_s((z**-1 + z**-2) / (1 - z**-1), "nrz")


@pytest.mark.parametrize("loop", [z**-1 / (1 + z**-1 / 2), z**-1 / (1 + z**-1)**2],
                         ids=["single", "double at -1"])
def test_pole_on_the_negative_axis_fails(loop):
    with pytest.raises(TransformError, match="negative axis"):
        transform.z_to_s(loop, "nrz")


def test_complex_pole_without_its_conjugate_fails():
    with pytest.raises(TransformError, match="conjugate"):
        transform.z_to_s(z**-1 / (1 - sp.I * z**-1 / 2), "nrz")


@pytest.mark.parametrize("spec", ["nzr", "", "half"])
def test_unknown_pulse_fails(spec):
    with pytest.raises(TransformError, match="unknown pulse"):
        transform.pulse(spec)


@pytest.mark.parametrize("edges", [(-1e-9, 0.5), (0, 1 + 1e-9), (0.5, 0.5), (0.7, 0.3),
                                   (float("nan"), 1), (0, "one"), (0, 1, 2), 5, (sp.I, 1)],
                         ids=["before the period", "past the period", "empty", "reversed", "nan",
                              "text", "three edges", "number", "complex"])
def test_pulse_edges_outside_the_period_fail(edges):
    with pytest.raises(TransformError):
        transform.pulse(edges)


@pytest.mark.parametrize("edges", [(0, 1), (0.5, 0.5 + 1e-9), (0, 1e-9)])
def test_pulse_edges_just_inside_the_period(edges):
    transform.pulse(edges)


@pytest.mark.parametrize("loop", ["z**-2/(1+", None, "z**-2/(1+theta*z**-2)", [1, 2]],
                         ids=["garbled", "missing", "free symbol", "list"])
def test_unreadable_loop_fails(loop):
    with pytest.raises(TransformError):
        transform.z_to_s(loop, "nrz")


@pytest.mark.parametrize("delays", [-1, 0.5, True])
def test_bad_delay_count_fails(delays):
    with pytest.raises(TransformError, match="digital delays"):
        transform.z_to_s(BANDPASS, "nrz", delays)


def test_error_is_a_value_error():
    assert issubclass(TransformError, ValueError)


# the inverse check itself

def test_rz_filter_against_the_hz_pulse_fails():
    rz_filter = transform.z_to_s(BANDPASS, "rz")
    check = transform.inverse_check(BANDPASS, rz_filter, "hz")
    print(f"RZ filter with the HZ pulse: worst {check.worst:.3g} at n = {check.index}")
    assert not check.passed


def test_printed_sign_of_table_1_fails():
    wrong = (PI / 4 * s + PI**2 / 8) / RESONATOR
    check = transform.inverse_check(BANDPASS, wrong, "nrz")
    print(f"printed bandpass NRZ filter: worst {check.worst:.3g} at n = {check.index}")
    assert not check.passed


def test_missing_digital_delay_fails():
    delayed = transform.z_to_s(BANDPASS, "nrz", 1)
    assert not transform.inverse_check(BANDPASS, delayed, "nrz", 0).passed


@pytest.mark.parametrize("first, second, worst_index", [(1e-6, 2e-6, 7), (2e-6, 1e-6, 3)])
def test_check_reports_the_worst_sample(first, second, worst_index):
    exact = transform.z_to_s(BANDPASS, "nrz")
    disturbed = BANDPASS + first * z**-3 + second * z**-7
    check = transform.inverse_check(disturbed, exact, "nrz")
    assert not check.passed
    assert check.index == worst_index
    assert math.isclose(check.worst, max(first, second), rel_tol=1e-6)


def test_error_just_past_the_tolerance_fails():
    exact = transform.z_to_s(BANDPASS, "nrz")
    assert transform.inverse_check(BANDPASS + 0.5e-9 * z**-5, exact, "nrz").passed
    assert not transform.inverse_check(BANDPASS + 2e-9 * z**-5, exact, "nrz").passed


def test_check_that_cannot_compute_fails():
    # the response of a pole at s = 800 overflows within the 64 samples
    with np.errstate(all="ignore"):
        check = transform.inverse_check(BANDPASS, 1 / (s - 800), "nrz")
    assert not check.passed
    assert check.worst == math.inf


def test_improper_filter_fails():
    with pytest.raises(TransformError, match="strictly proper"):
        transform.pulse_response(s / (s + 1), "nrz")


def test_wrong_symbolic_result_is_caught(monkeypatch):
    monkeypatch.setattr(transform, "_z_to_s", lambda *arguments: (PI / 4 * s + PI**2 / 8) / RESONATOR)
    with pytest.raises(TransformError, match="misses h"):
        transform.z_to_s(BANDPASS, "nrz")


def test_responses_start_at_zero():
    assert transform.impulse_response(BANDPASS, 8)[0] == 0
    assert transform.pulse_response(transform.z_to_s(BANDPASS, "nrz"), "nrz", 8)[0] == 0
    assert np.allclose(transform.impulse_response(BANDPASS, 8), [0, 0, 1, 0, -1, 0, 1, 0, -1])
