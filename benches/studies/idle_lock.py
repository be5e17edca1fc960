"""Idle lock of the discrete loop at small inputs

Run: python3 benches/studies/idle_lock.py
"""
import numpy as np

RECORD = 2048
LENGTH = 8192


def tone_level(record, tone_bin):
    """Amplitude of a sine that falls on tone_bin, from a Hann-windowed FFT."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or len(record) < 8 or not 0 < tone_bin < len(record) // 2:
        raise ValueError(f"no bin {tone_bin} in a record of shape {record.shape}")
    if not np.all(np.isfinite(record)):
        raise ValueError("record holds values that are not finite")
    spectrum = np.fft.rfft(record * np.hanning(len(record))) / (len(record) / 4)
    return abs(spectrum[tone_bin])


def run(q, level_db, seed=1):
    # resonator poles at radius exp(-w0 T / 2Q), w0 T = pi/2
    r2 = np.exp(-(np.pi / 2) / q)
    n = np.arange(LENGTH)
    tone_bin = RECORD // 4 + 1
    u = 10 ** (level_db / 20) * np.sin(2 * np.pi * tone_bin * n / RECORD)
    w = np.zeros(LENGTH)
    v = np.zeros(LENGTH)
    w[:2] = np.random.default_rng(seed).normal(0, 0.1, 2)
    v[:2] = np.where(w[:2] > 0, 1.0, -1.0)

    # H(z) = z^-2 / (1 + r^2 z^-2), the DAC adding with the input's sign
    for i in range(2, LENGTH):
        w[i] = -r2 * w[i - 2] + u[i - 2] + v[i - 2]
        v[i] = 1.0 if w[i] > 0 else -1.0

    record = v[-RECORD:]
    return tone_level(record, tone_bin), np.count_nonzero(np.diff(record))


if __name__ == "__main__":
    print("Q         level   tone/expected  toggles")
    for q in (15, 30, 100, 1e6):
        for level in (-40, -26, -12):
            tone, toggles = run(q, level)
            print(f"{q:<9g} {level:4d}    {tone / 10 ** (level / 20):6.3f}         {toggles:5d}")
