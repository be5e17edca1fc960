"""Printed coefficients of the loop paper against the transform"""
import argparse
from dataclasses import dataclass
from functools import lru_cache
import math
from pathlib import Path
import sys
from tokenize import TokenError

import mpmath
import sympy as sp
from sympy.parsing.sympy_parser import (convert_xor, implicit_multiplication, parse_expr,
                                        standard_transformations)

from mesta.loop import biquad, transform
from mesta.loop.transform import p, s, z
from mesta.loop.page import write_or_check

REPOSITORY = Path(__file__).resolve().parents[2]
DOCUMENT = REPOSITORY / "doc" / "loop" / "printed_coefficients.md"
COMMAND = "python3 -m mesta.loop.printed"

T = sp.Symbol("T", positive=True)
theta = sp.Symbol("theta", positive=True)
omega = sp.Symbol("omega", positive=True)
s_k = sp.Symbol("s_k")
a_k = sp.Symbol("a_k")
a_hat = sp.Symbol("ahat_k")
a_double = sp.Symbol("ap_k")
g_m = sp.Symbol("g_m", positive=True)

SYMBOLS = {
    "T": T, "s": s, "z": z, "theta": theta, "omega": omega, "s_k": s_k,
    "a_k": a_k, "ahat_k": a_hat, "ap_k": a_double, "e": sp.E, "j": sp.I,
    "C": biquad.c, "g_mx": biquad.gmx, "g_mf": biquad.gmf, "g_mb0": biquad.gmb0,
    "g_mb1": biquad.gmb1_signed, "g_of": biquad.g_of, "g_ob0": biquad.g_ob0,
    "g_ox": biquad.g_ox, "g_ob1": biquad.g_ob1, "g_oQ": biquad.g_oQ, "g_mQ": biquad.g_mQ,
}
TRANSFORMATIONS = standard_transformations + (implicit_multiplication, convert_xor)
DISPLAY = (("ahat_k", "â_k"), ("ap_k", "a'_k"), ("sqrt(2)", "√2"), ("theta", "θ"),
           ("omega", "ω"), ("pi", "π"))

# sample ranges, as (low, high) of the real part and of the imaginary part
RANGES = {
    "s": ((-2.0, 2.0), (-2.0, 2.0)),
    "z": ((-1.2, 1.2), (-1.2, 1.2)),
    "s_k": ((-1.0, 1.0), (-2.0, 2.0)),
    "T": ((0.5, 2.0), (0.0, 0.0)),
    "omega": ((0.05, 12.0), (0.0, 0.0)),
    "g_mb1": ((-2.0, 2.0), (0.0, 0.0)),
}
OTHER_RANGE = ((0.2, 2.0), (0.0, 0.0))
POINTS = 16
DIGITS = 30
EXACT = 1e-20
THETAS = (sp.pi / 2, sp.pi / 3, 2 * sp.pi / 3)

TABLE = "Table I"
FIRST_LOWPASS = "first-order lowpass"
SECOND_LOWPASS = "second-order lowpass"
BANDPASS = "second-order bandpass"
DELAYED = "second-order bandpass with one digital delay"
GENERAL = "general second-order bandpass"

NOT_KNOWN = "not known from the text"
CONVERSION = "conversion of the text"


class PrintedError(Exception):
    pass


@dataclass
class Finding:
    where: str
    printed: str
    recomputed: str
    agrees: bool
    difference: str = ""
    cause: str = ""


# parsing and comparison

def parse(text, symbols=None):
    try:
        return parse_expr(text, local_dict=dict(symbols or SYMBOLS), transformations=TRANSFORMATIONS)
    except (SyntaxError, TypeError, TokenError, sp.SympifyError) as error:
        raise PrintedError(f"cannot read the form {text!r}: {error}") from None


def show(text):
    for token, shown in DISPLAY:
        text = text.replace(token, shown)
    return f"`{text}`"


def _sample(name, index, position):
    (low, high), (low_imaginary, high_imaginary) = RANGES.get(name, OTHER_RANGE)
    # a Kronecker sequence, so the points are fixed and spread
    step = math.sqrt((2, 3, 5, 7, 11, 13, 17, 19, 23, 29, 31)[position % 11]) % 1
    real = low + (high - low) * ((index * step + 0.1 * position) % 1)
    imaginary = low_imaginary + (high_imaginary - low_imaginary) * ((index * step * 1.618 + 0.3) % 1)
    return complex(real, imaginary)


def same(first, second, tolerance=EXACT, fixed=None):
    """True when both expressions agree at every sample point"""
    fixed = fixed or {}
    first, second = sp.sympify(first).subs(fixed), sp.sympify(second).subs(fixed)
    symbols = sorted(first.free_symbols | second.free_symbols, key=str)
    functions = [sp.lambdify(symbols, expression, "mpmath") for expression in (first, second)]
    with mpmath.workdps(DIGITS):
        for index in range(1, POINTS + 1):
            values = [_sample(str(symbol), index, position) for position, symbol in enumerate(symbols)]
            values = [mpmath.mpf(value.real) if value.imag == 0 else mpmath.mpc(value) for value in values]
            one, other = (mpmath.mpmathify(function(*values)) for function in functions)
            if not (mpmath.isfinite(one) and mpmath.isfinite(other)):
                raise PrintedError(f"{first} or {second} is not finite at a sample point")
            if abs(one - other) > tolerance * max(abs(one), abs(other), mpmath.mpf("1e-30")):
                return False
    return True


def theta_list():
    names = [sp.sstr(value).replace("*", "").replace("pi", "π") for value in THETAS]
    return ", ".join(names[:-1]) + " and " + names[-1]


def with_period(filter_expression):
    return filter_expression.subs(s, s * T)


def _confirm(where, claim, expected, actual):
    if expected != actual:
        raise PrintedError(f"{where}: expected {claim} to be {expected}, found {actual}")


def compare(where, printed, reference, recomputed=None, tolerance=EXACT, difference="", cause="",
            thetas=None):
    """One printed form against its recomputed form, which must match the reference"""
    printed_expression = parse(printed)
    recomputed_expression = parse(recomputed) if recomputed else printed_expression
    agrees = True
    for value in thetas or (None,):
        fixed = {} if value is None else {theta: value}
        expected = reference(value) if thetas else reference
        if not same(recomputed_expression, expected, fixed=fixed):
            raise PrintedError(f"{where}: the recomputed form {recomputed or printed} does not match its reference")
        agrees = agrees and same(printed_expression, recomputed_expression, tolerance, fixed)

    if not agrees and not difference:
        raise PrintedError(f"{where}: the printed form differs and no difference is written")
    if agrees and difference:
        raise PrintedError(f"{where}: the printed form agrees, so the written difference is stale")
    return Finding(where, printed, recomputed or "", agrees, difference, cause)


# transform results with the period restored

def loop_filter(hz, pulse_name, delays=0):
    return with_period(transform.z_to_s(hz, pulse_name, delays))


def double_pole(pulse_name):
    alpha, beta = transform.double_pole_term(pulse_name)
    pole = s_k * T
    return a_double * (alpha.subs(p, pole) * s * T + beta.subs(p, pole)) / (T**2 * (s - s_k)**2)


def single_pole(pulse_name):
    return a_hat * T * transform.pulse_gain(transform.pulse(pulse_name)).subs(p, s_k * T)


LOOPS = {
    FIRST_LOWPASS: z**-1 / (1 - z**-1),
    SECOND_LOWPASS: z**-1 * (2 - z**-1) / (1 - z**-1)**2,
    BANDPASS: z**-2 / (1 + z**-2),
    DELAYED: z**-2 / (1 + z**-2),
}
FOURTH_ORDER = z**-2 * (2 + z**-2) / (1 + z**-2)**2
GENERAL_NTF = 1 - 2 * sp.cos(theta) * z**-1 + z**-2


def general_loop(value=None):
    loop = 1 - 1 / GENERAL_NTF
    return loop if value is None else loop.subs(theta, value)


# findings, in the order of the paper

SINGLE_POLE = (
    ("(6)", "nrz", "a_k/(-s_k) (1 - e^(s_k T))", "ahat_k/(-s_k) (1 - e^(s_k T))"),
    ("(11)", "rz", "a_k/(-s_k) (1 - e^(s_k T/2)) e^(s_k T/2)", "ahat_k/(-s_k) (1 - e^(s_k T/2)) e^(s_k T/2)"),
    ("(12)", "hz", "a_k/(-s_k) (1 - e^(s_k T/2))", "ahat_k/(-s_k) (1 - e^(s_k T/2))"),
)


def single_pole_findings(numbers):
    findings = []
    for number, pulse_name, printed, recomputed in SINGLE_POLE:
        if number not in numbers:
            continue
        where = f"Equation {number}, right-hand side"
        _confirm(where, "the factor with the residue read as ahat_k", True,
                 same(parse(printed).subs(a_k, a_hat), single_pole(pulse_name)))
        findings.append(compare(
            where, printed, single_pole(pulse_name), recomputed,
            difference="The residue on the right must be the continuous-time residue â_k of (4). "
                       "Read so, the factor agrees.",
            cause=NOT_KNOWN))
    return findings


DOUBLE_POLE = (
    ("(8)", "nrz",
     "ap_k (1 - e^(-s_k T) - s_k T) s/(1 - e^(s_k T))^2 + s_k^2/(1 - e^(s_k T))^2",
     "ap_k ((1 - e^(-s_k T) - s_k T) s + s_k^2)/((1 - e^(s_k T))^2 (s - s_k)^2)",
     "ap_k ((1 - e^(-s_k T) - s_k T) s/T + s_k^2)/((1 - e^(s_k T))^2 (s - s_k)^2)",
     "As printed, the term has no pole at s_k and the constant stands outside a'_k."),
    ("(13)", "rz",
     "ap_k e^(-s_k T) (1 - e^(-s_k T/2) - s_k T (1 - 0.5 e^(-s_k T/2)))/(1 - e^(s_k T/2))^2 s/(s - s_k)^2"
     " + s_k^2 (1 - 0.5 e^(-s_k T/2))/(1 - e^(s_k T/2))^2",
     "ap_k e^(-s_k T) ((1 - e^(-s_k T/2) - s_k T (1 - 0.5 e^(-s_k T/2))) s + s_k^2 (1 - 0.5 e^(-s_k T/2)))"
     "/((1 - e^(s_k T/2))^2 (s - s_k)^2)",
     "ap_k e^(-s_k T) ((1 - e^(-s_k T/2) - s_k T (1 - 0.5 e^(-s_k T/2))) s/T + s_k^2 (1 - 0.5 e^(-s_k T/2)))"
     "/((1 - e^(s_k T/2))^2 (s - s_k)^2)",
     "As printed, the constant has no pole at s_k and stands outside a'_k e^(-s_k T)."),
    ("(14)", "hz",
     "ap_k e^(-s_k T/2) (1 - 0.5 s_k T - e^(-s_k T/2))/(1 - e^(s_k T/2))^2 s/(s - s_k)^2"
     " + 0.54/(1 - e^(s_k T/2))^2",
     "ap_k e^(-s_k T/2) ((1 - 0.5 s_k T - e^(-s_k T/2)) s + 0.5 s_k^2)/((1 - e^(s_k T/2))^2 (s - s_k)^2)",
     "ap_k e^(-s_k T/2) ((1 - 0.5 s_k T - e^(-s_k T/2)) s/T + 0.5 s_k^2)/((1 - e^(s_k T/2))^2 (s - s_k)^2)",
     "As printed, the constant is 0.54, has no pole at s_k and stands outside a'_k e^(-s_k T/2)."),
)


def double_pole_findings(numbers):
    findings = []
    for number, pulse_name, printed, reading, recomputed, layout in DOUBLE_POLE:
        if number not in numbers:
            continue
        where = f"Equation {number}"
        reference = double_pole(pulse_name)
        _confirm(where, "the reading at T = 1", True, same(parse(reading), reference, fixed={T: 1}))
        _confirm(where, "the reading at any T", False, same(parse(reading), reference))
        difference = (f"{layout} Read as {show(reading)}, both coefficients agree at T = 1, "
                      "and the s term lacks the factor 1/T.")
        if "0.54" in printed:
            literal = reading.replace("0.5 s_k^2", "0.54")
            _confirm(where, "the reading with 0.54 kept", False, same(parse(literal), reference, fixed={T: 1}))
            difference += " With 0.54 kept as printed, the constant does not agree."
        findings.append(compare(
            where, printed, reference, recomputed, difference=difference,
            cause=f"{CONVERSION} for the missing pole{' and 0.54' if '0.54' in printed else ''}, "
                  f"{NOT_KNOWN} for 1/T"))
    return findings


def text_findings():
    example = (2 * z - 1) / (z - 1)**2
    return [compare("Section II-B, text after (8), (2z - 1)/(z - 1)^2", "(1 + 1.5 s T)/(s^2 T^2)",
                    loop_filter(example, "nrz"))]


def fourth_order_findings(number):
    if number == "(10)":
        return [compare("Equation (10), NRZ, one digital delay",
                        "((pi/2 - 1/4) s^3/T + (3 pi^2/16 + pi/4) s^2/T^2 + (pi^3/8 + pi^2/16) s/T^3"
                        " + (3/4) (pi/(2 T))^4)/(s^2 + (pi/(2 T))^2)^2",
                        loop_filter(FOURTH_ORDER, "nrz", 1))]
    return [
        compare("Equation (15), RZ, one digital delay",
                "((9.4142 pi - 9.65685)/16 s^3/T + (7.24264 pi^2 + 4 pi)/16 s^2/T^2"
                " + (2.35355 pi^3 + 2.41421 pi^2)/16 s/T^3 + 1.81066 (pi/(2 T))^4)/(s^2 + (pi/(2 T))^2)^2",
                loop_filter(FOURTH_ORDER, "rz", 1),
                recomputed="(((8 + sqrt(2)) pi - 4 (1 + sqrt(2)))/16 s^3/T"
                           " + (3 (1 + sqrt(2)) pi^2 + 4 pi)/16 s^2/T^2"
                           " + ((8 + sqrt(2)) pi^3/4 + (1 + sqrt(2)) pi^2)/16 s/T^3"
                           " + (3 (1 + sqrt(2))/4) (pi/(2 T))^4)/(s^2 + (pi/(2 T))^2)^2",
                tolerance=1e-5),
    ]


def zero_delay_findings():
    return [compare("Equation (16), NRZ, zero delay",
                    "(-(pi/(4 T)) s + (1/2) (pi/(2 T))^2)/(s^2 + (pi/(2 T))^2)",
                    loop_filter(LOOPS[BANDPASS], "nrz"))]


def table_findings():
    resonator = "/(s^2 + (pi/(2 T))^2)"
    support_zero = ("The text of Section II gives this column a right-half-plane zero, "
                    "and (16) and (19) carry the minus sign.")
    findings = [
        compare(f"{TABLE}, {FIRST_LOWPASS}, NRZ", "1/(T s)", loop_filter(LOOPS[FIRST_LOWPASS], "nrz")),
        compare(f"{TABLE}, {FIRST_LOWPASS}, RZ", "2/(T s)", loop_filter(LOOPS[FIRST_LOWPASS], "rz")),
        compare(f"{TABLE}, {SECOND_LOWPASS}, NRZ", "(-1 + 1.5 T s)/(T^2 s^2)",
                loop_filter(LOOPS[SECOND_LOWPASS], "nrz"), "(1 + 1.5 T s)/(T^2 s^2)",
                difference="Sign of the constant term. The text of Section II-B gives "
                           "(1 + 1.5sT)/(s^2 T^2) for the same loop.",
                cause=NOT_KNOWN),
        compare(f"{TABLE}, {SECOND_LOWPASS}, RZ", "(-2 + 2.5 T s)/(T^2 s^2)",
                loop_filter(LOOPS[SECOND_LOWPASS], "rz"), "(2 + 2.5 T s)/(T^2 s^2)",
                difference="Sign of the constant term, as in the NRZ row.",
                cause=NOT_KNOWN),
        compare(f"{TABLE}, {BANDPASS}, NRZ", f"((pi/(4 T)) s + (1/2) (pi/(2 T))^2){resonator}",
                loop_filter(LOOPS[BANDPASS], "nrz"), f"(-(pi/(4 T)) s + (1/2) (pi/(2 T))^2){resonator}",
                difference=f"Sign of the s term. {support_zero}", cause=NOT_KNOWN),
        compare(f"{TABLE}, {BANDPASS}, RZ", f"((2.414 pi/(4 T)) s + (1/2) (pi/(2 T))^2){resonator}",
                loop_filter(LOOPS[BANDPASS], "rz"),
                f"(-((1 + sqrt(2)) pi/(4 T)) s + (1/2) (pi/(2 T))^2){resonator}",
                tolerance=2e-4,
                difference="Sign of the s term. The text of Section II gives this column a "
                           "right-half-plane zero.",
                cause=NOT_KNOWN),
        compare(f"{TABLE}, {DELAYED}, NRZ", f"((pi/(4 T)) s + (1/2) (pi/(2 T))^2){resonator}",
                loop_filter(LOOPS[DELAYED], "nrz", 1)),
        compare(f"{TABLE}, {DELAYED}, RZ", f"(-(pi/(4 T)) s + (2.414/2) (pi/(2 T))^2){resonator}",
                loop_filter(LOOPS[DELAYED], "rz", 1),
                f"((pi/(4 T)) s + ((1 + sqrt(2))/2) (pi/(2 T))^2){resonator}",
                tolerance=2e-4,
                difference="Sign of the s term. The text of Section II gives this column a "
                           "left-half-plane zero, and the printed one is in the right half-plane.",
                cause=NOT_KNOWN),
    ]

    # general column
    printed_loop = "z^-1 (2 cos(theta) - z^-1)/(-1 - 2 cos(theta) z^-1 + z^-2)"
    recomputed_loop = "z^-1 (2 cos(theta) - z^-1)/(-1 + 2 cos(theta) z^-1 - z^-2)"
    where = f"{TABLE}, {GENERAL}, H(z)"
    printed_poles = sp.Poly(sp.fraction(sp.together(parse(printed_loop).subs(theta, sp.pi / 2)))[1], z)
    _confirm(where, "the printed poles at theta = pi/2", {-1, 1}, set(sp.roots(printed_poles)))
    _confirm(where, "the recomputed loop at theta = pi/2 against the bandpass column", True,
             same(parse(recomputed_loop).subs(theta, sp.pi / 2), LOOPS[BANDPASS]))
    findings.append(compare(
        where, printed_loop, general_loop, recomputed_loop, thetas=THETAS,
        difference="Signs of the z^-1 and z^-2 terms of the denominator. The printed loop has real "
                   "poles (z = ±1 at θ = π/2). The recomputed one has its poles at exp(±jθ), gives "
                   "NTF(z) = 1 - 2 cos(θ) z^-1 + z^-2 under (17), equals the bandpass column at "
                   "θ = π/2, and is the loop that the printed filters of this column belong to.",
        cause=NOT_KNOWN))

    for pulse_name, half, hold in (("nrz", "2 theta", "(1 - cos(theta))"),
                                   ("rz", "3 theta/2", "(1 - cos(theta/2))")):
        printed = (f"((theta/T) (cos({half}) - cos(theta))/(2 sin(theta) {hold}) s"
                   f" - (theta^2/T^2) (sin({half}) - sin(theta))/(2 sin(theta) {hold}))/(s^2 + theta^2/T^2)")
        findings.append(compare(
            f"{TABLE}, {GENERAL}, {pulse_name.upper()}, at θ = {theta_list()}", printed,
            lambda value, name=pulse_name: loop_filter(general_loop(value), name), thetas=THETAS))
    return findings


def anti_alias_findings():
    filter_16 = loop_filter(LOOPS[BANDPASS], "nrz")
    loop_at = LOOPS[BANDPASS].subs(z, sp.exp(sp.I * omega * T))
    magnitude = sp.Abs(filter_16.subs(s, sp.I * omega) / loop_at)
    return [
        compare("Equation (19), first line",
                "abs(-pi j omega/(4 T) + (1/2) (pi/(2 T))^2)/abs((j omega)^2 + (pi/(2 T))^2)"
                " abs((1 + e^(-2 j omega T))/e^(-2 j omega T))",
                magnitude),
        compare("Equation (19), second line",
                "2 cos(omega T) ((pi/(2 sqrt(2) T))^4 + (pi omega/(4 T))^2)^(1/2)/((pi/(2 T))^2 - omega^2)",
                magnitude,
                "2 abs(cos(omega T)) ((pi/(2 sqrt(2) T))^4 + (pi omega/(4 T))^2)^(1/2)"
                "/abs((pi/(2 T))^2 - omega^2)",
                difference="The printed right-hand side is negative where cos(ωT) and (π/2T)^2 - ω^2 "
                           "differ in sign (3π/2 < ωT < 5π/2, for example), which a magnitude cannot be.",
                cause=NOT_KNOWN),
    ]


def gain_findings(gain):
    value = float(gain)
    decibels = 20 * math.log10(value)
    findings = [compare("Section III, text after (19), abs(F_aa(π/2T))", "pi/(2 sqrt(2))", gain)]
    for where, printed, computed, half_unit in (
            ("Section II-C, text after (16), signal gain", "1.11", value, 0.005),
            ("Section II-C, text after (16), signal gain in dB", "0.9", decibels, 0.05),
            ("Section III, text after (20), signal gain at f0", "1.11", value, 0.005)):
        agrees = abs(float(printed) - computed) <= half_unit
        _confirm(where, "the rounded value", True, agrees)
        findings.append(Finding(where, printed, "", agrees))
    return findings


def biquad_findings():
    printed = ("(g_mb1 s + (g_mb0 g_mx + g_mb1 (g_of + g_ob0))/C^2)/(s^2"
               " + ((g_of + g_ob0 + g_ox + g_ob1 + g_oQ - g_mQ)/C) s"
               " + (g_mx g_mf + (g_of + g_ob0) (g_ox - g_ob1 - g_oQ - g_mQ))/C^2)")
    recomputed = ("(g_mb1 s/C + (g_mb0 g_mx + g_mb1 (g_of + g_ob0))/C^2)/(s^2"
                  " + ((g_of + g_ob0 + g_ox + g_ob1 + g_oQ - g_mQ)/C) s"
                  " + (g_mx g_mf + (g_of + g_ob0) (g_ox + g_ob1 + g_oQ - g_mQ))/C^2)")
    where = "Equation (21)"

    # compare the four coefficients one by one
    verdicts = []
    for text in (printed, recomputed):
        numerator, denominator = sp.fraction(sp.cancel(parse(text)))
        numerator, denominator = sp.Poly(numerator, s), sp.Poly(denominator, s)
        lead = denominator.coeff_monomial(s**2)
        verdicts.append([numerator.coeff_monomial(s) / lead, numerator.coeff_monomial(1) / lead,
                         denominator.coeff_monomial(s) / lead, denominator.coeff_monomial(1) / lead])
    matches = [same(one, other) for one, other in zip(*verdicts)]
    _confirm(where, "the agreement of the numerator s term, numerator constant, denominator s term "
                    "and denominator constant", [False, True, True, False], matches)

    findings = [compare(
        where, printed, biquad.paper_form(), recomputed,
        difference="The s term of the numerator lacks 1/C, and the constant term of the denominator "
                   "has g_ob1 and g_oQ with the wrong sign. The s term of the same denominator counts "
                   "g_ob1 and g_oQ as losses at W, so the constant must hold the product of the X "
                   "losses and the W losses less g_mQ.",
        cause=NOT_KNOWN)]

    # the feed-in of Section IV-A against (16) at w0 = g_m/C
    lossless = {biquad.g_of: 0, biquad.g_ob0: 0, biquad.g_ox: 0, biquad.g_ob1: 0, biquad.g_oQ: 0,
                biquad.g_mQ: 0, biquad.gmx: g_m, biquad.gmf: g_m, biquad.gmb0: g_m / 2,
                biquad.gmb1_signed: -g_m / 2}
    filter_16 = loop_filter(LOOPS[BANDPASS], "nrz").subs(T, sp.pi * biquad.c / (2 * g_m))
    agrees = same(biquad.paper_form().subs(lossless), filter_16)
    _confirm("Section IV-A", "the feed-in giving (16)", True, agrees)
    findings.append(Finding("Section IV-A, g_mb0 = -g_mb1 = 0.5 g_m with g_mx = g_mf = g_m",
                            "g_mb0 = -g_mb1 = 0.5 g_m", "", agrees))
    return findings


@lru_cache(maxsize=None)
def findings(gain):
    return tuple(single_pole_findings({"(6)"}) + double_pole_findings({"(8)"}) + text_findings()
            + fourth_order_findings("(10)") + single_pole_findings({"(11)", "(12)"})
            + double_pole_findings({"(13)", "(14)"}) + fourth_order_findings("(15)") + table_findings()
            + zero_delay_findings() + anti_alias_findings() + gain_findings(gain) + biquad_findings())


NODE_FORM = ("(-g_mb1 s/C + (g_mx g_mb0 - g_mb1 g_1)/C^2)/(s^2 + ((g_1 + g_2 - g_Q)/C) s"
             " + (g_mx g_mf + g_1 (g_2 - g_Q))/C^2)")


def check_biquad():
    names = dict(biquad.NAMES, s=s)
    _confirm("the node equations", "the written W/U", True, same(parse(NODE_FORM, names), biquad.transfer()))
    ideal = biquad.ideal(sp.pi / (2 * T), biquad.c)
    lossless = biquad.transfer().subs({biquad.NAMES[name]: value for name, value in ideal.items()})
    _confirm("the node equations", "the lossless biquad against (16)", True,
             same(lossless, loop_filter(LOOPS[BANDPASS], "nrz")))


# signal gain at f0

@lru_cache(maxsize=None)
def signal_gain():
    """abs(F_aa) of (18) at f0 for the filter of (16), by the limit, with T = 1"""
    frequency = sp.Symbol("omega", real=True)
    filter_16 = transform.z_to_s(LOOPS[BANDPASS], "nrz")
    ratio = filter_16.subs(s, sp.I * frequency) / LOOPS[BANDPASS].subs(z, sp.exp(sp.I * frequency))
    real, imaginary = sp.expand_complex(sp.together(ratio)).as_real_imag()
    limit = sp.limit(real, frequency, sp.pi / 2) + sp.I * sp.limit(imaginary, frequency, sp.pi / 2)
    magnitude = sp.simplify(sp.sqrt(sp.re(limit)**2 + sp.im(limit)**2))

    # check numerically on both sides of f0
    function = sp.lambdify(frequency, ratio, "mpmath")
    with mpmath.workdps(DIGITS):
        offsets = (mpmath.mpf("1e-4"), mpmath.mpf("-1e-4"), mpmath.mpf("1e-7"), mpmath.mpf("-1e-7"))
        worst = max(abs(abs(function(mpmath.pi / 2 * (1 + offset))) - mpmath.mpf(sp.N(magnitude, DIGITS)))
                    for offset in offsets)
    if not worst < 1e-6:
        raise PrintedError(f"the limit {magnitude} at f0 is {float(worst):.3g} from the nearby values")
    return sp.simplify(limit), magnitude, float(worst)


# document

def loop_sign_note():
    lines = []
    for name in (FIRST_LOWPASS, SECOND_LOWPASS, BANDPASS):
        loop = LOOPS[name]
        minus = sp.factor(sp.cancel(1 / (1 - loop)))
        plus = sp.factor(sp.cancel(1 / (1 + loop)))
        lines.append((name, minus, plus))
    return lines


def render():
    limit, gain, worst = signal_gain()
    decibels = 20 * math.log10(float(gain))
    phase = math.degrees(math.atan2(float(sp.im(limit)), float(sp.re(limit))))
    check_biquad()
    items = findings(gain)
    differing = [item for item in items if not item.agrees]
    agreeing = [item for item in items if item.agrees]
    if not sp.simplify(gain - sp.pi / (2 * sp.sqrt(2))) == 0:
        raise PrintedError(f"the signal gain at f0 is {gain}, not pi/(2 sqrt 2)")

    lines = [
        "# Printed coefficients of the loop paper",
        "",
        f"This file is generated by `{COMMAND}`. Rerun that command after a change to `mesta/loop` "
        "instead of editing the file.",
        "",
        "The loop module (`mesta/loop/transform.py`) maps a discrete loop H(z) to the continuous filter "
        "H(s) whose DAC-pulse response, sampled at t = nT, is h(n). Every coefficient that Shoaie and "
        "Snelgrove print in \"Design and Implementation of a Tunable 40 MHz-70 MHz Gm-C Bandpass "
        "Delta-Sigma Modulator\" (Sections II to IV) is recomputed here and compared with the paper. "
        "Where the two differ, the recomputed form is the one the project uses. The optimised input "
        "filter (20) is a design choice rather than a result of the transform and is not checked.",
        "",
        "The module works with the clock period normalised to T = 1, so the filter for a period T is "
        "H(sT). The forms below restore T. A loop with one digital delay (the fourth column of Table I, "
        "(10) and (15)) keeps that z^-1 in the digital path, and the filter realises the rest, "
        "z^-1/(1 + z^-2) for the second-order bandpass loop. The paper's text was read from a text "
        "conversion of the published paper, and each printed form below is transcribed from it.",
        "",
        "## Reach of the transform",
        "",
        "`z_to_s(hz, pulse, digital_delays)` accepts NRZ, RZ and HZ pulses and any rectangular pulse "
        "from a to b with 0 <= a < b <= T. Single poles follow (4) to (6), (11) and (12), and a pole of "
        "order m is the limit of m single poles moved together, taken as a derivative in the pole. "
        "Before a result is returned, the pulse response of a state-space realisation of the filter "
        "(matrix exponentials, apart from the symbolic path) is sampled and checked against h(n) of "
        "H(z). The transform refuses the following loops:",
        "",
        "| loop | reason |",
        "|---|---|",
        "| no delay left after the digital delays (numerator degree in z not below the denominator's) "
        "| the filter's pulse response is zero at n = 0 |",
        "| a pole at z = 0 | no continuous pole samples to it |",
        "| a real pole on the negative axis | log(z) is complex there and has no conjugate partner, so "
        "no real filter of the same order exists |",
        "| a pulse that runs past T (a delayed NRZ pulse) | it needs a split pulse, which is not built |",
        "",
        "Poles that have no form in radicals are found to 30 digits, and the filter then has decimal "
        "coefficients. Exact results are tidied only when the poles and edges give square roots and small "
        "roots of unity, so a pulse edge at T/20 gives a correct but untidy exact filter.",
        "",
        "## How the comparison is made",
        "",
        "Each recomputed form is first checked against the output of the transform (or, for (21), "
        "against the node equations of the biquad in `mesta/loop/biquad.py`). It is then compared with "
        f"the printed form at {POINTS} fixed sample points of every free symbol (s, s_k, T, ω, the "
        f"conductances) at 30 digits, and agrees when every point agrees to {EXACT:g}. Printed decimals "
        "are held to their printed precision instead: 2e-4 for 2.414 in Table I, 1e-5 for (15), "
        "and half a unit of the last digit for the signal gain. The general column of Table I is "
        f"compared at θ = {theta_list()}.",
        "",
        "## Disagreements",
        "",
        "| where | printed | recomputed | difference | likely cause |",
        "|---|---|---|---|---|",
    ]
    for item in differing:
        lines.append(f"| {item.where} | {show(item.printed)} | {show(item.recomputed)} | "
                     f"{item.difference} | {item.cause} |")

    lines += [
        "",
        "### Where the conversion of the text is the likely cause",
        "",
        "The sentence after (8) says that the term has repeated poles and a numerator with an s term "
        "and a constant term. As converted, (8) has no pole at all, and in (13) and (14) only the s "
        "term keeps its 1/(s - s_k)^2 while the constant has none. The converted fractions stand side "
        "by side where the paper's layout presumably placed them over one denominator, so the missing "
        "pole is taken as a loss in the conversion. Read over (s - s_k)^2, every coefficient agrees at "
        "T = 1.",
        "",
        "In (14), the recomputed constant is 0.5 s_k^2 times the common factor, in the same place "
        "where (8) and (13) print s_k^2. The printed \"0.54\" starts with the same digits and has no "
        "s_k, so it is taken as \"0.5 s_k^2\" garbled by the conversion.",
        "",
        "Nothing in the text tells whether the other disagreements come from the paper or from the "
        "conversion. The missing 1/T of the s terms of (8), (13) and (14) makes them inconsistent in "
        "units unless T = 1, while (10), (15) and the example after (8) carry T correctly.",
        "",
        "## Checked and in agreement",
        "",
        "| where | printed | note |",
        "|---|---|---|",
    ]
    for item in agreeing:
        note = f"exact form {show(item.recomputed)}" if item.recomputed else ""
        lines.append(f"| {item.where} | {show(item.printed)} | {note} |")

    lines += [
        "",
        "## Loop sign of Table I",
        "",
        "The noise transfer function of (17) is NTF(z) = 1/(1 - H(z)). The bandpass columns of Table I "
        "follow it, while the lowpass columns give the customary noise shaping only as 1/(1 + H(z)). "
        "The transform itself does not depend on the loop sign, but you must negate the lowpass H(z) "
        "of the table before you use it with (17).",
        "",
        "| column | 1/(1 - H(z)) | 1/(1 + H(z)) |",
        "|---|---|---|",
    ]
    for name, minus, plus in loop_sign_note():
        lines.append(f"| {name} | `{_plain(minus)}` | `{_plain(plus)}` |")

    lines += [
        "",
        "## The biquad of Section IV",
        "",
        "The node equations of the biquad (Mesta architecture, section \"The modulator\") use magnitudes, "
        "with the losses g_1 at X and g_2 at W. They give",
        "",
        f"    W/U = {NODE_FORM}",
        "",
        "With g_1 = g_of + g_ob0, g_2 = g_ox + g_ob1 + g_oQ, g_Q = g_mQ and the paper's signed g_mb1 in "
        "place of -g_mb1, this is the recomputed (21) above. The recomputation confirms the statement of "
        "the architecture that the printed (21) differs in the signs of its constant term. With "
        "Gm = w0 C, g_mb0 = g_mb1 = Gm/2 and no losses, W/U is the filter of (16) at w0 = π/(2T).",
        "",
        "## Signal gain at f0",
        "",
        "Equation (18) gives the signal response of the continuous-time loop as F_aa(ω) = "
        "G(jω)/H(exp(jωT)). With G(s) the filter of (16) and H(z) = z^-2/(1 + z^-2), the pole of G "
        "and the zero of 1/H meet at ω = π/(2T). The limit, taken by sympy on the real and imaginary "
        "parts, is",
        "",
        f"    F_aa(π/(2T)) = {_plain(limit)},   abs(F_aa(π/(2T))) = {_plain(gain)} = "
        f"{float(gain):.10f} ({decibels:.4f} dB),",
        "",
        "which equals π/(2√2). Evaluated at ω = (π/(2T))(1 ± 1e-4) and (1 ± 1e-7), the magnitude stays "
        f"within {worst:.1e} of it. The continuous-time modulator therefore passes a tone at f0 with a "
        f"gain of {float(gain):.3f} ({decibels:.2f} dB) and a phase of {phase:.0f} degrees against the "
        "discrete-time loop.",
        "",
    ]
    return "\n".join(lines)


def _plain(expression):
    text = sp.sstr(expression).replace("**", "^").replace("*", " ")
    return text.replace("pi", "π").replace("sqrt(2)", "√2").replace(" I", " j")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Recompute the printed loop coefficients")
    parser.add_argument("--output", type=Path, default=DOCUMENT)
    parser.add_argument("--check", action="store_true", help="compare with the committed file instead")
    arguments = parser.parse_args(argv)

    print("recomputing the printed coefficients", flush=True)
    text = render()
    return write_or_check(arguments.output, text, arguments.check, COMMAND, "")


if __name__ == "__main__":
    sys.exit(main())
