# Spread of the SNR reading of the mod bench

import argparse
import itertools
import math
import sys
from pathlib import Path

import numpy as np

from mesta.loop.modulator import Biquad, Tone
from mesta.measure import spectrum

REPOSITORY = Path(__file__).resolve().parents[2]
DOCUMENT = REPOSITORY / "doc" / "loop" / "snr_statistics.md"
COMMAND = "python3 -m mesta.loop.snr_statistics"

POINTS = spectrum.POINTS
TONE_BIN = 513
SETTLING = 256
SPREAD = 0.5
NOISE = 1e-7
BATCH = 6000

QS = (15, 30, 100)
DETUNES = (0.0, 0.01, 0.015)
LEVELS = (-12.0, -6.0, -3.0)
SEEDS = tuple(range(200))

WINDOW_QS = (None, 30)
WINDOW_NOISES = (0.0, 1e-7, 1e-6)
WINDOW_SEEDS = tuple(range(8))
WINDOW_SEGMENTS = 32

CURVE_LEVELS = tuple(float(level) for level in range(-40, 1))
CURVE_TOP = -3.0
CURVE_PAIRS = 100
FIRST_SET = 1000
SECOND_SET = 2000
AVERAGED_SEEDS = 4
LONG_POINTS = 8192
TOLERANCE_DB = 2.0

LOW_QS = (None, 100, 30, 15)
LOW_LEVELS = (-40.0, -35.0, -30.0, -25.0, -20.0)
LOW_SEEDS = tuple(range(50))


def loop_for(q, detune=0.0, noise=NOISE):
    options = dict(detune=detune)
    if noise > 0:
        options.update(noise_x=noise, noise_w=noise, full_scale=1.0)
    if q is None:
        return Biquad(**options)
    return Biquad.from_q(q, **options)


def label(q):
    return "ideal" if q is None else f"{q:g}"


def run_many(loop, tones, seeds, clocks):
    """run_batch in slices, so that large batches stay within memory"""
    runs = []
    for start in range(0, len(tones), BATCH):
        runs += loop.run_batch(tones[start:start + BATCH], seeds[start:start + BATCH], clocks,
                               history=False, initial_spread=SPREAD)
    return runs


def read(run, level, points=POINTS, tone_bin=TONE_BIN, window="rectangular", require_peak=True):
    """SNR in dB, or None when the run stopped or left no in-band noise to measure"""
    if run.stop_clock is not None:
        return None
    try:
        return spectrum.bitstream_snr(run.bits[SETTLING:], tone_bin=tone_bin, level_dbfs=level,
                                      seed=run.seed, points=points, window=window,
                                      require_peak=require_peak).snr_db
    except spectrum.SpectrumError as error:
        if "no noise" in str(error):
            return None
        raise


def summary(values):
    values = np.asarray(values, dtype=float)
    low, high = np.percentile(values, [5, 95])
    return dict(mean=float(np.mean(values)), std=float(np.std(values)), p5=float(low), p95=float(high))


def pair_share(values, tolerance=TOLERANCE_DB):
    values = np.asarray(values, dtype=float)
    differences = [abs(first - second) for first, second in itertools.combinations(values, 2)]
    return float(np.mean(np.array(differences) > tolerance))


# spread of one reading and of the best of three levels

def spread_study(report):
    rows = []
    for q, detune in itertools.product(QS, DETUNES):
        report(f"snr_statistics: spread at Q = {q}, detune {detune:.1%}")
        loop = loop_for(q, detune)
        tones = [Tone.coherent(level, TONE_BIN, POINTS) for level in LEVELS for _ in SEEDS]
        seeds = [seed for _ in LEVELS for seed in SEEDS]
        runs = run_many(loop, tones, seeds, SETTLING + POINTS)
        table = np.full((len(LEVELS), len(SEEDS)), np.nan)
        hann = np.full(len(SEEDS), np.nan)
        for index, run in enumerate(runs):
            level_index, seed_index = divmod(index, len(SEEDS))
            value = read(run, LEVELS[level_index])
            table[level_index, seed_index] = np.nan if value is None else value
            if LEVELS[level_index] == -6.0:
                value = read(run, -6.0, window="hann")
                hann[seed_index] = np.nan if value is None else value
        missing = int(np.sum(np.isnan(table)))
        complete = ~np.any(np.isnan(table), axis=0)
        best = []
        picks = {level: 0 for level in LEVELS}
        for seed_index in np.flatnonzero(complete):
            readings = [spectrum.SnrReading(float(table[level_index, seed_index]), level, TONE_BIN,
                                            SEEDS[seed_index], 0.0, 0.0, (), POINTS, "rectangular")
                        for level_index, level in enumerate(LEVELS)]
            chosen = spectrum.best_of(readings)
            best.append(chosen.snr_db)
            picks[chosen.level_dbfs] += 1
        single = table[LEVELS.index(-6.0)]
        single = single[~np.isnan(single)]
        rows.append(dict(
            q=q, detune=detune, missing=missing,
            single=summary(single), best=summary(best),
            single_pairs=pair_share(single), best_pairs=pair_share(best),
            levels={level: summary(table[index][~np.isnan(table[index])]) for index, level in enumerate(LEVELS)},
            picks=picks, hann=summary(hann[~np.isnan(hann)]),
        ))
    return rows


# rectangular window against a long record

def blackman_harris(length):
    index = np.arange(length)
    terms = (0.35875, 0.48829, 0.14128, 0.01168)
    return (terms[0] - terms[1] * np.cos(2 * np.pi * index / length)
            + terms[2] * np.cos(4 * np.pi * index / length) - terms[3] * np.cos(6 * np.pi * index / length))


def window_study(report):
    rows = []
    length = POINTS * WINDOW_SEGMENTS
    taper = blackman_harris(length)
    band = spectrum.band_bins()
    noise_bins = [index for index in band if index != TONE_BIN]
    lobe = [TONE_BIN - 1, TONE_BIN, TONE_BIN + 1]
    for q, noise in itertools.product(WINDOW_QS, WINDOW_NOISES):
        report(f"snr_statistics: window check at Q = {label(q)}, noise {noise:g}")
        loop = loop_for(q, noise=noise)
        tone = Tone.coherent(-6.0, TONE_BIN, POINTS)
        runs = loop.run_batch([tone] * len(WINDOW_SEEDS), list(WINDOW_SEEDS), SETTLING + length,
                              history=False, initial_spread=SPREAD)
        rectangular, hann, reference, signal = [], [], [], []
        outside = []
        for run in runs:
            if run.stop_clock is not None:
                raise RuntimeError(f"window check: run of seed {run.seed} stopped")
            bits = run.bits[SETTLING:].astype(float)

            # mean in-band noise of the 2048-point segments, in 2048-point bin units
            for segment in bits.reshape(WINDOW_SEGMENTS, POINTS):
                power = spectrum.power_spectrum(segment, "rectangular") / POINTS
                rectangular.append(np.sum(power[noise_bins]))
                signal.append(power[TONE_BIN])
                outside.append(np.sum(power[1:]) * 2 / POINTS - np.sum(power[list(band)]) * 2 / POINTS)
                power = spectrum.power_spectrum(segment, "hann") / (0.375 * POINTS)
                hann.append(np.sum(power[[index for index in band if index not in lobe]])
                            * (len(band) - 1) / (len(band) - len(lobe)))

            # the same bins from one long record with a Blackman-Harris window
            power = np.abs(np.fft.rfft(bits * taper)) ** 2 / np.sum(taper ** 2)
            position = np.arange(power.size) / WINDOW_SEGMENTS
            chosen = np.zeros(power.size, dtype=bool)
            for index in noise_bins:
                chosen |= (position >= index - 0.5) & (position < index + 0.5)
            reference.append(np.sum(power[chosen]) / WINDOW_SEGMENTS)
        floor = 8 * np.mean(outside) / POINTS
        rows.append(dict(
            q=q, noise=noise,
            signal=float(np.mean(signal)),
            rectangular=float(np.mean(rectangular)),
            hann=float(np.mean(hann)),
            reference=float(np.mean(reference)),
            floor=float(floor),
        ))
    return rows


# SNR against level

def sweep(loop, seeds, points=POINTS, averaged=1):
    """SNR against level of each seed set; None marks a level without a reading"""
    tone_bin = TONE_BIN * points // POINTS
    tones, seed_list = [], []
    for seed in seeds:
        for level in CURVE_LEVELS:
            for copy in range(averaged):
                tones.append(Tone.coherent(level, tone_bin, points))
                seed_list.append(seed * averaged + copy)
    runs = run_many(loop, tones, seed_list, SETTLING + points)
    curves = np.full((len(seeds), len(CURVE_LEVELS)), np.nan)
    position = 0
    for seed_index in range(len(seeds)):
        for level_index, level in enumerate(CURVE_LEVELS):
            signal = noise = 0.0
            valid = True
            for _ in range(averaged):
                run = runs[position]
                position += 1
                if run.stop_clock is not None:
                    valid = False
                    continue
                try:
                    reading = spectrum.bitstream_snr(run.bits[SETTLING:], tone_bin=tone_bin, level_dbfs=level,
                                                     seed=run.seed, points=points, require_peak=False)
                except spectrum.SpectrumError as error:
                    if "no noise" not in str(error):
                        raise
                    valid = False
                    continue
                signal += reading.signal_power
                noise += reading.noise_power
            if valid:
                curves[seed_index, level_index] = 10 * math.log10(signal / noise)
    return curves


def fit(levels, values):
    centre = float(np.mean(levels))
    slope, offset = np.polyfit(np.asarray(levels) - centre, values, 1)
    return offset, slope, centre


def compare(first, second):
    """Offset difference at the centre and largest difference of two fitted lines"""
    levels = np.array(CURVE_LEVELS)
    offsets, largest, slopes = [], [], []
    for curve_a, curve_b in zip(first, second):
        chosen = ~np.isnan(curve_a) & ~np.isnan(curve_b) & (levels <= CURVE_TOP)
        span = levels[chosen]
        if span.size < 5:
            raise RuntimeError("fewer than five levels with a reading in both runs")
        offset_a, slope_a, centre = fit(span, curve_a[chosen])
        offset_b, slope_b, _ = fit(span, curve_b[chosen])
        ends = np.array([span.min(), span.max()]) - centre
        offsets.append(offset_a - offset_b)
        slopes.append(slope_a - slope_b)
        largest.append(np.max(np.abs((offset_a - offset_b) + (slope_a - slope_b) * ends)))
    offsets, largest = np.abs(offsets), np.array(largest)
    return dict(
        offset_mean=float(np.mean(offsets)), offset_p95=float(np.percentile(offsets, 95)),
        offset_confidence=float(np.mean(offsets <= TOLERANCE_DB)),
        largest_mean=float(np.mean(largest)), largest_p95=float(np.percentile(largest, 95)),
        largest_confidence=float(np.mean(largest <= TOLERANCE_DB)),
        slope_std=float(np.std(slopes) / math.sqrt(2)),
    )


def curve_study(report):
    rows = []
    first_seeds = [FIRST_SET + index for index in range(CURVE_PAIRS)]
    second_seeds = [SECOND_SET + index for index in range(CURVE_PAIRS)]
    variants = [(q, "one 2048-point reading a level", POINTS, 1) for q in QS]
    variants += [(30, f"power mean of {AVERAGED_SEEDS} seeds a level", POINTS, AVERAGED_SEEDS),
                 (30, f"one {LONG_POINTS}-point reading a level", LONG_POINTS, 1)]
    for q, name, points, averaged in variants:
        report(f"snr_statistics: curves at Q = {q}, {name}")
        loop = loop_for(q)
        first = sweep(loop, first_seeds, points, averaged)
        second = sweep(loop, second_seeds, points, averaged)
        both = np.concatenate([first, second])
        working = [level for index, level in enumerate(CURVE_LEVELS) if not np.any(np.isnan(both[:, index]))]
        offsets = []
        slopes = []
        levels = np.array(CURVE_LEVELS)
        for curve in both:
            chosen = ~np.isnan(curve) & (levels <= CURVE_TOP)
            offset, slope, centre = fit(levels[chosen], curve[chosen])
            offsets.append(offset + slope * (-12.0 - centre))
            slopes.append(slope)
        rows.append(dict(q=q, name=name, points=points, averaged=averaged,
                         lowest=min(working) if working else None,
                         missing=int(np.sum(np.isnan(both))),
                         at_minus_12=summary(offsets), slope=summary(slopes),
                         comparison=compare(first, second)))
    return rows


# behaviour at low level

def low_level_study(report):
    rows = []
    seeds = list(LOW_SEEDS)
    for q in LOW_QS:
        for spread in (0.0, SPREAD):
            report(f"snr_statistics: low levels at Q = {label(q)}, initial spread {spread}")
            loop = loop_for(q)
            levels = list(LOW_LEVELS)
            tones = [Tone.coherent(level, TONE_BIN, POINTS) for level in levels for _ in seeds]
            runs = loop.run_batch(tones, seeds * len(levels), SETTLING + POINTS, history=False,
                                  initial_spread=spread)
            counts = {}
            for index, level in enumerate(levels):
                group = runs[index * len(seeds):(index + 1) * len(seeds)]
                stalled = sum(run.stalled for run in group)
                alternating = sum(1 for run in group if run.stop_clock is None
                                  and np.all(run.bits[-256:][1:] == -run.bits[-256:][:-1]))
                silent = sum(1 for run in group if read(run, level, require_peak=False) is None)
                counts[level] = (stalled, alternating, silent)
            rows.append(dict(q=q, spread=spread, counts=counts, seeds=len(seeds)))
    return rows


def collect(report=print):
    return dict(
        spread=spread_study(report),
        window=window_study(report),
        curves=curve_study(report),
        low=low_level_study(report),
    )


# document

def _db(value):
    return 10 * math.log10(value)


def render(results, command=COMMAND):
    band = spectrum.band_bins()
    lines = [
        f"<!-- generated by {command}; do not edit -->",
        "",
        "# SNR statistics of the mod bench reading",
        "",
        "The `mod` bench reads the SNR from one 2048-point coherent FFT of the bitstream, so only"
        " five bins fall inside the 200 kHz band. This page gives the spread of that reading, and"
        " of the best of three levels, from the behavioural model of the loop. It also gives the"
        " spread of the SNR-against-level curve that the Verilog-A comparison uses."
        f" You regenerate this page with `{command}`, which takes about one and a half minutes on one core.",
        "",
        "## Set-up",
        "",
        "| quantity | value |",
        "|---|---|",
        "| loop | Gm-C biquad of `mesta/loop/modulator.py`, integrated exactly between clock edges |",
        "| Q | set by equal node losses g1 = g2 with gQ = 0.5 (g1 + g2), so the zero moves with Q as in the circuit |",
        "| detune | every g/C scaled by (1 + detune), so f0 moves and Q stays |",
        f"| clock and record | 100 MHz, {POINTS} points after {SETTLING} clocks of settling |",
        f"| tone | bin {TONE_BIN} ({spectrum.frequency_of(TONE_BIN) / 1e6:.4f} MHz), one bin above f0, phase 0 |",
        f"| band | bins {band[0]} to {band[-1]}, the bins whose centres lie within 25 MHz +/- 100 kHz |",
        "| SNR | power of the tone bin over the summed power of the other four in-band bins, rectangular window |",
        f"| seeds | {len(SEEDS)} ({SEEDS[0]} to {SEEDS[-1]}) for the spread tables |",
        f"| what a seed sets | the initial X and W, uniform within +/-{SPREAD} V_FS, and the noise at X and W |",
        f"| noise | {NOISE:g} V_FS/sqrt(Hz) input-referred at X and at W (about 20 nV/sqrt(Hz) for V_FS = 0.2 V) |",
        "",
        "Bin 512 is f0 itself, and bins 510 and 514 are the last whose centres (24.902 and"
        " 25.098 MHz) lie inside the band. Bins 509 and 515 lie 146 kHz from f0.",
        "",
        "## One reading and the best of three levels",
        "",
        "One reading is taken at -6 dBFS. The best of three is the greatest SNR of -12, -6 and"
        " -3 dBFS at one seed, with a tie going to the lower level. The pair columns give the share"
        " of pairs of seeds whose readings differ by more than 2 dB.",
        "",
        "| Q | detune | one reading: mean | std | 5% | 95% | best of three: mean | std | 5% | 95% |"
        " pairs > 2 dB, one | pairs > 2 dB, best | runs without reading |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in results["spread"]:
        single, best = row["single"], row["best"]
        lines.append(
            f"| {row['q']} | {row['detune']:.1%} | {single['mean']:.1f} | {single['std']:.1f} | {single['p5']:.1f} |"
            f" {single['p95']:.1f} | {best['mean']:.1f} | {best['std']:.1f} | {best['p5']:.1f} | {best['p95']:.1f} |"
            f" {row['single_pairs']:.0%} | {row['best_pairs']:.0%} | {row['missing']} |")

    spread = results["spread"]
    single_std = [row["single"]["std"] for row in spread]
    best_std = [row["best"]["std"] for row in spread]
    single_pairs = [row["single_pairs"] for row in spread]
    best_pairs = [row["best_pairs"] for row in spread]
    lines += [
        "",
        f"One reading has a standard deviation of {min(single_std):.1f} to {max(single_std):.1f} dB, and"
        f" {min(single_pairs):.0%} to {max(single_pairs):.0%} of pairs differ by more than 2 dB."
        f" The best of three has {min(best_std):.1f} to {max(best_std):.1f} dB, and"
        f" {min(best_pairs):.0%} to {max(best_pairs):.0%} of pairs differ by more than 2 dB."
        " These figures replace the earlier estimates of 5 to 8 dB and 62 to 78%.",
        "",
        "The mean and standard deviation at each level, and how often each level gives the best"
        " of three, are below.",
        "",
        "| Q | detune | -12 dBFS | -6 dBFS | -3 dBFS | picked -12 / -6 / -3 | -6 dBFS, Hann window |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in spread:
        cells = [f"{row['levels'][level]['mean']:.1f} +/- {row['levels'][level]['std']:.1f}" for level in LEVELS]
        picks = " / ".join(str(row["picks"][level]) for level in LEVELS)
        hann = row["hann"]
        lines.append(f"| {row['q']} | {row['detune']:.1%} | " + " | ".join(cells)
                     + f" | {picks} | {hann['mean']:.1f} +/- {hann['std']:.1f} |")

    lines += [
        "",
        "## Window and leakage",
        "",
        "A rectangular window keeps a coherent tone in one bin, but its sidelobes fall by only"
        " 6 dB per octave while the shaped noise rises by 6 dB per octave away from f0. Leakage"
        " from the out-of-band noise then gives every in-band bin a floor of about 2/N of the"
        " out-of-band noise power, whatever the loop does in band. The table compares the mean"
        f" in-band noise of {WINDOW_SEGMENTS} successive 2048-point segments with the noise in the same"
        f" bins of one {POINTS * WINDOW_SEGMENTS}-point record under a Blackman-Harris window, at -6 dBFS"
        f" over {len(WINDOW_SEEDS)} seeds. Powers are in 2048-point bin units relative to the bitstream power,"
        " so the SNR is the tone column less a noise column.",
        "",
        "| Q | noise (V_FS/sqrt(Hz)) | tone (dB) | long record (dB) | rectangular (dB) | Hann (dB) |"
        " rectangular excess (dB) | leakage floor (dB) | SNR, long record | SNR, rectangular |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in results["window"]:
        lines.append(
            f"| {label(row['q'])} | {row['noise']:g} | {_db(row['signal']):.1f} | {_db(row['reference']):.1f} |"
            f" {_db(row['rectangular']):.1f} | {_db(row['hann']):.1f} |"
            f" {_db(row['rectangular'] / row['reference']):+.1f} | {_db(row['floor']):.1f} |"
            f" {_db(row['signal'] / row['reference']):.1f} | {_db(row['signal'] / row['rectangular']):.1f} |")
    window = results["window"]
    excess = {(row["q"], row["noise"]): _db(row["rectangular"] / row["reference"]) for row in window}
    hann_excess = {(row["q"], row["noise"]): _db(row["hann"] / row["reference"]) for row in window}
    quiet = [value for (q, noise), value in excess.items() if noise == 0.0]
    noisy = [value for (q, noise), value in excess.items() if noise > 0.0]
    cap = [_db(row["signal"] / row["floor"]) for row in window]
    paragraph = []
    if quiet:
        paragraph.append(
            "Without noise the bitstream repeats with the coherent tone, so the out-of-band noise falls on"
            " exact bins, and the rectangular window reads the long-record noise to within"
            f" {max(abs(value) for value in quiet):.1f} dB.")
    if noisy:
        paragraph.append(
            "Once noise breaks that repetition the leakage floor appears, and the rectangular reading"
            f" overstates the mean in-band noise by {min(noisy):.1f} to {max(noisy):.1f} dB in the table. The"
            " small noise of the spread tables is enough for this, so those tables include part of the floor.")
    paragraph.append(
        "The floor column is 4 x 2/N of the measured out-of-band power, and at -6 dBFS it caps the"
        f" rectangular SNR near {min(cap):.0f} to {max(cap):.0f} dB whatever the loop achieves in band."
        " Leakage from the out-of-band noise therefore sets the in-band floor of the rectangular window"
        " as soon as the loop carries noise, as the transistor-level bench will.")
    lines += [
        "",
        " ".join(paragraph),
        "",
        "The Hann window has sidelobes falling by 18 dB per octave and no leakage floor of this kind."
        f" Its readings differ from the long record by {min(hann_excess.values()):+.1f} to"
        f" {max(hann_excess.values()):+.1f} dB here. The tone fills bins 512 to 514, so only bins 510 and 511"
        " are left for the noise, and the window spreads every coherent spur into its two neighbours. The"
        " Q = 30 loop without noise puts a spur at bin 509, just outside the band, and the Hann window"
        " carries it into bin 510, so the Hann reading runs high there.",
        "",
        "## SNR-against-level curves",
        "",
        f"Each run sweeps {len(CURVE_LEVELS)} levels from {CURVE_LEVELS[0]:g} to {CURVE_LEVELS[-1]:g} dBFS in 1 dB"
        " steps with one seed for the whole sweep. A level gives no reading when the run stalls or when"
        " the band holds no noise power, which happens when the loop locks into a pattern at DC or at"
        " fs/2 (see the next section). The fitted curve is a straight line in level, SNR = a + b (L - Lc),"
        f" fitted by least squares over the levels with a reading from {CURVE_LEVELS[0]:g} up to {CURVE_TOP:g} dBFS,"
        " below the overload knee, with Lc the centre of those levels. Two runs of the same loop use the seed"
        f" sets {FIRST_SET} to {FIRST_SET + CURVE_PAIRS - 1} and {SECOND_SET} to {SECOND_SET + CURVE_PAIRS - 1},"
        f" one seed of each set per pair, so {CURVE_PAIRS} pairs are compared.",
        "",
        "Two statistics are given for a pair: the difference of the two lines at Lc (the offset), and the"
        " largest difference of the two lines over the fitted span. The confidence is the share of pairs"
        " within 2 dB.",
        "",
        "| Q | readings | lowest level read by every run (dBFS) | a at -12 dBFS: mean +/- std | slope b (dB/dB) |"
        " offset difference: mean | 95% | within 2 dB | largest difference: mean | 95% | within 2 dB |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in results["curves"]:
        comparison = row["comparison"]
        lowest = "none" if row["lowest"] is None else f"{row['lowest']:g}"
        lines.append(
            f"| {row['q']} | {row['name']} | {lowest} |"
            f" {row['at_minus_12']['mean']:.1f} +/- {row['at_minus_12']['std']:.1f} |"
            f" {row['slope']['mean']:.2f} +/- {row['slope']['std']:.2f} |"
            f" {comparison['offset_mean']:.2f} | {comparison['offset_p95']:.2f} | {comparison['offset_confidence']:.0%} |"
            f" {comparison['largest_mean']:.2f} | {comparison['largest_p95']:.2f} | {comparison['largest_confidence']:.0%} |")
    plain = [row for row in results["curves"] if row["averaged"] == 1 and row["points"] == POINTS]
    offset_confidence = [row["comparison"]["offset_confidence"] for row in plain]
    largest_confidence = [row["comparison"]["largest_confidence"] for row in plain]
    offset_p95 = [row["comparison"]["offset_p95"] for row in plain]
    largest_p95 = [row["comparison"]["largest_p95"] for row in plain]
    lines += [
        "",
        "With one 2048-point reading a level, two faithful models agree within 2 dB in offset with a"
        f" confidence of {min(offset_confidence):.0%} to {max(offset_confidence):.0%}, and over the whole fitted span"
        f" with {min(largest_confidence):.0%} to {max(largest_confidence):.0%}. A 95% confidence needs a tolerance"
        f" of {max(offset_p95):.1f} dB on the offset or {max(largest_p95):.1f} dB on the largest difference."
        " The slope carries most of the largest difference, because the ends of the span rest on few"
        " levels. Averaging several seeds a level or taking longer records narrows both figures, as the last"
        " two rows show for Q = 30.",
        "",
        "## Low levels",
        "",
        "The loop has two fixed patterns with no power in band. With the output held at +1 (or -1) the"
        " filter settles to W = +H(0) (or -H(0)), with H(0) close to 1/2, so the comparator keeps its"
        " decision, and the alternating pattern at fs/2 holds itself in the same way. A damped resonator"
        " lets the loop settle into either pattern when the input is small. The first sets the `stalled`"
        " flag, and the second toggles every clock and so passes a toggle count. The table counts the"
        f" runs of {results['low'][0]['seeds']} seeds that ended in each pattern, from initial states of zero"
        f" and from initial states within +/-{SPREAD} V_FS, both with the noise of the set-up. Each cell reads"
        " stalled / alternating / without in-band reading.",
        "",
        "| Q | initial states | " + " | ".join(f"{level:g} dBFS" for level in results["low"][0]["counts"]) + " |",
        "|---|---|" + "---|" * len(results["low"][0]["counts"]),
    ]
    for row in results["low"]:
        start = "zero" if row["spread"] == 0 else f"+/-{row['spread']} V_FS"
        cells = [" / ".join(str(value) for value in counts) for counts in row["counts"].values()]
        lines.append(f"| {label(row['q'])} | {start} | " + " | ".join(cells) + " |")
    lines += [
        "",
        "A run without in-band reading carries no signal. The `mod` bench's -40 dBFS toggle count"
        " cannot tell the alternating pattern from a working loop, so the check there should also"
        " require power at the tone bin.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNR statistics of the mod bench reading")
    parser.add_argument("--output", type=Path, default=DOCUMENT)
    arguments = parser.parse_args(argv)
    results = collect(report=lambda text: print(text, flush=True))
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(render(results))
    print(f"snr_statistics: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
