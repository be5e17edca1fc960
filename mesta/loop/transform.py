"""Pulse-invariant transform of the loop filter"""
from collections import Counter
from dataclasses import dataclass
from functools import lru_cache
import math

import numpy as np
import scipy.linalg
import scipy.signal
import sympy as sp

# The clock period is normalised to T = 1 throughout, so s is in rad per
# period. The filter for a period T is H(s T), and w0 = pi/2 is fs/4.
s = sp.Symbol("s")
z = sp.Symbol("z")
p = sp.Symbol("p")

PULSES = {
    "nrz": (sp.Integer(0), sp.Integer(1)),
    "rz": (sp.Integer(0), sp.Rational(1, 2)),
    "hz": (sp.Rational(1, 2), sp.Integer(1)),
}

SAMPLES = 64
TOLERANCE = 1e-9
DIGITS = 30


class TransformError(ValueError):
    pass


@dataclass(frozen=True)
class Pulse:
    start: sp.Expr
    stop: sp.Expr


@dataclass(frozen=True)
class Check:
    passed: bool
    worst: float
    index: int
    count: int
    tolerance: float


def pulse(spec):
    if isinstance(spec, Pulse):
        return spec

    if isinstance(spec, str):
        edges = PULSES.get(spec.strip().lower())
        if edges is None:
            raise TransformError(f"unknown pulse {spec!r}, expected nrz, rz, hz or a pair of edges")
        return Pulse(*edges)

    try:
        start, stop = spec
    except (TypeError, ValueError):
        raise TransformError(f"a pulse is a name or a pair of edges, not {spec!r}") from None
    start, stop = _edge(start), _edge(stop)
    if start < 0 or stop > 1 or start >= stop:
        raise TransformError(f"pulse edges {start}, {stop} must satisfy 0 <= start < stop <= T")
    return Pulse(start, stop)


def _edge(value):
    if isinstance(value, float):
        if not math.isfinite(value):
            raise TransformError(f"pulse edge {value} is not finite")
        value = sp.Rational(repr(value))
    try:
        edge = sp.sympify(value, strict=True)
    except (sp.SympifyError, TypeError):
        raise TransformError(f"pulse edge {value!r} is not a number") from None
    if not edge.is_number or not edge.is_real:
        raise TransformError(f"pulse edge {value!r} is not a real number")
    return edge


# single-pole map

def pulse_gain(edges):
    """a/c of c/(s - p) -> a/(z - e^p) for the pulse, as a function of p"""
    return sp.exp(p) * (sp.exp(-p * edges.start) - sp.exp(-p * edges.stop)) / p


def _gain_near_zero(edges, order):
    # g(p) is entire, and its Taylor polynomial has the same derivatives at
    # p = 0 up to the order needed, without the limit of 0/0
    series = sum(((-edges.start)**n - (-edges.stop)**n) * p**(n - 1) / math.factorial(n)
                 for n in range(1, order + 2))
    return sp.exp(p) * series


@lru_cache(maxsize=None)
def _images(edges, order, at_zero=False):
    """Coefficients of 1/(z - e^p)^i in the image of 1/(s - p)^j, j = 1..order.

    1/(s - p)^j is the (j - 1)th derivative in p of 1/(s - p) over (j - 1)!,
    which is the limit of j single poles moved together, so the image is the
    same derivative of the single-pole image g(p)/(z - e^p). With u = 1/(z - e^p)
    the rule is d(f u^i)/dp = f' u^i + i f e^p u^(i+1).
    """
    terms = {1: _gain_near_zero(edges, order) if at_zero else pulse_gain(edges)}
    columns = []
    for j in range(order):
        columns.append({power: term / math.factorial(j) for power, term in terms.items()})
        following = {}
        for power, term in terms.items():
            following[power] = following.get(power, 0) + sp.diff(term, p)
            following[power + 1] = following.get(power + 1, 0) + power * term * sp.exp(p)
        terms = following
    return tuple(columns)


def pole_matrix(edges, order, pole):
    columns = _images(edges, order, pole == 0)
    return sp.Matrix(order, order, lambda i, j: columns[j].get(i + 1, sp.Integer(0)).subs(p, pole))


@lru_cache(maxsize=None)
def _double_pole_term(edges):
    columns = _images(edges, 2)
    matrix = sp.Matrix(2, 2, lambda i, j: columns[j].get(i + 1, sp.Integer(0)))
    single, double = matrix.LUsolve(sp.Matrix([0, 1]))
    return single, double - single * p


def double_pole_term(spec):
    """(alpha, beta) of a'(alpha s + beta)/(s - p)^2, the image of a'/(z - e^p)^2"""
    return _double_pole_term(pulse(spec))


# z to s

def _expression(value, variable):
    try:
        expression = sp.sympify(value)
    except (sp.SympifyError, SyntaxError, TypeError, ValueError):
        raise TransformError(f"cannot read {value!r} as a transfer function") from None
    if not isinstance(expression, sp.Expr):
        raise TransformError(f"cannot read {value!r} as a transfer function")
    extra = expression.free_symbols - {variable}
    if extra:
        names = ", ".join(sorted(str(symbol) for symbol in extra))
        raise TransformError(f"transfer function has free symbols other than {variable}: {names}")
    return expression


def _rational(value, variable, reduce=True):
    expression = _expression(value, variable)
    numerator, denominator = sp.fraction(expression)
    if reduce or not (numerator.is_polynomial(variable) and denominator.is_polynomial(variable)):
        numerator, denominator = sp.fraction(sp.cancel(sp.together(expression)))
    numerator = _polynomial(numerator, variable)
    denominator = _polynomial(denominator, variable)
    if denominator.is_zero:
        raise TransformError("transfer function has a zero denominator")
    return numerator, denominator


def _polynomial(expression, variable):
    # Expanding the coefficients of a large filter costs minutes and is not needed.
    try:
        return sp.Poly(expression, variable, expand=False, domain="EX")
    except sp.PolynomialError:
        return sp.Poly(expression, variable)


def _check_pole(pole):
    value = complex(sp.N(pole, DIGITS))
    if pole.is_zero or abs(value) < 1e-25:
        raise TransformError("H(z) has a pole at z = 0, which no continuous filter samples to")
    on_axis = sp.im(pole).is_zero
    if on_axis is None:
        on_axis = abs(value.imag) <= 1e-25 * abs(value)
    if on_axis and value.real < 0:
        raise TransformError(
            f"H(z) has a real pole at z = {value.real:.6g} on the negative axis, "
            "where log(z) has no real-coefficient filter of the same order")


def _poles(denominator):
    poles = sp.roots(denominator)
    if sum(poles.values()) == denominator.degree():
        return poles

    # Poles without radicals are found to 30 digits on each square-free factor,
    # which keeps the multiplicities exact. The filter then has decimal coefficients.
    poles = Counter()
    try:
        for factor, order in sp.sqf_list(denominator)[1]:
            for pole in factor.nroots(n=DIGITS, maxsteps=200):
                poles[pole] += order
    except (sp.PolynomialError, sp.polys.polyerrors.NoConvergence) as error:
        raise TransformError(f"the poles of H(z) cannot be found: {error}") from None
    return dict(poles)


@lru_cache(maxsize=None)
def _z_to_s(hz, edges, digital_delays):
    numerator, denominator = _rational(hz * z**digital_delays, z)
    if numerator.is_zero:
        raise TransformError("H(z) is zero")
    if numerator.degree() >= denominator.degree():
        raise TransformError(
            f"H(z) keeps no delay for causality after {digital_delays} digital delay(s): "
            "the numerator degree in z must be below the denominator's")

    poles = _poles(denominator)

    lead = denominator.LC()
    terms = []
    factors = []
    for pole, order in poles.items():
        _check_pole(pole)

        # residues of 1/(z - pole)^i, i = 1..order
        rest = sp.Poly(denominator.as_expr() / lead, z).div(sp.Poly((z - pole)**order, z))[0]
        local = numerator.as_expr() / lead / rest.as_expr()
        residues = []
        for i in range(order, 0, -1):
            derivative = sp.diff(local, z, order - i)
            residues.append(derivative.subs(z, pole) / math.factorial(order - i))
        residues = sp.Matrix(residues[::-1])

        # s-domain coefficients of 1/(s - log pole)^j
        pole_s = sp.log(sp.Abs(pole)) + sp.I * sp.arg(pole)
        coefficients = pole_matrix(edges, order, pole_s).upper_triangular_solve(residues)
        terms.extend((coefficient, pole_s, j) for j, coefficient in enumerate(coefficients, start=1))
        factors.append((pole_s, order))

    return _real_filter(terms, factors)


def _product(factors, skip=None, power=0):
    """Coefficients, highest first, of the product of (s - pole)^order, one pole lowered by power"""
    result = [sp.Integer(1)]
    for pole, order in factors:
        for _ in range(order - (power if pole == skip else 0)):
            result = [sp.expand(high - pole * low) for high, low in zip(result + [0], [0] + result)]
    return result


def _real_filter(terms, factors):
    # Build N(s)/D(s) term by term, so that the residues are never expanded:
    # with nested radicals or odd pulse edges their expansion runs for minutes.
    denominator = _product(factors)
    numerator = [sp.Integer(0)] * (len(denominator) - 1)
    for coefficient, pole, power in terms:
        part = _product(factors, pole, power)
        offset = len(numerator) - len(part)
        for index, value in enumerate(part):
            numerator[offset + index] += coefficient * value

    parts = []
    for coefficients in (numerator, denominator):
        parts.append(sp.Add(*(_real(value) * s**k for k, value in enumerate(coefficients[::-1]))))
    return parts[0] / parts[1]


def _real(value):
    # drop the imaginary part that conjugate poles cancel, after checking it
    number = complex(sp.N(value, DIGITS))
    if abs(number.imag) > 1e-12 * max(1.0, abs(number)):
        raise TransformError("H(z) has complex poles without their conjugates")
    if value.atoms(sp.Float):
        return sp.re(sp.N(value, DIGITS))
    if not _plain(value):
        return (value + sp.conjugate(value)) / 2

    # after expand_complex every imaginary term carries I as a factor
    terms = sp.Add.make_args(sp.expand(sp.expand_complex(sp.expand(value))))
    real = sp.expand(sp.radsimp(sp.Add(*(term for term in terms if not term.has(sp.I)))))
    if abs(complex(sp.N(real, DIGITS)) - number.real) > 1e-20 * max(1.0, abs(number)):
        return (value + sp.conjugate(value)) / 2
    return real


def _plain(expression):
    """True for polynomials in pi over square roots and small roots of unity.

    Only these are expanded into tidy real coefficients. Angles such as pi/40
    (a pulse edge at T/20) expand into nested radicals that take sympy minutes.
    """
    for function in expression.atoms(sp.Function):
        argument = function.args[0]
        if isinstance(function, sp.exp) and _small_root(argument / (sp.I * sp.pi)):
            continue
        if isinstance(function, sp.log) and argument.is_Rational:
            continue
        return False
    for power in expression.atoms(sp.Pow):
        if power.exp.is_Integer:
            continue
        if power.base == -1 and _small_root(power.exp):
            continue
        if power.base.is_Integer and power.base > 0 and power.exp.is_Rational and power.exp.q == 2:
            continue
        return False
    return True


def _small_root(exponent):
    return exponent.is_Rational and exponent.q in (1, 2, 3, 4, 6)


def z_to_s(hz, spec="nrz", digital_delays=0):
    """Continuous filter whose pulse response sampled at n T is h(n) of H(z).

    digital_delays of the z^-1 factors of H(z) stay in the digital path, and
    the filter realises the rest.
    """
    if isinstance(digital_delays, bool) or not isinstance(digital_delays, int) or digital_delays < 0:
        raise TransformError(f"digital delays must be a count, not {digital_delays!r}")
    hz = _expression(hz, z)
    edges = pulse(spec)
    hs = _z_to_s(hz, edges, digital_delays)

    # Check every result against its own sampled response. sympy's algebra is
    # not beyond error here (its limit() gave 0 for an RZ double pole at z = j).
    scale = max(1.0, float(np.max(np.abs(impulse_response(hz)))))
    check = inverse_check(hz, hs, edges, digital_delays, tolerance=TOLERANCE * scale)
    if not check.passed:
        raise TransformError(f"the filter misses h(n) of H(z) by {check.worst:.3g} at n = {check.index}")
    return hs


# numerical check

def _float_polynomial(polynomial):
    values = []
    for coefficient in polynomial.all_coeffs():
        value = complex(sp.N(coefficient, DIGITS))
        if abs(value.imag) > 1e-12 * max(1.0, abs(value)):
            raise TransformError(f"coefficient {coefficient} is not real")
        values.append(value.real)
    return np.array(values)


def impulse_response(hz, count=SAMPLES):
    """h(0) .. h(count) of H(z), by its difference equation"""
    numerator, denominator = _rational(hz, z)
    order = denominator.degree()
    if numerator.degree() > order:
        raise TransformError("H(z) is not causal")
    feed = _float_polynomial(numerator)
    feed = np.concatenate([np.zeros(order - numerator.degree()), feed])
    back = _float_polynomial(denominator)
    impulse = np.zeros(count + 1)
    impulse[0] = 1.0
    return scipy.signal.lfilter(feed, back, impulse)


def pulse_response(hs, spec="nrz", count=SAMPLES):
    """DAC-pulse response of H(s) at t = 0 .. count, from a state-space model"""
    edges = pulse(spec)
    start, stop = float(edges.start), float(edges.stop)
    numerator, denominator = _rational(hs, s, reduce=False)
    if numerator.degree() >= denominator.degree():
        raise TransformError("H(s) must be strictly proper")
    a, b, c, _ = scipy.signal.tf2ss(_float_polynomial(numerator), _float_polynomial(denominator))
    order = a.shape[0]

    # state at the trailing edge of the pulse, by the block exponential
    block = np.zeros((order + 1, order + 1))
    block[:order, :order] = a
    block[:order, order] = b[:, 0]
    state = scipy.linalg.expm(block * (stop - start))[:order, order]

    # step from t = 1 onwards one period at a time
    state = scipy.linalg.expm(a * (1 - stop)) @ state
    period = scipy.linalg.expm(a)
    response = np.zeros(count + 1)
    for n in range(1, count + 1):
        response[n] = (c @ state)[0]
        state = period @ state
    return response


def inverse_check(hz, hs, spec="nrz", digital_delays=0, count=SAMPLES, tolerance=TOLERANCE):
    """Compare h(n) of H(z) with the sampled pulse response of H(s), n = 0 .. count"""
    target = impulse_response(hz, count)
    sampled = pulse_response(hs, spec, count)
    delayed = np.zeros(count + 1)
    delayed[digital_delays:] = sampled[:count + 1 - digital_delays]
    error = np.abs(target - delayed)
    if not np.all(np.isfinite(error)):
        return Check(False, math.inf, int(np.argmin(np.isfinite(error))), count, tolerance)
    index = int(np.argmax(error))
    return Check(bool(error[index] <= tolerance), float(error[index]), index, count, tolerance)
