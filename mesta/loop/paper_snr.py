# SNRs of Section II of the paper, second simulation

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mesta.loop.modulator import (RESONANCE, Biquad, DiscreteLoop, RationalLoop, Tone,
                                  impulse_response, nrz_numerator)
from mesta.measure import spectrum

REPOSITORY = Path(__file__).resolve().parents[2]
DOCUMENT = REPOSITORY / "doc" / "loop" / "paper_snr.md"
COMMAND = "python3 -m mesta.loop.paper_snr"

CLOCK_HZ = 80e6
CENTRE_HZ = 20e6
BANDWIDTH_HZ = 1e6
POINTS = 8192
TONE_BIN = 2053
SETTLING = 1024
SPREAD = 0.5
SEEDS = tuple(range(10))
LENGTHS = (8192, 16384, 32768, 65536)
LENGTH_SEEDS = tuple(range(4))
CENTRE_PHASES = (0.1, 0.5, 1.0, 1.3)
SWEEP_LEVELS = tuple(np.round(np.arange(-14.0, 0.01, 0.5), 2))
SWEEP_SEEDS = tuple(range(4))
ORDER_NAMES = {2: "second", 4: "fourth"}


@dataclass(frozen=True)
class Case:
    name: str
    order: int
    kind: str
    level_dbfs: float
    paper_snr_db: float

    def loop(self):
        if self.order == 2:
            return DiscreteLoop.second_order() if self.kind == "discrete" else Biquad()
        return DiscreteLoop.fourth_order() if self.kind == "discrete" else RationalLoop.fourth_order()


CASES = (
    Case("second-order discrete", 2, "discrete", -6.0, 41.68),
    Case("second-order continuous (16)", 2, "continuous", -6.9, 40.48),
    Case("fourth-order discrete (9)", 4, "discrete", -6.0, 55.25),
    Case("fourth-order continuous (10)", 4, "continuous", -6.9, 55.93),
)


def tone_bin_for(points):
    # keep the tone at 20.0488 MHz for every record length
    scaled = TONE_BIN * points / POINTS
    if scaled != int(scaled):
        raise ValueError(f"{points} points cannot hold the tone of bin {TONE_BIN} of {POINTS}")
    return int(scaled)


def readings(case, level, points, tone_bin, seeds, phase=0.0, windows=("hann", "rectangular")):
    """SNR of each seed and window; a stalled or overloaded run is an error"""
    tones = [Tone.coherent(level, tone_bin, points, phase=phase)] * len(seeds)
    runs = case.loop().run_batch(tones, list(seeds), SETTLING + points, history=False,
                                 initial_spread=SPREAD, stop_early=True)
    table = {window: [] for window in windows}
    for run in runs:
        if run.stop_clock is not None:
            raise RuntimeError(f"{case.name} at {level} dB, seed {run.seed}: loop stopped"
                               f" (stalled={run.stalled}, overloaded={run.overloaded})")
        for window in windows:
            reading = spectrum.bitstream_snr(
                run.bits[SETTLING:], tone_bin=tone_bin, level_dbfs=level, seed=run.seed,
                points=points, clock_hz=CLOCK_HZ, centre_hz=CENTRE_HZ, bandwidth_hz=BANDWIDTH_HZ,
                window=window)
            table[window].append(reading.snr_db)
    return {window: np.array(values) for window, values in table.items()}


def sweep(case, levels, seeds):
    """Mean SNR (Hann) against level; levels where a run stops are left out"""
    tones = [Tone.coherent(level, TONE_BIN, POINTS) for level in levels for _ in seeds]
    runs = case.loop().run_batch(tones, [seed for _ in levels for seed in seeds], SETTLING + POINTS,
                                 history=False, initial_spread=SPREAD)
    means = []
    for index, level in enumerate(levels):
        values = []
        for run in runs[index * len(seeds):(index + 1) * len(seeds)]:
            if run.stop_clock is not None:
                values = None
                break
            values.append(spectrum.bitstream_snr(
                run.bits[SETTLING:], tone_bin=TONE_BIN, level_dbfs=level, seed=run.seed,
                points=POINTS, clock_hz=CLOCK_HZ, centre_hz=CENTRE_HZ, bandwidth_hz=BANDWIDTH_HZ,
                window="hann", require_peak=False).snr_db)
        means.append(math.nan if values is None else float(np.mean(values)))
    return np.array(means)


def fourth_order_filters():
    denominator = np.polymul([1.0, 0.0, RESONANCE ** 2], [1.0, 0.0, RESONANCE ** 2])
    target = impulse_response([0, 0, 2, 0, 1], [1, 0, 2, 0, 1], 33)[1:]
    one_delay = nrz_numerator(target, denominator, delay=1)
    zero_delay = nrz_numerator(target, denominator, delay=0)
    pi = math.pi
    printed = np.array([pi / 2 - 0.25, 3 * pi ** 2 / 16 + pi / 4, pi ** 3 / 8 + pi ** 2 / 16,
                        0.75 * (pi / 2) ** 4])
    return printed, one_delay, zero_delay


def collect(seeds=SEEDS, lengths=LENGTHS, length_seeds=LENGTH_SEEDS, sweep_levels=SWEEP_LEVELS,
            sweep_seeds=SWEEP_SEEDS, phases=CENTRE_PHASES, report=print):
    results = {"main": {}, "lengths": {}, "centre": {}, "sweep": {}}
    for case in CASES:
        report(f"paper_snr: {case.name}, {len(seeds)} seeds at {POINTS} points")
        results["main"][case.name] = readings(case, case.level_dbfs, POINTS, TONE_BIN, seeds)
        for points in lengths:
            report(f"paper_snr: {case.name}, {points} points")
            results["lengths"][(case.name, points)] = readings(
                case, case.level_dbfs, points, tone_bin_for(points), length_seeds, windows=("hann",))["hann"]
        centre = []
        for phase in phases:
            centre.append(readings(case, case.level_dbfs, POINTS, POINTS // 4, (0,), phase=phase,
                                   windows=("hann",))["hann"][0])
        results["centre"][case.name] = np.array(centre)
        if sweep_levels:
            report(f"paper_snr: {case.name}, level sweep")
            results["sweep"][case.name] = sweep(case, sweep_levels, sweep_seeds)
    results["filters"] = fourth_order_filters()
    results["settings"] = dict(seeds=seeds, lengths=lengths, length_seeds=length_seeds,
                               sweep_levels=sweep_levels, sweep_seeds=sweep_seeds, phases=phases)
    return results


def _range(values):
    return f"{np.min(values):.2f} to {np.max(values):.2f}"


def render(results, command=COMMAND):
    settings = results["settings"]
    band = spectrum.band_bins(POINTS, CLOCK_HZ, CENTRE_HZ, BANDWIDTH_HZ)
    tone_hz = spectrum.frequency_of(TONE_BIN, POINTS, CLOCK_HZ)
    lines = [
        f"<!-- generated by {command}; do not edit -->",
        "",
        "# Paper SNRs against the behavioural modulator",
        "",
        "The behavioural modulator of `mesta/loop/modulator.py` is run on the four loops of"
        " Fig. 3 of the Shoaie and Snelgrove paper (Section II), and its SNRs are set beside the"
        " paper's. The discrete loops are equation (9) and the second-order bandpass column of"
        " Table I. The continuous loops are the biquad of equation (16) and the fourth-order"
        " NRZ filter of equation (10) with its one clock of digital delay ahead of the DAC,"
        " both integrated exactly between clock edges."
        f" You regenerate this page with `{command}`, which takes about one and a half minutes on one core.",
        "",
        "## Set-up",
        "",
        "The paper gives the clock (80 MHz, so f0 = 20 MHz), the 1 MHz band, the 20 MHz input"
        " and the input levels, but neither the FFT length, the window nor the exact tone"
        " frequency. The choices below were not adjusted to approach the paper's figures.",
        "",
        "| quantity | value |",
        "|---|---|",
        f"| record | {POINTS} points after {SETTLING} clocks of settling |",
        f"| window | Hann (periodic), the window of the paper's own measured spectra (Section V) |",
        f"| tone | bin {TONE_BIN}, {tone_hz / 1e6:.4f} MHz, coherent |",
        f"| band | bins {band[0]} to {band[-1]} ({len(band)} bins), 19.5 to 20.5 MHz |",
        "| signal | the tone bin and its two neighbours |",
        "| noise | the other in-band bins, scaled to the count of non-tone bins |",
        "| level | amplitude relative to the DAC level: -6 dB discrete, -6.9 dB continuous |",
        f"| seeds | {len(settings['seeds'])} ({settings['seeds'][0]} to {settings['seeds'][-1]}),"
        f" each setting the initial states uniform within +/-{SPREAD} of the DAC level; no noise |",
        "",
        "A tone exactly at 20 MHz (bin N/4) is avoided for the main figures, because its"
        " samples repeat every four clocks and the one-bit loop then settles into a pattern"
        " whose SNR depends on the tone phase. That case is shown separately below.",
        "",
        "## Results",
        "",
        "| loop | level (dB) | paper SNR (dB) | mean SNR, Hann (dB) | range over seeds (dB) |"
        " difference (dB) | mean SNR, rectangular (dB) |",
        "|---|---|---|---|---|---|---|",
    ]
    for case in CASES:
        values = results["main"][case.name]
        hann = values["hann"]
        rectangular = values["rectangular"]
        lines.append(
            f"| {case.name} | {case.level_dbfs:g} | {case.paper_snr_db:.2f} | {np.mean(hann):.2f} |"
            f" {_range(hann)} | {np.mean(hann) - case.paper_snr_db:+.2f} | {np.mean(rectangular):.2f} |")

    main = results["main"]
    hann = {case.name: main[case.name]["hann"] for case in CASES}
    rectangular = {case.name: main[case.name]["rectangular"] for case in CASES}
    second, fourth = [case for case in CASES if case.order == 2], [case for case in CASES if case.order == 4]

    def overlap(first, other):
        return np.min(hann[first.name]) <= np.max(hann[other.name]) and np.min(hann[other.name]) <= np.max(hann[first.name])

    def between(case):
        low, high = sorted((np.mean(hann[case.name]), np.mean(rectangular[case.name])))
        return low <= case.paper_snr_db <= high

    lines.append("")
    for pair in (second, fourth):
        discrete, continuous = pair
        shift = np.mean(hann[continuous.name]) - np.mean(hann[discrete.name])
        paper_shift = continuous.paper_snr_db - discrete.paper_snr_db
        verdict = ("the seed ranges of the two loops overlap, so the difference is within the seed spread"
                   if overlap(discrete, continuous) else "the seed ranges of the two loops do not overlap")
        lines.append(
            f"For the {ORDER_NAMES[discrete.order]}-order pair"
            f" the continuous loop reads {shift:+.2f} dB against the discrete one (paper {paper_shift:+.2f} dB),"
            f" and {verdict}. Against the paper the discrete loop differs by"
            f" {np.mean(hann[discrete.name]) - discrete.paper_snr_db:+.2f} dB and the continuous loop by"
            f" {np.mean(hann[continuous.name]) - continuous.paper_snr_db:+.2f} dB.")
        lines.append("")
    inside = [case for case in fourth if between(case)]
    lines.append(
        "The fourth-order loop shapes its noise by (1 + z^-2)^2. With a rectangular window the"
        " out-of-band noise leaks into the band and sets the in-band floor, which lowers the readings"
        " and widens their spread (last column)."
        + (" The paper's fourth-order figures lie between the Hann and the rectangular means, which"
           " fits a leakage-limited FFT in the paper but does not prove one."
           if len(inside) == len(fourth) else
           " The paper's fourth-order figures do not lie between the Hann and the rectangular means"
           " for every loop, so leakage alone does not explain the difference."))
    # where the figures differ
    inside_range = [case.name for case in CASES
                    if np.min(hann[case.name]) <= case.paper_snr_db <= np.max(hann[case.name])]
    lines += ["", "## Where the figures differ", ""]
    paragraph = []
    if inside_range:
        paragraph.append("The paper's figures for the " + " and ".join(inside_range)
                         + " loops lie inside the seed range of this model, so those differences are seed scatter.")
    outside_range = [case for case in CASES if case.name not in inside_range]
    if outside_range:
        gaps = " and ".join(f"{np.mean(hann[case.name]) - case.paper_snr_db:+.1f} dB for the {case.name} loop"
                            for case in outside_range)
        paragraph.append(f"The others differ by more than the seed scatter, {gaps}.")
    length_means = {case.name: [np.mean(results["lengths"][(case.name, points)]) for points in settings["lengths"]]
                    for case in CASES}
    if settings["lengths"]:
        swing = max(np.ptp(values) for values in length_means.values())
        paragraph.append(f"The record length moves the mean by at most {swing:.1f} dB from {settings['lengths'][0]}"
                         f" to {settings['lengths'][-1]} points, so it does not explain a larger gap.")
    if results["sweep"] and -12.0 in settings["sweep_levels"]:
        at_minus_12 = {case.name: results["sweep"][case.name][list(settings["sweep_levels"]).index(-12.0)]
                       for case in CASES}
        paragraph.append(
            "A level scale 6 dB lower than assumed here would bring the fourth-order loops to"
            f" {at_minus_12[CASES[2].name]:.1f} and {at_minus_12[CASES[3].name]:.1f} dB at -12 dB, close to the paper,"
            f" but it would put the second-order loops at {at_minus_12[CASES[0].name]:.1f} and"
            f" {at_minus_12[CASES[1].name]:.1f} dB, well below it.")
    agree = overlap(*second) and overlap(*fourth)
    paragraph.append(
        "No single assumption about the paper's set-up closes every gap, so the differences are reported"
        " as found. What this model assumed is listed under Set-up."
        + (" Its discrete and continuous loops agree with each other within the seed spread, which is the"
           " result the paper uses the figures for." if agree else
           " Its discrete and continuous loops do not agree within the seed spread for every order."))
    lines.append(" ".join(paragraph))
    lines += [
        "",
        "## Spread over record length",
        "",
        f"Hann window, tone at {tone_hz / 1e6:.4f} MHz, mean and standard deviation over"
        f" {len(settings['length_seeds'])} seeds.",
        "",
        "| loop | " + " | ".join(f"{points} points" for points in settings["lengths"]) + " |",
        "|---|" + "---|" * len(settings["lengths"]),
    ]
    for case in CASES:
        cells = []
        for points in settings["lengths"]:
            values = results["lengths"][(case.name, points)]
            cells.append(f"{np.mean(values):.2f} +/- {np.std(values):.2f}")
        lines.append(f"| {case.name} | " + " | ".join(cells) + " |")

    lines += [
        "",
        "## Tone exactly at 20 MHz",
        "",
        f"Bin {POINTS // 4}, seed 0, Hann window, at the tone phases given (rad).",
        "",
        "| loop | " + " | ".join(f"phase {phase:g}" for phase in settings["phases"]) + " |",
        "|---|" + "---|" * len(settings["phases"]),
    ]
    for case in CASES:
        lines.append(f"| {case.name} | " + " | ".join(f"{value:.2f}" for value in results["centre"][case.name]) + " |")
    lines += [
        "",
        "The second-order loop moves by more than 10 dB with the phase alone, so a simulation"
        " at exactly fs/4 cannot be compared with the paper's second-order figures.",
    ]

    if results["sweep"]:
        levels = settings["sweep_levels"]
        lines += [
            "",
            "## SNR against level",
            "",
            f"Mean of {len(settings['sweep_seeds'])} seeds, Hann window. A level at which any run"
            " stopped (stalled or overloaded) is marked with a dash.",
            "",
            "| loop | peak SNR (dB) | at level (dB) | SNR at -12 dB | SNR at -6 dB | SNR at -3 dB |",
            "|---|---|---|---|---|---|",
        ]
        for case in CASES:
            means = results["sweep"][case.name]
            best = int(np.nanargmax(means))

            def at(level):
                if level not in levels:
                    return "not run"
                value = means[list(levels).index(level)]
                return "-" if math.isnan(value) else f"{value:.1f}"

            lines.append(f"| {case.name} | {means[best]:.1f} | {levels[best]:g} | {at(-12.0)} | {at(-6.0)} | {at(-3.0)} |")
        peaks = [levels[int(np.nanargmax(results["sweep"][case.name]))] for case in CASES]
        if min(peaks) > -6.0:
            remark = (" In this model every loop still gains SNR above the paper's levels and peaks at"
                      f" {min(peaks):g} to {max(peaks):g} dB, so the paper's levels are not the loops' peaks here.")
        else:
            remark = f" In this model the loops peak at {min(peaks):g} to {max(peaks):g} dB."
        lines += [
            "",
            "The paper calls its figures the maximum SNRs at the maximum input levels of Fig. 3." + remark,
        ]

    printed, one_delay, zero_delay = results["filters"]
    lines += [
        "",
        "## Fourth-order NRZ filter",
        "",
        "The numerator over (s^2 + w0^2)^2 (T = 1, w0 = pi/2) was solved so that the sampled NRZ"
        " pulse response equals h(n) of equation (9) for n = 1 to 32, with and without one clock"
        " of digital delay ahead of the DAC. Coefficients are listed from s^3 down to s^0.",
        "",
        "| numerator | s^3 | s^2 | s^1 | s^0 |",
        "|---|---|---|---|---|",
        "| equation (10) as printed | " + " | ".join(f"{value:.6f}" for value in printed) + " |",
        "| solved, one clock of delay | " + " | ".join(f"{value:.6f}" for value in one_delay) + " |",
        "| solved, no delay | " + " | ".join(f"{value:.6f}" for value in zero_delay) + " |",
        "",
        f"Equation (10) agrees with the one-delay solution to {np.max(np.abs(printed - one_delay)):.1e},"
        " which matches the paper's statement that (10) is the one-delay scheme. Read as a filter"
        " without the delay it would be wrong, and the loop of this page therefore carries the"
        " clock of delay.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Paper SNRs against the behavioural modulator")
    parser.add_argument("--output", type=Path, default=DOCUMENT)
    arguments = parser.parse_args(argv)
    results = collect(report=lambda text: print(text, flush=True))
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(render(results))
    print(f"paper_snr: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
