# Resonance of the loop filter from an AC run, and the trim search

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

TARGET_HZ = 25e6

# the fit uses the points within this ratio of the peak frequency
FIT_SPAN = 1.3

# a peak must stand this far above the response at both ends of the sweep
PEAK_RISE = 2.0

# f0 within this share of each other is a tie, and the lower code wins
TIE = 1e-9


class ResonanceError(Exception):
    pass


@dataclass(frozen=True)
class Resonance:
    f0_hz: float
    q: float
    peak_hz: float


def _response(frequencies, values):
    try:
        frequency = np.asarray(frequencies, dtype=float)
        value = np.asarray(values, dtype=complex)
    except (TypeError, ValueError) as error:
        raise ResonanceError("the AC result is not a list of numbers") from error
    if frequency.ndim != 1 or frequency.shape != value.shape:
        raise ResonanceError("frequencies and responses must be two lists of one length")
    if frequency.size < 5:
        raise ResonanceError(f"{frequency.size} points are too few for a fit")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(value))):
        raise ResonanceError("the AC result holds values that are not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ResonanceError("the frequencies must be positive and rising")
    return frequency, value


def read_ac(path, vector):
    """Frequencies and complex values of one vector from an ngspice wrdata file written with wr_singlescale
    and wr_vecnames"""
    path = Path(path)
    if not path.is_file():
        raise ResonanceError(f"ngspice wrote no AC result {path.name}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows or [word.lower() for word in rows[0]] != ["frequency", vector, vector]:
        raise ResonanceError(f"{path.name} does not begin with the columns frequency, {vector}, {vector}")
    try:
        table = np.array([[float(word) for word in row] for row in rows[1:]], dtype=float)
    except ValueError as error:
        raise ResonanceError(f"{path.name} holds a value that is not a number: {error}") from None
    if table.ndim != 2 or table.shape[0] == 0 or table.shape[1] != 3:
        raise ResonanceError(f"{path.name} is not a table of three columns")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def fit(frequencies, values):
    """f0 and Q of the second-order denominator that fits the response around its peak.

    The response is taken as (b1 s + b0) / (s^2 + a1 s + a0), which covers the bandpass with the zero of
    the loop filter, and the fit is linear in its four coefficients (Levy's method). Q = w0 / a1 keeps its
    sign, so poles in the right half-plane read negative.
    """
    frequency, value = _response(frequencies, values)
    magnitude = np.abs(value)
    peak = int(np.argmax(magnitude))
    if magnitude[peak] < PEAK_RISE * max(magnitude[0], magnitude[-1]):
        raise ResonanceError("the response has no peak inside the sweep")
    near = (frequency >= frequency[peak] / FIT_SPAN) & (frequency <= frequency[peak] * FIT_SPAN)
    if np.count_nonzero(near) < 5:
        raise ResonanceError("too few points near the peak for a fit")

    # scale s by the peak so that the columns are of one size
    scale = 2 * math.pi * frequency[peak]
    s = 1j * 2 * math.pi * frequency[near] / scale
    h = value[near]
    columns = np.stack([s, np.ones_like(s), -s * h, -h], axis=1)
    rows = np.concatenate([columns.real, columns.imag])
    target = np.concatenate([(h * s * s).real, (h * s * s).imag])
    (b1, b0, a1, a0), *_ = np.linalg.lstsq(rows, target, rcond=None)
    if not (math.isfinite(a0) and math.isfinite(a1)) or a0 <= 0:
        raise ResonanceError("the fit found no resonance")
    w0 = math.sqrt(a0)
    q = w0 / a1 if a1 != 0 else math.inf
    return Resonance(w0 * scale / (2 * math.pi), q, float(frequency[peak]))


def best_code(f0_by_code, target_hz=TARGET_HZ):
    """The trim code whose f0 lies nearest the target; of two equally near, the lower code."""
    if not f0_by_code:
        raise ResonanceError("no code was run")
    for code, f0 in f0_by_code.items():
        if isinstance(code, bool) or not isinstance(code, int) or code < 0:
            raise ResonanceError(f"code {code!r} is not a trim code")
        if not (isinstance(f0, (int, float)) and math.isfinite(f0) and f0 > 0):
            raise ResonanceError(f"f0 {f0!r} of code {code} is not a frequency")
    ranked = sorted(f0_by_code, key=lambda code: (round(abs(f0_by_code[code] / target_hz - 1) / TIE), code))
    return ranked[0]


def best_q_code(q_by_code, target):
    """The Q-trim code of the search: the lowest code whose Q reaches the target, so that the Q cell keeps the
    most damping that still does; where none reaches it, the code of the highest positive Q (the lower code of
    two equal); where no Q is positive, the lowest code, whose Q cell pushes least past the loss."""
    if not q_by_code:
        raise ResonanceError("no Q code was run")
    if not (isinstance(target, (int, float)) and math.isfinite(target) and target > 0):
        raise ResonanceError(f"Q target {target!r} is not a positive number")
    for code, q in q_by_code.items():
        if isinstance(code, bool) or not isinstance(code, int) or code < 0:
            raise ResonanceError(f"code {code!r} is not a Q code")
        if not (isinstance(q, (int, float)) and not math.isnan(q)):
            raise ResonanceError(f"Q {q!r} of code {code} is not a number")
    reaching = [code for code, q in q_by_code.items() if q >= target]
    if reaching:
        return min(reaching)
    positive = [code for code, q in q_by_code.items() if q > 0]
    if positive:
        return min(positive, key=lambda code: (-q_by_code[code], code))
    return min(q_by_code)
