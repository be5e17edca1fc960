"""Node equations of the loop biquad"""
import math

import numpy as np
import pytest
import sympy as sp

from mesta.loop import biquad, transform
from mesta.loop.biquad import BiquadError
from mesta.loop.transform import s, z

PI = sp.pi
FILTER_16 = (-PI / 4 * s + PI**2 / 8) / (s**2 + PI**2 / 4)
LOOP = z**-2 / (1 + z**-2)

F0 = 25e6
CAPACITANCE = 0.5e-12
GM = 2 * math.pi * F0 * CAPACITANCE


def same(first, second):
    return sp.simplify(sp.cancel(first - second)) == 0


def test_transfer_of_the_node_equations():
    gmx, gmf, gq, gmb0, gmb1, g1, g2, c = (biquad.gmx, biquad.gmf, biquad.gq, biquad.gmb0, biquad.gmb1,
                                           biquad.g1, biquad.g2, biquad.c)
    expected = (-gmb1 * s / c + (gmx * gmb0 - gmb1 * g1) / c**2) / \
        (s**2 + (g1 + g2 - gq) * s / c + (gmx * gmf + g1 * (g2 - gq)) / c**2)
    assert same(biquad.transfer(), expected)


def test_lossless_biquad_is_equation_16():
    assert same(biquad.transfer(biquad.ideal()), FILTER_16)


def test_lossless_biquad_at_25_mhz_is_equation_16():
    period = sp.Rational(1, 10**8)
    values = biquad.ideal(2 * PI * 25 * 10**6, sp.Rational(1, 2) * sp.Rational(1, 10**12))
    assert same(biquad.normalised(biquad.transfer(values), period), FILTER_16)


def test_nrz_response_at_w_is_0_1_0_minus_1():
    response = transform.pulse_response(biquad.transfer(biquad.ideal()), "nrz", 64)
    print("NRZ response at W:", np.round(response[1:9], 12))
    assert np.allclose(response[1:5], [0, 1, 0, -1], atol=1e-9)
    assert np.max(np.abs(response - transform.impulse_response(LOOP, 64))) <= 1e-9


def test_nrz_response_passes_the_inverse_check():
    check = transform.inverse_check(LOOP, biquad.transfer(biquad.ideal()), "nrz")
    assert check.passed and check.worst <= 1e-9


def test_swapped_feed_in_fails_the_inverse_check():
    # gmb1 pushing into W with the sign of gmb0 moves the zero to the left half-plane
    values = biquad.ideal()
    values["g_mb1"] = -values["g_mb1"]
    assert not transform.inverse_check(LOOP, biquad.transfer(values), "nrz").passed


def test_paper_form_constant_term():
    expected = biquad.gmx * biquad.gmf + (biquad.g_of + biquad.g_ob0) * \
        (biquad.g_ox + biquad.g_ob1 + biquad.g_oQ - biquad.g_mQ)
    numerator, denominator = sp.fraction(sp.cancel(biquad.paper_form()))
    denominator = sp.Poly(denominator, s)
    lead = denominator.coeff_monomial(s**2)
    assert same(denominator.coeff_monomial(1) / lead, expected / biquad.c**2)


# poles from the component values

@pytest.mark.parametrize("scale, sign", [(1 - 1e-6, 1), (1 + 1e-6, -1)])
def test_damping_sign_around_the_losses(scale, sign):
    g1, g2 = 1.0e-6, 1.5e-6
    poles = biquad.resonator(GM, GM, scale * (g1 + g2), g1, g2, CAPACITANCE)
    print(f"gQ = {scale:.6f} (g1 + g2): damping {poles.damping:.3e}, Q {poles.q:.4g}")
    assert math.copysign(1, poles.damping) == sign
    assert math.copysign(1, poles.q) == sign


def test_damping_zero_at_the_losses():
    poles = biquad.resonator(1.0, 1.0, 0.75, 0.25, 0.5, 1.0)
    assert poles.damping == 0 and poles.q == math.inf


def test_resonator_at_the_design_values():
    poles = biquad.resonator(GM, GM, 0.5 * 2e-6, 1e-6, 1e-6, CAPACITANCE)
    assert math.isclose(poles.f0, F0, rel_tol=1e-4)
    assert math.isclose(poles.q, GM / 1e-6, rel_tol=1e-4)
    assert math.isclose(poles.damping, 1 / poles.q, rel_tol=1e-12)


def test_resonator_agrees_with_the_transfer():
    values = {"g_mx": 1.1, "g_mf": 0.9, "g_Q": 0.03, "g_1": 0.02, "g_2": 0.05, "C": 1.3,
              "g_mb0": 0.5, "g_mb1": 0.5}
    poles = biquad.resonator(*(values[name] for name in ("g_mx", "g_mf", "g_Q", "g_1", "g_2", "C")))
    denominator = sp.Poly(sp.fraction(biquad.transfer(values))[1], s)
    a2, a1, a0 = (float(value) for value in denominator.all_coeffs())
    assert math.isclose(poles.w0, math.sqrt(a0 / a2), rel_tol=1e-12)
    assert math.isclose(poles.damping, a1 / a2 / poles.w0, rel_tol=1e-12)


@pytest.mark.parametrize("g1, g2", [(0.02, 0.05), (0.05, 0.02)])
def test_loss_order_moves_w0(g1, g2):
    # g1 (g2 - gQ) is not symmetric, so swapping the node losses moves w0
    poles = biquad.resonator(1.0, 1.0, 0.03, g1, g2, 1.0)
    assert math.isclose(poles.w0, math.sqrt(1.0 + g1 * (g2 - 0.03)), rel_tol=1e-12)


@pytest.mark.parametrize("arguments", [
    (GM, GM, 0.0, 0.0, 0.0, -CAPACITANCE),
    (GM, GM, 0.0, 0.0, 0.0, 0.0),
    (0.0, GM, 0.0, 0.0, 0.0, CAPACITANCE),
    (GM, GM, -1e-6, 0.0, 0.0, CAPACITANCE),
    (GM, GM, 0.0, -1e-6, 0.0, CAPACITANCE),
    (GM, GM, 0.0, 0.0, float("nan"), CAPACITANCE),
    (GM, GM, 0.0, 0.0, "lossy", CAPACITANCE),
    (GM, GM, 0.0, 0.0, None, CAPACITANCE),
    (GM, GM, 0.0, 0.0, math.inf, CAPACITANCE),
], ids=["negative C", "zero C", "zero gmx", "negative gQ", "negative g1", "nan", "text", "missing",
        "infinite"])
def test_bad_component_values_fail(arguments):
    with pytest.raises(BiquadError):
        biquad.resonator(*arguments)


def test_real_poles_fail():
    with pytest.raises(BiquadError, match="real"):
        biquad.resonator(1.0, 1.0, 10.0, 1.0, 0.0, 1.0)


def test_unknown_value_name_fails():
    with pytest.raises(BiquadError, match="unknown"):
        biquad.transfer({"g_mz": 1.0})


def test_garbled_value_fails():
    with pytest.raises(BiquadError):
        biquad.transfer({"g_mx": "1..0"})


def test_error_is_a_value_error():
    assert issubclass(BiquadError, ValueError)
