# Coherent FFT and in-band SNR

import math
import numbers
from dataclasses import dataclass

import numpy as np

CLOCK_HZ = 100e6
CENTRE_HZ = CLOCK_HZ / 4
BANDWIDTH_HZ = 200e3
POINTS = 2048
WINDOWS = ("rectangular", "hann")

# a stated tone frequency may sit this far from a bin centre, in bins
BIN_TOLERANCE = 1e-6

# SNRs closer than this are a tie, and the lower level wins
TIE_DB = 1e-9

# in-band noise below this share of the record's power is rounding, not noise
NOISE_FLOOR = 1e-20


class SpectrumError(Exception):
    pass


@dataclass(frozen=True)
class SnrReading:
    snr_db: float
    level_dbfs: float
    tone_bin: int
    seed: int
    signal_power: float
    noise_power: float
    noise_bins: tuple
    points: int
    window: str


@dataclass(frozen=True)
class BestOf:
    snr_db: float
    level_dbfs: float
    tone_bin: int
    seed: int
    readings: tuple


def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise SpectrumError(f"{name} must be a positive finite number, got {value!r}")
    return float(value)


def _points(points):
    if isinstance(points, bool) or not isinstance(points, numbers.Integral) or points < 16 or points % 2:
        raise SpectrumError(f"points must be an even integer of at least 16, got {points!r}")
    return int(points)


# bins of the band

def band_bins(points=POINTS, clock_hz=CLOCK_HZ, centre_hz=CENTRE_HZ, bandwidth_hz=BANDWIDTH_HZ):
    """Bins whose centre frequency lies within centre +/- bandwidth/2, edges included"""
    points = _points(points)
    clock_hz = _positive(clock_hz, "clock_hz")
    centre_hz = _positive(centre_hz, "centre_hz")
    bandwidth_hz = _positive(bandwidth_hz, "bandwidth_hz")
    spacing = clock_hz / points
    half = bandwidth_hz / 2
    low = centre_hz - half
    high = centre_hz + half
    if low <= 0 or high >= clock_hz / 2:
        raise SpectrumError("the band must lie between DC and half the clock")
    slack = 1e-9 * spacing
    first = math.ceil((low - slack) / spacing)
    last = math.floor((high + slack) / spacing)
    bins = tuple(range(first, last + 1))
    if not bins:
        raise SpectrumError("no bin centre falls inside the band")
    return bins


def bin_of(frequency_hz, points=POINTS, clock_hz=CLOCK_HZ):
    """Bin of a coherent tone; a frequency off a bin centre is refused"""
    points = _points(points)
    clock_hz = _positive(clock_hz, "clock_hz")
    frequency_hz = _positive(frequency_hz, "frequency_hz")
    position = frequency_hz * points / clock_hz
    nearest = round(position)
    if abs(position - nearest) > BIN_TOLERANCE:
        raise SpectrumError(f"{frequency_hz} Hz is {position - nearest:+.4f} bin off bin {nearest}, not coherent")
    return int(nearest)


def frequency_of(tone_bin, points=POINTS, clock_hz=CLOCK_HZ):
    return tone_bin * _positive(clock_hz, "clock_hz") / _points(points)


# spectrum

def _record(samples, points):
    try:
        record = np.asarray(samples, dtype=float)
    except (TypeError, ValueError) as error:
        raise SpectrumError("the record is not numeric") from error
    if record.ndim != 1:
        raise SpectrumError(f"the record must be one-dimensional, got shape {record.shape}")
    if record.size != points:
        raise SpectrumError(f"the record holds {record.size} samples, {points} expected")
    if not np.all(np.isfinite(record)):
        raise SpectrumError("the record holds NaN or infinite samples")
    return record


def power_spectrum(record, window="rectangular"):
    if window not in WINDOWS:
        raise SpectrumError(f"window must be one of {WINDOWS}, got {window!r}")
    points = record.size
    if window == "hann":
        # periodic Hann, so a coherent tone falls into exactly three bins
        taper = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(points) / points)
        record = record * taper
    return np.abs(np.fft.rfft(record)) ** 2


def snr(samples, *, tone_bin, level_dbfs, seed, points=POINTS, clock_hz=CLOCK_HZ,
        centre_hz=CENTRE_HZ, bandwidth_hz=BANDWIDTH_HZ, window="rectangular", require_peak=True):
    """Tone power over the summed power of the other in-band bins

    With a Hann window the tone fills its own bin and both neighbours, so the
    noise of the bins left over is scaled up to the count of non-tone bins.
    With require_peak the tone bin must hold the most power in the band, which
    refuses a record whose tone sits at another bin than the one stated. A level
    sweep turns it off at low levels, where an idle tone at f0 can outgrow the
    signal.
    """
    points = _points(points)
    if isinstance(tone_bin, bool) or not isinstance(tone_bin, numbers.Integral):
        raise SpectrumError(f"tone_bin must be an integer, got {tone_bin!r}")
    if isinstance(level_dbfs, bool) or not isinstance(level_dbfs, numbers.Real) or not math.isfinite(level_dbfs):
        raise SpectrumError(f"level_dbfs must be finite, got {level_dbfs!r}")
    if isinstance(seed, bool) or not isinstance(seed, numbers.Integral) or seed < 0:
        raise SpectrumError(f"seed must be a non-negative integer, got {seed!r}")
    band = band_bins(points, clock_hz, centre_hz, bandwidth_hz)
    if tone_bin not in band:
        raise SpectrumError(f"tone bin {tone_bin} lies outside the band, bins {band[0]} to {band[-1]}")
    record = _record(samples, points)
    spectrum = power_spectrum(record, window)

    # the tone and, with a Hann window, its two neighbours carry the signal
    lobe = (tone_bin,) if window == "rectangular" else (tone_bin - 1, tone_bin, tone_bin + 1)
    noise_bins = tuple(index for index in band if index not in lobe)
    if not noise_bins:
        raise SpectrumError("no in-band bin is left for the noise")
    in_band = spectrum[list(band)]
    if require_peak and spectrum[tone_bin] < np.max(in_band):
        peak = band[int(np.argmax(in_band))]
        raise SpectrumError(f"the largest in-band bin is {peak}, not the tone bin {tone_bin}")
    signal_power = float(np.sum(spectrum[list(lobe)]))
    scale = (len(band) - 1) / len(noise_bins)
    noise_power = float(np.sum(spectrum[list(noise_bins)])) * scale
    if noise_power <= NOISE_FLOOR * float(np.sum(spectrum)):
        raise SpectrumError("no noise in the band, so the SNR is undefined")
    return SnrReading(
        snr_db=10 * math.log10(signal_power / noise_power),
        level_dbfs=float(level_dbfs),
        tone_bin=int(tone_bin),
        seed=int(seed),
        signal_power=signal_power,
        noise_power=noise_power,
        noise_bins=noise_bins,
        points=points,
        window=window,
    )


def bitstream_snr(bits, **options):
    """SNR of a one-bit record given as -1/+1 or 0/1"""
    try:
        record = np.asarray(bits, dtype=float)
    except (TypeError, ValueError) as error:
        raise SpectrumError("the bitstream is not numeric") from error
    if record.ndim != 1 or record.size == 0:
        raise SpectrumError("the bitstream must be a non-empty one-dimensional record")
    if not np.all(np.isfinite(record)):
        raise SpectrumError("the bitstream holds NaN or infinite samples")
    values = set(np.unique(record).tolist())
    if values <= {0.0, 1.0}:
        record = 2 * record - 1
    elif not values <= {-1.0, 1.0}:
        strange = sorted(values - {-1.0, 0.0, 1.0})[:3] or sorted(values)
        raise SpectrumError(f"the bitstream holds values other than -1/+1 or 0/1, e.g. {strange}")
    return snr(record, **options)


# best of several levels

def best_of(readings):
    """Greatest SNR over the levels of one tone bin and seed; a tie goes to the lower level"""
    readings = tuple(readings)
    if not readings:
        raise SpectrumError("no readings to pick from")
    for reading in readings:
        if not isinstance(reading, SnrReading):
            raise SpectrumError(f"not an SNR reading: {reading!r}")
        if not math.isfinite(reading.snr_db):
            raise SpectrumError(f"the reading at {reading.level_dbfs} dBFS has no finite SNR")
    if len({reading.tone_bin for reading in readings}) > 1 or len({reading.seed for reading in readings}) > 1:
        raise SpectrumError("the readings differ in tone bin or seed")
    levels = [reading.level_dbfs for reading in readings]
    if len(set(levels)) != len(levels):
        raise SpectrumError("two readings share one level")

    greatest = max(reading.snr_db for reading in readings)
    tied = [reading for reading in readings if reading.snr_db >= greatest - TIE_DB]
    best = min(tied, key=lambda reading: reading.level_dbfs)
    return BestOf(best.snr_db, best.level_dbfs, best.tone_bin, best.seed, readings)
