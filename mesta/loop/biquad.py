"""Node equations of the loop biquad"""
from dataclasses import dataclass
import math

import sympy as sp

from mesta.loop.transform import s

# magnitudes; the signs sit in the node equations
gmx, gmf, gq, gmb0, gmb1, g1, g2, c = sp.symbols("g_mx g_mf g_Q g_mb0 g_mb1 g_1 g_2 C", positive=True)
x, w, u = sp.symbols("X W U")

# output conductances of the paper's five cells, and its signed feed-in
g_of, g_ob0, g_ox, g_ob1, g_oQ, g_mQ = sp.symbols("g_of g_ob0 g_ox g_ob1 g_oQ g_mQ", positive=True)
gmb1_signed = sp.Symbol("g_mb1", real=True)

NAMES = {str(symbol): symbol for symbol in (gmx, gmf, gq, gmb0, gmb1, g1, g2, c)}


class BiquadError(ValueError):
    pass


@dataclass(frozen=True)
class Resonator:
    w0: float
    q: float
    damping: float

    @property
    def f0(self):
        return self.w0 / (2 * math.pi)


def node_equations():
    """C dX/dt and C dW/dt in the s domain, as expressions equal to zero"""
    return (
        sp.Eq(c * s * x, gmb0 * u - gmf * w - g1 * x),
        sp.Eq(c * s * w, gmx * x - gmb1 * u - (g2 - gq) * w),
    )


def transfer(values=None):
    """W/U of the node equations, with numbers put in for the named values"""
    solution = sp.solve(node_equations(), [x, w], dict=True)[0]
    ratio = sp.factor(sp.cancel(solution[w] / u), s)
    if values is None:
        return ratio

    substitutions = {}
    for name, value in values.items():
        if name not in NAMES:
            raise BiquadError(f"unknown biquad value {name!r}, expected one of {', '.join(NAMES)}")
        substitutions[NAMES[name]] = _number(name, value)
    return sp.cancel(ratio.subs(substitutions))


def ideal(w0=sp.pi / 2, capacitance=1):
    """Lossless values that realise the zero-delay NRZ filter at w0"""
    gm = w0 * capacitance
    return {"g_mx": gm, "g_mf": gm, "g_Q": 0, "g_mb0": gm / 2, "g_mb1": gm / 2,
            "g_1": 0, "g_2": 0, "C": capacitance}


def normalised(filter_expression, period):
    """The filter against s in rad per clock period"""
    return sp.cancel(filter_expression.subs(s, s / period))


def paper_form():
    """W/U in the paper's symbols: g_of and g_ob0 load X; g_ox, g_ob1 and g_oQ load W.

    The paper's g_mb1 carries its sign (g_mb1 = -Gm/2 for the filter of the
    zero-delay loop), the node equations use its magnitude.
    """
    return transfer().subs({
        g1: g_of + g_ob0,
        g2: g_ox + g_ob1 + g_oQ,
        gq: g_mQ,
        gmb1: -gmb1_signed,
    }, simultaneous=True)


def resonator(gm_x, gm_f, g_q, g_1, g_2, capacitance):
    """w0, Q and damping (1/Q) of the biquad poles from the component values"""
    values = {"g_mx": gm_x, "g_mf": gm_f, "g_Q": g_q, "g_1": g_1, "g_2": g_2, "C": capacitance}
    values = {name: float(_number(name, value)) for name, value in values.items()}
    for name in ("g_mx", "g_mf", "C"):
        if values[name] <= 0:
            raise BiquadError(f"{name} must be positive, got {values[name]}")
    for name in ("g_Q", "g_1", "g_2"):
        if values[name] < 0:
            raise BiquadError(f"{name} is a magnitude and cannot be negative, got {values[name]}")

    # denominator s^2 + a1 s + a0
    capacitance = values["C"]
    a1 = (values["g_1"] + values["g_2"] - values["g_Q"]) / capacitance
    a0 = (values["g_mx"] * values["g_mf"] + values["g_1"] * (values["g_2"] - values["g_Q"])) / capacitance**2
    if a0 <= 0:
        raise BiquadError("the poles are real: the losses outweigh gmx gmf, so there is no resonance")

    w0 = math.sqrt(a0)
    damping = a1 / w0
    q = math.copysign(math.inf, damping) if damping == 0 else 1 / damping
    return Resonator(w0, q, damping)


def _number(name, value):
    try:
        number = sp.sympify(value, strict=True)
    except (sp.SympifyError, TypeError):
        raise BiquadError(f"{name} = {value!r} is not a number") from None
    if not number.is_number or not number.is_finite or not number.is_real:
        raise BiquadError(f"{name} = {value!r} is not a finite real number")
    return number
