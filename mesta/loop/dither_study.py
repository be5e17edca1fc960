# Comparator dither against resonator Q

import argparse
import math
import numbers
import sys
from pathlib import Path

import numpy as np

from mesta import spice
from mesta.loop.modulator import Biquad, Tone
from mesta.measure import spectrum
from mesta.loop.page import write_or_check

REPOSITORY = Path(__file__).resolve().parents[2]
DOCUMENT = REPOSITORY / "doc" / "loop" / "dither_q.md"
COMMAND = "python3 -m mesta.loop.dither_study"
LIMITS = REPOSITORY / "signoff" / "bpdsm.limits.toml"

POINTS = spectrum.POINTS
TONE_BIN = 513
SETTLING = 256
SPREAD = 0.5
WINDOW = "hann"

QS = (17, 30, 60, 100)
DITHERS = (0.0, 0.2, 0.4, 0.6)
SEEDS = (1, 2, 3, 4)
WIDE_SEEDS = tuple(range(1, 33))
SMALL_LEVEL = -40.0
LEVELS = (-6.0, -3.0)
TONE_LIMITS = (0.8, 1.2)


class DitherStudyError(Exception):
    pass


def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise DitherStudyError(f"{name} must be a positive finite number, got {value!r}")
    return float(value)


def loop_for(q):
    return Biquad.from_q(q, q_cell_ratio=0.0)


# expected tone level

def signal_gain(loop, frequency):
    """|STF| at frequency (cycles a clock) with a comparator gain of one

    The loop sees W = G u + H y and decides y = W + e, so STF = G / (1 - H),
    with G the continuous response of the filter to the tone and H the
    sampled response to the NRZ DAC.
    """
    frequency = _positive(frequency, "frequency")
    if frequency >= 0.5:
        raise DitherStudyError(f"frequency must lie below half the clock, got {frequency}")
    matrix, input_column, _, output = loop._matrices()
    transition, early, late, _ = loop._discrete()
    omega = 2 * np.pi * frequency
    z = np.exp(1j * omega)
    identity = np.eye(matrix.shape[0])
    forward = output @ np.linalg.solve(1j * omega * identity - matrix, input_column)
    feedback = output @ np.linalg.solve(z * identity - transition, late + early / z)
    return float(abs(forward / (1.0 - feedback)))


def tone_ratio(bits, level_dbfs, gain, tone_bin=TONE_BIN):
    """Tone amplitude at its bin over the level times the signal gain, Hann window"""
    try:
        record = np.asarray(bits, dtype=float)
    except (TypeError, ValueError) as error:
        raise DitherStudyError("the record is not numeric") from error
    if record.shape != (POINTS,):
        raise DitherStudyError(f"the record must hold {POINTS} samples in one row, got shape {record.shape}")
    if not np.all(np.isfinite(record)):
        raise DitherStudyError("the record holds NaN or infinite samples")
    if isinstance(level_dbfs, bool) or not isinstance(level_dbfs, numbers.Real) or not math.isfinite(level_dbfs):
        raise DitherStudyError(f"level_dbfs must be finite, got {level_dbfs!r}")
    gain = _positive(gain, "gain")

    # a coherent tone of amplitude A gives A N / 4 at its bin under a periodic Hann window
    amplitude = 4.0 * math.sqrt(spectrum.power_spectrum(record, WINDOW)[tone_bin]) / POINTS
    return amplitude / (10.0 ** (level_dbfs / 20.0) * gain)


# binding row

def snr_floor(path=LIMITS):
    """Least SNR of the binding snr row of the limits file, in dB"""
    path = Path(path)
    try:
        table = spice.limits_table(path)
    except spice.SpiceError as error:
        raise DitherStudyError(str(error)) from error
    rows = [row for row in table.get("spec", []) if row.get("name") == "snr" and not row.get("stretch", False)]
    if len(rows) != 1 or "min" not in rows[0]:
        raise DitherStudyError(f"{path} holds no single binding snr row with a min")
    return _positive(rows[0]["min"], "the snr min")


# table

def summary(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise DitherStudyError("a summary needs a non-empty list of finite numbers")
    return dict(mean=float(np.mean(values)), least=float(np.min(values)), greatest=float(np.max(values)))


def peak_snr(row):
    """Greater of the mean SNRs of the levels, as the binding row reads a peak"""
    return max(summary(values)["mean"] for values in row["snr"].values())


def meets(row, floor, limits=TONE_LIMITS):
    """Every seed's small tone within the limits and the peak SNR at least the floor"""
    tone = summary(row["tone"])
    return limits[0] <= tone["least"] and tone["greatest"] <= limits[1] and peak_snr(row) >= floor


def pick(rows, floor, limits=TONE_LIMITS):
    """Least Q that meets the limits, with the least dither that does so there; None if no row does"""
    passing = [row for row in rows if meets(row, floor, limits)]
    if not passing:
        return None
    least_q = min(row["q"] for row in passing)
    return min((row for row in passing if row["q"] == least_q), key=lambda row: row["dither"])


# runs

def study(seeds, report):
    rows = []
    tones = [Tone.coherent(level, TONE_BIN, POINTS) for level in (SMALL_LEVEL, *LEVELS) for _ in seeds]
    for q in QS:
        loop = loop_for(q)
        gain = signal_gain(loop, TONE_BIN / POINTS)
        for dither in DITHERS:
            report(f"dither_study: Q = {q}, D = {dither:g} V_FS, {len(seeds)} seeds")

            # run on through a lock, so that a silent loop reads a tone of zero
            runs = loop.run_batch(tones, list(seeds) * (1 + len(LEVELS)), SETTLING + POINTS, history=False,
                                  stop_early=False, initial_spread=SPREAD, dither=dither)
            groups = [runs[index * len(seeds):(index + 1) * len(seeds)] for index in range(1 + len(LEVELS))]
            row = dict(q=q, dither=dither, gain=gain, snr={}, rectangular={})
            row["tone"] = [tone_ratio(run.bits[SETTLING:], SMALL_LEVEL, gain) for run in groups[0]]
            for level, group in zip(LEVELS, groups[1:]):
                for window, key in ((WINDOW, "snr"), ("rectangular", "rectangular")):
                    row[key][level] = [spectrum.bitstream_snr(run.bits[SETTLING:], tone_bin=TONE_BIN,
                                                              level_dbfs=level, seed=run.seed,
                                                              window=window).snr_db
                                       for run in group]
            rows.append(row)
    return rows


def collect(report=print):
    return dict(floor=snr_floor(), main=study(SEEDS, report), wide=study(WIDE_SEEDS, report))


# page

def _spread(values, digits):
    values = summary(values)
    return f"{values['mean']:.{digits}f} ({values['least']:.{digits}f} to {values['greatest']:.{digits}f})"


def _verdict(row, floor):
    return "yes" if meets(row, floor) else "no"


def _listed(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def _reading(rows, floor, seeds):
    chosen = pick(rows, floor)
    span = f"seeds {seeds[0]} to {seeds[-1]}"
    if chosen is None:
        return f"With {span} no Q of the study meets both limits at any dither."
    text = (f"With {span} the smallest Q that meets both is {chosen['q']}, with D = {chosen['dither']:g} V_FS."
            f" The tone then reads {_spread(chosen['tone'], 2)} of its level and the peak SNR is"
            f" {peak_snr(chosen):.1f} dB.")
    lower = [q for q in QS if q < chosen["q"]]
    if not lower:
        return text
    below = max(lower)
    failures = []
    for row in rows:
        if row["q"] != below or row["dither"] == 0:
            continue
        tone = summary(row["tone"])
        if not TONE_LIMITS[0] <= tone["least"] <= tone["greatest"] <= TONE_LIMITS[1]:
            failures.append(f"a tone of {tone['least']:.2f} to {tone['greatest']:.2f} at D = {row['dither']:g}")
        else:
            failures.append(f"a peak SNR of {peak_snr(row):.1f} dB at D = {row['dither']:g}")
    return text + f" At Q = {below} no dither meets both. It gives " + _listed(failures) + "."


def render(results, command=COMMAND):
    floor = results["floor"]
    band = spectrum.band_bins()
    lines = [
        f"<!-- generated by {command}; do not edit -->",
        "",
        "# Comparator dither against resonator Q",
        "",
        "A leaky second-order bandpass loop has a dead zone at the comparator that widens as Q falls, so a"
        " small tone can leave the loop locked at one level or alternating at fs/2, and the tone is lost."
        " Dither at the comparator input breaks the lock. This page runs the behavioural modulator over"
        " Q and dither amplitude D to find the least Q at which a -40 dBFS tone passes at its level while"
        " the peak SNR still meets the binding `snr` row."
        f" You regenerate this page with `{command}`, which takes about 10 seconds on one core.",
        "",
        "## Set-up",
        "",
        "| quantity | value |",
        "|---|---|",
        "| loop | Gm-C biquad of `mesta/loop/modulator.py`, integrated exactly between clock edges, NRZ DAC, no excess delay |",
        "| Q | equal node losses g1 = g2 = Gm/(2 Q), no Q cell, no noise |",
        "| dither | uniform on +/-D V_FS, added to W at each decision and never to the state, one stream a seed |",
        f"| clock and record | 100 MHz, {POINTS} points after {SETTLING} clocks of settling, runs never stopped early |",
        f"| tones | bin {TONE_BIN} ({spectrum.frequency_of(TONE_BIN) / 1e6:.4f} MHz), one bin above f0,"
        f" at {SMALL_LEVEL:g}, {LEVELS[0]:g} and {LEVELS[1]:g} dBFS |",
        f"| initial states | X and W uniform within +/-{SPREAD} V_FS, from the seed |",
        f"| band | bins {band[0]} to {band[-1]} |",
        f"| binding row | peak SNR of at least {floor:g} dB, the greater of the {LEVELS[0]:g} and {LEVELS[1]:g} dBFS means |",
        f"| small-tone limit | every seed within {TONE_LIMITS[0]:g} to {TONE_LIMITS[1]:g} of the expected level |",
        "",
        "The expected level of the small tone is its amplitude times the signal transfer of the loop at the"
        " tone, G/(1 - H) with a comparator gain of one. G is the continuous response of the filter to the"
        " tone and H the sampled response to the DAC. The transfer is pi/(2 sqrt 2) = 1.111 at f0 for the"
        " lossless loop and falls with Q, as listed below.",
        "",
        "| Q | " + " | ".join(str(row["q"]) for row in results["main"] if row["dither"] == DITHERS[0]) + " |",
        "|---|" + "---|" * len(QS),
        "| signal transfer at the tone | " + " | ".join(f"{row['gain']:.4f}" for row in results["main"]
                                                     if row["dither"] == DITHERS[0]) + " |",
        "",
        "## Window",
        "",
        "Every SNR and tone level on this page is read with the periodic Hann window of"
        " `mesta/measure/spectrum.py`. Dither makes the bitstream aperiodic, and the project's SNR statistics"
        " show that a rectangular window then lets the shaped out-of-band noise leak into the band and caps"
        " the reading near 46 to 50 dB. With the Hann window the tone fills bins 512 to 514, so the noise is"
        " read from bins 510 and 511 and scaled to four bins, and one reading scatters by several dB from"
        " seed to seed. The rectangular means are listed beside the Hann readings for comparison only.",
        "",
        f"## Results, seeds {SEEDS[0]} to {SEEDS[-1]}",
        "",
        f"Each cell gives the mean over the seeds and the range in parentheses. Tone is the {SMALL_LEVEL:g} dBFS"
        " tone at its bin over its expected level.",
        "",
        f"| Q | D (V_FS) | tone | SNR at {LEVELS[0]:g} dBFS (dB) | SNR at {LEVELS[1]:g} dBFS (dB) |"
        " rectangular, -6 / -3 dBFS (dB) | meets both |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in results["main"]:
        rectangular = " / ".join(f"{summary(row['rectangular'][level])['mean']:.1f}" for level in LEVELS)
        lines.append(f"| {row['q']} | {row['dither']:g} | {_spread(row['tone'], 2)} |"
                     f" {_spread(row['snr'][LEVELS[0]], 1)} | {_spread(row['snr'][LEVELS[1]], 1)} |"
                     f" {rectangular} | {_verdict(row, floor)} |")

    lines += [
        "",
        f"## The same grid over seeds {WIDE_SEEDS[0]} to {WIDE_SEEDS[-1]}",
        "",
        "Four seeds leave the range of the tone and of the SNR uncertain, so the grid is repeated over"
        f" {len(WIDE_SEEDS)} seeds, with the same limits.",
        "",
        f"| Q | D (V_FS) | tone | SNR at {LEVELS[0]:g} dBFS (dB) | SNR at {LEVELS[1]:g} dBFS (dB) | meets both |",
        "|---|---|---|---|---|---|",
    ]
    for row in results["wide"]:
        lines.append(f"| {row['q']} | {row['dither']:g} | {_spread(row['tone'], 2)} |"
                     f" {_spread(row['snr'][LEVELS[0]], 1)} | {_spread(row['snr'][LEVELS[1]], 1)} |"
                     f" {_verdict(row, floor)} |")

    main = results["main"]
    silent = [row["q"] for row in main if row["dither"] == 0 and summary(row["tone"])["greatest"] < 0.05]
    costs = []
    for q in QS:
        rows = [row for row in main if row["q"] == q]
        costs.append(f"{peak_snr(rows[0]) - peak_snr(rows[-1]):.1f} dB at Q = {q}")
    lines += [
        "",
        "## Reading",
        "",
        _reading(results["main"], floor, SEEDS),
        "",
        _reading(results["wide"], floor, WIDE_SEEDS),
        "",
    ]
    passing = [row for row in main if row["dither"] == 0 and row["q"] not in silent]
    if silent:
        text = ("Without dither every seed at Q = " + _listed([str(q) for q in silent])
                + " ends in a pattern that carries no small tone.")
        if passing:
            text += " At " + _listed([f"Q = {row['q']} the tone reads {summary(row['tone'])['mean']:.2f}"
                                      for row in passing]) + " of its level."
        lines += [text, ""]
    lines += [
        f"Dither costs SNR because the loop shapes it like quantisation noise. Going from D = 0 to"
        f" D = {DITHERS[-1]:g} V_FS lowers the peak SNR by " + _listed(costs) + ".",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Comparator dither against resonator Q")
    parser.add_argument("--output", type=Path, default=DOCUMENT)
    parser.add_argument("--check", action="store_true", help="compare with the committed file instead")
    arguments = parser.parse_args(argv)

    text = render(collect(report=lambda line: print(line, flush=True)))
    return write_or_check(arguments.output, text, arguments.check, COMMAND, "dither_study: ")


if __name__ == "__main__":
    sys.exit(main())
