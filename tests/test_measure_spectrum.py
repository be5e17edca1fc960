"""Coherent FFT and SNR tests"""
import math

import numpy as np
import pytest

from mesta.measure import spectrum
from mesta.measure.spectrum import SnrReading, SpectrumError, band_bins, best_of, bin_of, bitstream_snr, snr

POINTS = spectrum.POINTS
TONE = 513


def synthetic(tone_power, noise_power_per_bin, tone_bin=TONE, seed=0, points=POINTS):
    """Coherent tone plus white noise of exactly equal power in every bin"""
    generator = np.random.default_rng(seed)
    spectrum_half = np.zeros(points // 2 + 1, dtype=complex)
    phases = generator.uniform(0, 2 * np.pi, points // 2 - 1)
    spectrum_half[1:points // 2] = math.sqrt(noise_power_per_bin) * np.exp(1j * phases)
    spectrum_half[tone_bin] = math.sqrt(tone_power) * np.exp(1j * 0.4)
    return np.fft.irfft(spectrum_half, n=points)


def reading(record, **options):
    values = dict(tone_bin=TONE, level_dbfs=-6.0, seed=3)
    values.update(options)
    return snr(record, **values)


# band and bins

def test_band_bins_of_the_plan():
    assert band_bins() == (510, 511, 512, 513, 514)
    assert spectrum.frequency_of(510) == 24902343.75
    assert spectrum.frequency_of(514) == 25097656.25


def test_band_edge_on_a_bin_is_inside():
    spacing = spectrum.CLOCK_HZ / POINTS
    assert band_bins(bandwidth_hz=4 * spacing) == (510, 511, 512, 513, 514)
    assert band_bins(bandwidth_hz=4 * spacing * (1 - 1e-6)) == (511, 512, 513)


def test_band_of_the_paper_set_up():
    bins = band_bins(8192, 80e6, 20e6, 1e6)
    assert (bins[0], bins[-1], len(bins)) == (1997, 2099, 103)


@pytest.mark.parametrize("options", [dict(points=15), dict(points=2047), dict(bandwidth_hz=0.0),
                                     dict(centre_hz=49.95e6), dict(centre_hz=25.02e6, bandwidth_hz=1e3)])
def test_bad_band(options):
    with pytest.raises(SpectrumError):
        band_bins(**options)


def test_bin_of_a_coherent_tone():
    assert bin_of(spectrum.frequency_of(513)) == 513


@pytest.mark.parametrize("offset, refused", [(0.5e-6, False), (2e-6, True), (0.25, True)])
def test_bin_of_an_off_bin_tone(offset, refused):
    frequency = (513 + offset) * spectrum.CLOCK_HZ / POINTS
    if refused:
        with pytest.raises(SpectrumError, match="not coherent"):
            bin_of(frequency)
    else:
        assert bin_of(frequency) == 513


# SNR of a known record

def test_known_snr_rectangular():
    record = synthetic(tone_power=1e6, noise_power_per_bin=25.0)
    result = reading(record)
    expected = 10 * math.log10(1e6 / (4 * 25.0))
    print(f"SNR {result.snr_db:.12f} dB, expected {expected:.12f} dB")
    assert math.isclose(result.snr_db, expected, abs_tol=1e-9)
    assert result.noise_bins == (510, 511, 512, 514)
    assert (result.level_dbfs, result.tone_bin, result.seed, result.points) == (-6.0, TONE, 3, POINTS)


def test_known_snr_of_a_time_domain_tone():
    # tone of amplitude 0.5 and noise of variance 1e-4, flat over every bin
    index = np.arange(POINTS)
    tone = 0.5 * np.cos(2 * np.pi * TONE * index / POINTS + 0.3)
    noise = synthetic(tone_power=0.0, noise_power_per_bin=1e-4 * POINTS, seed=5)
    expected = 10 * math.log10((0.5 * POINTS / 2) ** 2 / (4 * 1e-4 * POINTS))
    assert math.isclose(reading(tone + noise).snr_db, expected, abs_tol=1e-9)


def test_hann_tone_fills_three_bins():
    index = np.arange(POINTS)
    tone = np.cos(2 * np.pi * TONE * index / POINTS)
    with pytest.raises(SpectrumError, match="no noise"):
        reading(tone, window="hann")
    assert reading(tone + 1e-3 * np.cos(2 * np.pi * 510 * index / POINTS), window="hann").snr_db > 50


def test_hann_noise_is_scaled_to_the_band():
    record = synthetic(tone_power=1e6, noise_power_per_bin=25.0)
    hann = reading(record, window="hann")
    assert hann.noise_bins == (510, 511)
    assert abs(hann.snr_db - reading(record).snr_db) < 3.0


def shaped_records(count=300, sigma=0.3, amplitude=0.5):
    """Coherent tone plus white noise shaped by 1 + z^-2, and the SNR without leakage"""
    generator = np.random.default_rng(0)
    index = np.arange(POINTS)
    tone = amplitude * np.cos(2 * np.pi * TONE * index / POINTS + 0.2)
    records = []
    for _ in range(count):
        white = generator.normal(0.0, sigma, POINTS + 2)
        records.append(tone + white[2:] + white[:-2])
    shaping = np.abs(1 + np.exp(-4j * np.pi * np.arange(POINTS // 2 + 1) / POINTS)) ** 2
    noise = sum(POINTS * sigma ** 2 * shaping[index] for index in (510, 511, 512, 514))
    return records, 10 * math.log10((amplitude * POINTS / 2) ** 2 / noise)


def mean_snr(records, window):
    signal = noise = 0.0
    for record in records:
        result = reading(record, window=window, require_peak=False)
        signal += result.signal_power
        noise += result.noise_power
    return 10 * math.log10(signal / noise)


def test_hann_window_reads_shaped_noise():
    records, expected = shaped_records()
    measured = mean_snr(records, "hann")
    print(f"Hann {measured:.2f} dB, without leakage {expected:.2f} dB")
    assert abs(measured - expected) < 1.5


@pytest.mark.xfail(strict=True, reason="leakage of the shaped out-of-band noise sets the in-band floor of the"
                                         " rectangular window, which reads about 14 dB low here")
def test_rectangular_window_reads_shaped_noise():
    records, expected = shaped_records()
    measured = mean_snr(records, "rectangular")
    print(f"rectangular {measured:.2f} dB, without leakage {expected:.2f} dB")
    assert abs(measured - expected) < 1.5


def test_unknown_window():
    with pytest.raises(SpectrumError):
        reading(synthetic(1e6, 25.0), window="kaiser")


# tones that must be refused

def test_tone_at_another_bin_is_refused():
    record = synthetic(tone_power=1e6, noise_power_per_bin=25.0, tone_bin=511)
    with pytest.raises(SpectrumError, match="largest in-band bin is 511"):
        reading(record)


def test_half_bin_off_tone_is_refused():
    index = np.arange(POINTS)
    record = np.cos(2 * np.pi * 511.5 * index / POINTS) + 1e-3 * np.cos(2 * np.pi * 514 * index / POINTS)
    with pytest.raises(SpectrumError):
        reading(record)


@pytest.mark.xfail(strict=True, reason="a tone a quarter bin off its stated bin still peaks there, so"
                                         " the record check cannot see it; only bin_of on the stated"
                                         " frequency refuses it")
def test_quarter_bin_off_tone_is_refused():
    index = np.arange(POINTS)
    record = np.cos(2 * np.pi * 513.25 * index / POINTS)
    with pytest.raises(SpectrumError):
        reading(record)


@pytest.mark.parametrize("tone_bin", [509, 515, 100])
def test_tone_outside_the_band_is_refused(tone_bin):
    record = synthetic(tone_power=1e6, noise_power_per_bin=25.0, tone_bin=tone_bin)
    with pytest.raises(SpectrumError, match="outside the band"):
        reading(record, tone_bin=tone_bin)


def test_buried_tone_is_read_when_asked():
    record = synthetic(tone_power=1.0, noise_power_per_bin=25.0)
    with pytest.raises(SpectrumError):
        reading(record)
    assert reading(record, require_peak=False).snr_db < 0


# records that must be refused

@pytest.mark.parametrize("record", [[], np.ones(POINTS - 1), np.ones(POINTS + 1), np.ones((2, POINTS))],
                         ids=["empty", "short", "long", "two_dimensional"])
def test_wrong_length_or_shape(record):
    with pytest.raises(SpectrumError):
        reading(record)


@pytest.mark.parametrize("damage", [float("nan"), float("inf")])
def test_nan_or_infinite_samples(damage):
    record = synthetic(1e6, 25.0)
    record[100] = damage
    with pytest.raises(SpectrumError, match="NaN"):
        reading(record)


def test_text_record():
    with pytest.raises(SpectrumError):
        reading(["x"] * POINTS)


def _bits():
    generator = np.random.default_rng(1)
    index = np.arange(POINTS)
    return np.where(np.cos(2 * np.pi * TONE * index / POINTS) + generator.normal(0, 0.5, POINTS) > 0, 1, -1)


def test_bitstream_levels():
    bits = _bits()
    plus_minus = bitstream_snr(bits, tone_bin=TONE, level_dbfs=-6.0, seed=0)
    zero_one = bitstream_snr((bits + 1) // 2, tone_bin=TONE, level_dbfs=-6.0, seed=0)
    assert plus_minus.snr_db == zero_one.snr_db


@pytest.mark.parametrize("damage", [0.5, 2.0, float("nan")])
def test_garbled_bitstream(damage):
    bits = _bits().astype(float)
    bits[7] = damage
    with pytest.raises(SpectrumError):
        bitstream_snr(bits, tone_bin=TONE, level_dbfs=-6.0, seed=0)


@pytest.mark.parametrize("bits", [[], np.ones(16, dtype=int)], ids=["empty", "short"])
def test_empty_or_short_bitstream(bits):
    with pytest.raises(SpectrumError):
        bitstream_snr(bits, tone_bin=TONE, level_dbfs=-6.0, seed=0)


@pytest.mark.parametrize("options", [dict(tone_bin=513.0), dict(tone_bin=True), dict(level_dbfs=float("nan")),
                                     dict(seed=-1), dict(seed=1.5)])
def test_bad_labels(options):
    with pytest.raises(SpectrumError):
        reading(synthetic(1e6, 25.0), **options)


# best of several levels

def label(snr_db, level, tone_bin=TONE, seed=3):
    return SnrReading(snr_db, level, tone_bin, seed, 1.0, 1.0, (), POINTS, "rectangular")


UNEQUAL = [label(48.0, -12.0), label(55.5, -6.0), label(51.0, -3.0)]


@pytest.mark.parametrize("order", [UNEQUAL, UNEQUAL[::-1]], ids=["forward", "reverse"])
def test_best_of_unequal(order):
    best = best_of(order)
    assert (best.snr_db, best.level_dbfs, best.tone_bin, best.seed) == (55.5, -6.0, TONE, 3)
    assert len(best.readings) == 3


TIED = [label(52.0, -3.0), label(52.0, -12.0), label(50.0, -6.0)]


@pytest.mark.parametrize("order", [TIED, TIED[::-1]], ids=["forward", "reverse"])
def test_best_of_tie_goes_to_the_lower_level(order):
    assert best_of(order).level_dbfs == -12.0


def test_best_of_just_past_the_tie():
    near = [label(52.0, -12.0), label(52.0 + 2 * spectrum.TIE_DB, -3.0)]
    assert best_of(near).level_dbfs == -3.0
    assert best_of(near[::-1]).level_dbfs == -3.0


@pytest.mark.parametrize("readings", [
    [],
    [label(50.0, -6.0), label(51.0, -6.0)],
    [label(50.0, -6.0), label(51.0, -3.0, tone_bin=511)],
    [label(50.0, -6.0), label(51.0, -3.0, seed=4)],
    [label(float("nan"), -6.0), label(51.0, -3.0)],
    [label(50.0, -6.0), 51.0],
], ids=["empty", "same_level", "other_bin", "other_seed", "nan", "not_a_reading"])
def test_best_of_refuses(readings):
    with pytest.raises(SpectrumError):
        best_of(readings)
