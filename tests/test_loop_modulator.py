"""Behavioural modulator tests"""
import json
import math
from pathlib import Path

import numpy as np
import pytest
import scipy.integrate
import scipy.linalg

from mesta.loop import modulator, paper_snr, snr_statistics
from mesta.loop.modulator import (SILENCE, Biquad, DiscreteLoop, ModulatorError, RationalLoop, Tone,
                                  load_curve, make_curve, nrz_numerator, pulse_response)
from mesta.measure import spectrum

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
HELD = Tone.coherent(-6.0, 1027, 4096, phase=0.3, held=True)
SETTLING = 256


def mean_snr(loop, level, seeds):
    tones = [Tone.coherent(level, 513, 2048)] * len(seeds)
    runs = loop.run_batch(tones, list(seeds), SETTLING + 2048, history=False, initial_spread=0.5)
    values = [spectrum.bitstream_snr(run.bits[SETTLING:], tone_bin=513, level_dbfs=level, seed=run.seed).snr_db
              for run in runs]
    return float(np.mean(values))


# pulse response and sign convention

@pytest.mark.parametrize("loop", [Biquad(), RationalLoop.second_order(), DiscreteLoop.second_order()],
                         ids=["biquad", "rational", "discrete"])
def test_nrz_pulse_response_at_w(loop):
    response = pulse_response(loop, 8)
    print("pulse response", np.round(response, 12))
    assert np.allclose(response, [0, 1, 0, -1, 0, 1, 0, -1], atol=1e-12)


def test_noise_transfer_is_one_plus_z2():
    # y(n) = u(n-2) + e(n) + e(n-2) with e = y - W holds exactly in the discrete loop
    run = DiscreteLoop.second_order().run(HELD, 512, seed=4, initial_spread=0.5)
    bits = run.bits.astype(float)
    error = bits - run.states[:, 1]
    source = HELD.samples(512)
    assert np.allclose(bits[2:], source[:-2] + error[2:] + error[:-2], atol=1e-12)


def test_damping_and_q():
    for q in (15, 30, 100):
        loop = Biquad.from_q(q)
        assert math.isclose(loop.q, q, rel_tol=1e-12)
        matrix = loop._matrices()[0]
        assert np.all(np.linalg.eigvals(matrix).real < 0)
    assert Biquad().q == math.inf


def test_detune_moves_the_pole():
    transition = Biquad(detune=0.01)._discrete()[0]
    angle = np.max(np.angle(np.linalg.eigvals(transition)))
    assert math.isclose(angle, math.pi / 2 * 1.01, rel_tol=1e-9)


def test_dac_ratio_scales_the_x_current():
    plain = Biquad()._discrete()[2]
    ratio = Biquad(dac_ratio=1.1)._discrete()[2]
    assert not np.allclose(plain, ratio)
    assert np.allclose(Biquad(dac_ratio=1.0)._discrete()[2], plain)


# discrete and continuous loops give the same bits

def test_second_order_bits_match_over_4096():
    discrete = DiscreteLoop.second_order().run(HELD, 4096, seed=3, initial_spread=0.5)
    continuous = Biquad().run(HELD, 4096, seed=3, initial_spread=0.5)
    margin = np.min(np.abs(continuous.states[:, 1]))
    print(f"smallest |W| at a decision {margin:.2e}")
    assert margin > 1e-9
    assert np.array_equal(discrete.bits, continuous.bits)


def test_rational_second_order_matches_biquad():
    first = Biquad().run(HELD, 4096)
    second = RationalLoop.second_order().run(HELD, 4096)
    assert np.array_equal(first.bits, second.bits)


def test_fourth_order_bits_match_over_4096():
    # the one-delay filter leads the discrete loop's signal path by a clock
    discrete = DiscreteLoop.fourth_order().run(HELD, 4096)
    continuous = RationalLoop.fourth_order(input_delay=1).run(HELD, 4096)
    assert np.array_equal(discrete.bits, continuous.bits)


def test_fourth_order_numerator_matches_equation_10():
    printed, one_delay, zero_delay = paper_snr.fourth_order_filters()
    print("printed", printed, "solved", one_delay)
    assert np.allclose(one_delay, printed, rtol=1e-9)
    assert not np.allclose(zero_delay, printed, rtol=1e-3)


def test_numerator_that_cannot_fit_fails():
    with pytest.raises(ModulatorError):
        nrz_numerator([1.0, 1.0, 1.0, 1.0, 1.0, 1.0], [1.0, 0.0, 1.0])


# continuous input and excess delay against fine RK4 steps

def test_excess_delay_exact_against_rk4():
    exact = Biquad(excess_delay=0.25).run(HELD, 256, seed=3, initial_spread=0.5)
    stepped = Biquad(excess_delay=0.25, substeps=64).run(HELD, 256, seed=3, initial_spread=0.5)
    print("largest state difference", np.max(np.abs(exact.states - stepped.states)))
    assert np.array_equal(exact.bits, stepped.bits)
    assert np.max(np.abs(exact.states - stepped.states)) < 1e-5


def test_sine_input_exact_against_rk4():
    tone = Tone.coherent(-6.0, 1027, 4096, phase=0.3)
    exact = Biquad().run(tone, 256, seed=3, initial_spread=0.5)
    stepped = Biquad(substeps=64).run(tone, 256, seed=3, initial_spread=0.5)
    assert np.array_equal(exact.bits, stepped.bits)
    assert np.max(np.abs(exact.states - stepped.states)) < 1e-5


# large-signal table

def test_linear_table_gives_the_linear_bits():
    curve = load_curve(CASES / "gm_curve_linear.csv")
    tabled = Biquad(curve=curve, full_scale=0.2, substeps=64).run(HELD, 256, seed=3, initial_spread=0.5)
    linear = Biquad().run(HELD, 256, seed=3, initial_spread=0.5)
    assert np.array_equal(tabled.bits, linear.bits)


def test_compressive_table_raises_the_peak():
    vin = np.linspace(-1.0, 1.0, 81)
    curve = make_curve(vin, 79e-6 * 0.25 * np.tanh(vin / 0.25))
    run = Biquad(curve=curve, full_scale=0.2, substeps=16).run(Tone.coherent(-3.0, 513, 2048), 128)
    linear = Biquad().run(Tone.coherent(-3.0, 513, 2048), 128)
    print("peaks", run.peak, linear.peak)
    assert not np.array_equal(run.bits, linear.bits)


def test_garbled_table_fails():
    with pytest.raises(ModulatorError, match="row"):
        load_curve(CASES / "gm_curve_garbled.csv")


@pytest.mark.parametrize("vin, iout", [
    ([-1, -0.5, 0.5, 0.2, 1], [-1, -0.5, 0.5, 0.6, 1]),
    ([-1, -0.5, 0, 0.5, 1], [-1, -0.5, 0, -0.6, 1]),
    ([0.1, 0.2, 0.3, 0.4, 0.5], [1, 2, 3, 4, 5]),
    ([-1, -0.5, 0, 0.5], [-1, -0.5, 0, 0.5]),
    ([-1, -0.5, 0, 0.5, 1], [-1, -0.5, float("nan"), 0.5, 1]),
    ([-1, -0.5, 0, 0.5, 1], [0, 0, 0, 0, 0]),
], ids=["vin_not_rising", "iout_falling", "one_sided", "too_short", "nan", "flat"])
def test_bad_curve_fails(vin, iout):
    with pytest.raises(ModulatorError):
        make_curve(vin, iout)


def test_curve_file_missing_or_without_header(tmp_path):
    with pytest.raises(ModulatorError):
        load_curve(tmp_path / "absent.csv")
    headless = tmp_path / "headless.csv"
    headless.write_text("-1,-1\n0,0\n1,1\n")
    with pytest.raises(ModulatorError, match="header"):
        load_curve(headless)


# noise

def test_noise_covariance_against_quadrature():
    loop = Biquad.from_q(30, noise_x=2e-7, noise_w=1e-7, full_scale=0.2)
    matrix, spread, intensity = loop._noise_terms()
    factor = modulator._noise_factor(matrix, spread, intensity)
    diffusion = spread @ np.diag(intensity) @ spread.T

    def integrand(time):
        step = scipy.linalg.expm(matrix * time)
        return step @ diffusion @ step.T

    expected, _ = scipy.integrate.quad_vec(integrand, 0.0, 1.0, epsabs=0, epsrel=1e-10)
    assert np.allclose(factor @ factor.T, expected, rtol=1e-8, atol=0)


def test_seed_repeats_and_batch_equals_single():
    loop = Biquad.from_q(30, noise_x=1e-6, noise_w=1e-6, full_scale=1.0)
    tone = Tone.coherent(-6.0, 513, 2048)
    first = loop.run(tone, 1024, seed=7, initial_spread=0.5)
    again = loop.run(tone, 1024, seed=7, initial_spread=0.5)
    other = loop.run(tone, 1024, seed=8, initial_spread=0.5)
    batch = loop.run_batch([tone, tone], [8, 7], 1024, initial_spread=0.5)
    assert np.array_equal(first.bits, again.bits)
    assert not np.array_equal(first.bits, other.bits)
    assert np.array_equal(batch[1].bits, first.bits)
    assert np.array_equal(batch[0].bits, other.bits)


# SNR against Q

def test_finite_q_lowers_the_snr():
    seeds = range(8)
    ideal = mean_snr(Biquad(), -6.0, seeds)
    lossy = mean_snr(Biquad.from_q(15), -6.0, seeds)
    print(f"mean SNR ideal {ideal:.1f} dB, Q = 15 {lossy:.1f} dB")
    assert lossy < ideal - 5.0


# peaks and stop flags

def test_peak_between_edges_and_history():
    run = Biquad().run(Tone.coherent(-1.0, 513, 2048), 1024, peak_points=8)
    edges = np.max(np.abs(run.states), axis=0)
    print("peak", run.peak, "at edges", edges)
    assert run.states.shape == (1024, 2)
    assert np.all(run.peak >= edges)
    assert 1.9 < run.peak_of("W") < 2.5


def test_working_loop_raises_no_flag():
    run = Biquad.from_q(30).run(Tone.coherent(-3.0, 513, 2048), 4096, linear_range=3.0)
    assert not run.stalled and not run.overloaded and run.stop_clock is None
    assert run.bits.size == 4096


def test_latched_loop_stalls():
    run = Biquad.from_q(100).run(Tone.coherent(-40.0, 513, 2048), 4096, linear_range=3.0)
    print("stop clock", run.stop_clock)
    assert run.stalled and not run.overloaded
    assert run.bits.size == run.stop_clock
    assert np.all(run.bits[-modulator.STALL_CLOCKS:] == run.bits[-1])


@pytest.mark.xfail(strict=True, reason="from rest a Q = 30 loop at -40 dBFS settles into the alternating"
                                         " pattern at fs/2 and passes no signal (SNR statistics, Low levels)")
def test_q30_loop_passes_a_minus_40_dbfs_tone():
    run = Biquad.from_q(30).run(Tone.coherent(-40.0, 513, 2048), SETTLING + 2048)
    power = spectrum.power_spectrum(run.bits[SETTLING:].astype(float))[513]
    expected = (10 ** (-40 / 20) * 2048 / 2) ** 2
    print(f"tone bin power {power:.3g}, expected about {expected:.3g}")
    assert power > 0.1 * expected


@pytest.mark.parametrize("loop", [Biquad(dac_sign=-1), Biquad.from_q(30, dac_sign=-1)], ids=["ideal", "q30"])
def test_swapped_dac_overloads(loop):
    run = loop.run(Tone.coherent(-6.0, 513, 2048), 4096, linear_range=3.0)
    print("stop clock", run.stop_clock, "peak", run.peak)
    assert run.overloaded and not run.stalled
    assert run.stop_clock < 1024


def test_swapped_dac_without_range_runs_on():
    run = Biquad(dac_sign=-1).run(Tone.coherent(-6.0, 513, 2048), 512)
    assert not run.overloaded and not run.stalled and run.bits.size == 512


def _watch():
    settings = modulator._settings(1000, False, True, 3.0, 0.0)
    return modulator._Watch(1, settings)


@pytest.mark.parametrize("clocks, fired", [(modulator.STALL_CLOCKS - 1, False), (modulator.STALL_CLOCKS, True)])
def test_stall_limit(clocks, fired):
    watch = _watch()
    for clock in range(clocks):
        watch.update(clock, np.array([1.0]), np.zeros((2, 1)))
    assert bool(watch.stalled[0]) is fired


@pytest.mark.parametrize("clocks, fired", [(modulator.OVERLOAD_CLOCKS - 1, False), (modulator.OVERLOAD_CLOCKS, True)])
def test_overload_limit(clocks, fired):
    watch = _watch()
    for clock in range(clocks):
        bit = np.array([1.0 if clock % 2 else -1.0])
        watch.update(clock, bit, np.array([[0.0], [3.01]]))
    assert bool(watch.overloaded[0]) is fired


def test_overload_count_restarts_inside_the_range():
    watch = _watch()
    for clock in range(2 * modulator.OVERLOAD_CLOCKS):
        bit = np.array([1.0 if clock % 2 else -1.0])
        level = 0.0 if clock == modulator.OVERLOAD_CLOCKS - 1 else 3.01
        watch.update(clock, bit, np.array([[level], [level]]))
    assert watch.overloaded[0] and watch.stop[0] == 2 * modulator.OVERLOAD_CLOCKS


# comparator dither

NOISY = dict(noise_x=1e-7, noise_w=1e-7, full_scale=1.0)

# the stored bits were written by the modulator before it had dither
WITHOUT_DITHER = {
    "biquad_q30_noise": lambda **options: Biquad.from_q(30, **NOISY).run(
        Tone.coherent(-6.0, 513, 2048), 2048, seed=5, initial_spread=0.5, **options),
    "stepped_q30_noise": lambda **options: Biquad.from_q(30, substeps=8, **NOISY).run(
        Tone.coherent(-6.0, 513, 2048), 512, seed=5, initial_spread=0.5, **options),
    "discrete_held": lambda **options: DiscreteLoop.second_order().run(
        HELD, 1024, seed=3, initial_spread=0.5, **options),
    "biquad_q30_minus_40": lambda **options: Biquad.from_q(30, q_cell_ratio=0.0).run(
        Tone.coherent(-40.0, 513, 2048), 2304, seed=2, initial_spread=0.5, stop_early=False, **options),
}


@pytest.mark.parametrize("options", [{}, dict(dither=0.0), dict(dither=0)], ids=["default", "zero", "integer_zero"])
@pytest.mark.parametrize("name", sorted(WITHOUT_DITHER))
def test_zero_dither_gives_the_stored_bits(name, options):
    stored = json.loads((CASES / "bits_without_dither.json").read_text())[name]
    expected = np.unpackbits(np.frombuffer(bytes.fromhex(stored["bits"]), dtype=np.uint8))[:stored["clocks"]]
    run = WITHOUT_DITHER[name](**options)
    print(f"{name}: {run.bits.size} bits against {stored['clocks']} stored")
    assert run.bits.size == stored["clocks"]
    assert np.array_equal(run.bits > 0, expected.astype(bool))


def test_dither_draws_lie_within_the_amplitude():
    comparator = modulator._Dither([1, 2, 3], 0.3)
    draws = np.array([comparator.at(clock) for clock in range(4 * modulator.NOISE_BLOCK)])
    print(f"draws from {draws.min():.4f} to {draws.max():.4f}")
    assert draws.shape == (4 * modulator.NOISE_BLOCK, 3)
    assert np.all(np.abs(draws) <= 0.3)
    assert draws.min() < -0.29 and draws.max() > 0.29


def test_dither_repeats_with_its_seed_and_differs_between_seeds():
    def draws():
        comparator = modulator._Dither([1, 2], 0.4)
        return np.array([comparator.at(clock) for clock in range(64)])

    first = draws()
    again = draws()
    assert np.array_equal(first, again)
    assert not np.allclose(first[:, 0], first[:, 1])

    loop = Biquad.from_q(30)
    tone = Tone.coherent(-20.0, 513, 2048)
    one = loop.run(tone, 1024, seed=1, initial_spread=0.5, dither=0.4)
    other = loop.run(tone, 1024, seed=2, initial_spread=0.5, dither=0.4)
    batch = loop.run_batch([tone, tone], [2, 1], 1024, initial_spread=0.5, dither=0.4)
    assert not np.array_equal(one.bits, other.bits)
    assert np.array_equal(batch[1].bits, one.bits) and np.array_equal(batch[0].bits, other.bits)


def test_dither_moves_only_decisions_within_its_amplitude():
    run = Biquad.from_q(30).run(Tone.coherent(-20.0, 513, 2048), 2048, seed=2, initial_spread=0.5, dither=0.3)
    w_node = run.states[:, 1]
    moved = run.bits != np.where(w_node > 0.0, 1, -1)
    print(f"{moved.sum()} of {moved.size} decisions moved, largest |W| moved {np.abs(w_node[moved]).max():.3f}")
    assert moved.any()
    assert np.all(np.abs(w_node[moved]) <= 0.3)


def test_dither_leaves_the_states_alone():
    # without input or noise each state follows from the one before and the DAC levels alone
    loop = Biquad.from_q(30, excess_delay=0.25)
    run = loop.run(SILENCE, 512, seed=3, initial_spread=0.5, dither=0.5, stop_early=False)
    transition, early, late, _ = loop._discrete()
    bits = run.bits.astype(float)
    expected = (run.states[:-1] @ transition.T + np.outer(bits[:-1], late)
                + np.outer(np.r_[0.0, bits[:-2]], early))
    assert np.allclose(run.states[1:], expected, rtol=0, atol=1e-12)


def test_dither_keeps_the_initial_states():
    loop = Biquad.from_q(30, **NOISY)
    plain = loop.run(HELD, 8, seed=6, initial_spread=0.5)
    dithered = loop.run(HELD, 8, seed=6, initial_spread=0.5, dither=0.5)
    assert np.array_equal(plain.states[0], dithered.states[0])


def test_stepped_loop_takes_the_same_dither():
    exact = Biquad.from_q(30).run(HELD, 256, seed=3, initial_spread=0.5, dither=0.4)
    stepped = Biquad.from_q(30, substeps=64).run(HELD, 256, seed=3, initial_spread=0.5, dither=0.4)
    plain = Biquad.from_q(30).run(HELD, 256, seed=3, initial_spread=0.5)
    assert np.array_equal(exact.bits, stepped.bits)
    assert not np.array_equal(exact.bits, plain.bits)


@pytest.mark.parametrize("seed", [1, 2, 3, 4])
def test_dither_frees_a_q30_loop_at_minus_40_dbfs(seed):
    run = Biquad.from_q(30).run(Tone.coherent(-40.0, 513, 2048), SETTLING + 2048, seed=seed,
                                initial_spread=0.5, stop_early=False, dither=0.6)
    power = spectrum.power_spectrum(run.bits[SETTLING:].astype(float))[513]
    expected = (10 ** (-40 / 20) * 2048 / 2) ** 2
    print(f"seed {seed}: tone bin power {power:.3g}, expected about {expected:.3g}")
    assert power > 0.25 * expected


@pytest.mark.parametrize("dither", [-1e-12, -0.4, float("nan"), float("inf"), "0.4", True],
                         ids=["just_negative", "negative", "nan", "inf", "text", "bool"])
@pytest.mark.parametrize("loop", [Biquad.from_q(30), Biquad.from_q(30, substeps=4), DiscreteLoop.second_order()],
                         ids=["biquad", "stepped", "discrete"])
def test_bad_dither_is_refused(loop, dither):
    with pytest.raises(ModulatorError, match="dither"):
        loop.run(HELD, 16, dither=dither)


@pytest.mark.parametrize("dither", [0.0, 1e-12])
def test_dither_at_and_just_past_zero_is_taken(dither):
    assert Biquad.from_q(30).run(HELD, 16, dither=dither).bits.size == 16


# arguments

@pytest.mark.parametrize("options", [
    dict(excess_delay=1.0), dict(excess_delay=-0.1), dict(loss_x=-0.01), dict(detune=0.6),
    dict(dac_ratio=0.0), dict(dac_sign=0), dict(noise_x=1e-7), dict(substeps=1),
    dict(curve="table"), dict(full_scale=-0.2), dict(clock_hz=0.0), dict(loss_w=float("nan")),
], ids=lambda options: next(iter(options)))
def test_bad_biquad_arguments(options):
    with pytest.raises(ModulatorError):
        Biquad(**options)


def test_curve_needs_substeps():
    curve = load_curve(CASES / "gm_curve_linear.csv")
    with pytest.raises(ModulatorError):
        Biquad(curve=curve, full_scale=0.2)


@pytest.mark.parametrize("call", [
    lambda: Biquad().run(HELD, 0),
    lambda: Biquad().run(HELD, 16, seed=-1),
    lambda: Biquad().run(HELD, 16, linear_range=0.0),
    lambda: Biquad().run(HELD, 16, initial_spread=-1.0),
    lambda: Biquad().run_batch([HELD, HELD], [0], 16),
    lambda: Biquad().run_batch([], [], 16),
    lambda: Biquad().run_batch(["tone"], [0], 16),
    lambda: Tone(1.0, 0.6),
    lambda: Tone(float("nan"), 0.25),
    lambda: Biquad.from_q(0.0),
    lambda: Biquad.from_q(30, q_cell_ratio=1.0),
    lambda: RationalLoop([1.0, 0.0, 0.0], [1.0, 0.0, 1.0]),
    lambda: RationalLoop([1.0], [1.0, 0.0, 1.0], loop_delay=-1),
    lambda: DiscreteLoop([1.0, 1.0], [1.0, 0.5]),
    lambda: DiscreteLoop([0.0, 1.0], [0.0, 1.0]),
    lambda: DiscreteLoop(["a"], [1.0]),
], ids=["no_clocks", "negative_seed", "zero_range", "negative_spread", "length_mismatch", "empty_batch",
        "not_a_tone", "frequency_above_half", "nan_amplitude", "zero_q", "q_cell_ratio_one",
        "improper_filter", "negative_delay", "no_loop_delay", "zero_leading_denominator", "text_numerator"])
def test_bad_run_arguments(call):
    with pytest.raises(ModulatorError):
        call()


def test_silence_is_a_tone():
    run = Biquad().run(SILENCE, 64, seed=1, initial_spread=0.5)
    assert run.bits.size == 64


# generator of the paper comparison

def test_paper_snr_generator_on_a_short_run(monkeypatch):
    monkeypatch.setattr(paper_snr, "POINTS", 4096)
    monkeypatch.setattr(paper_snr, "TONE_BIN", 1027)
    monkeypatch.setattr(paper_snr, "SETTLING", 256)
    results = paper_snr.collect(seeds=(0, 1), lengths=(), length_seeds=(0,), sweep_levels=(-6.0,),
                                sweep_seeds=(0,), phases=(0.5,), report=print)
    second = np.mean(results["main"]["second-order discrete"]["hann"])
    fourth = np.mean(results["main"]["fourth-order discrete (9)"]["hann"])
    print(f"second order {second:.2f} dB, fourth order {fourth:.2f} dB")
    assert abs(second - 41.68) < 2.0
    assert fourth > second + 10.0
    text = paper_snr.render(results, command="test")
    assert text.startswith("<!-- generated by test;")
    assert "| fourth-order continuous (10) |" in text


def test_snr_statistics_generator_on_a_short_run(monkeypatch):
    reduced = dict(QS=(30,), DETUNES=(0.0,), SEEDS=tuple(range(4)), WINDOW_QS=(30,), WINDOW_NOISES=(1e-7,),
                   WINDOW_SEEDS=(0,), WINDOW_SEGMENTS=2, CURVE_LEVELS=(-20.0, -15.0, -12.0, -9.0, -6.0, -3.0),
                   CURVE_PAIRS=2, AVERAGED_SEEDS=2, LONG_POINTS=4096, LOW_QS=(30,), LOW_LEVELS=(-40.0, -20.0),
                   LOW_SEEDS=(0, 1))
    for name, value in reduced.items():
        monkeypatch.setattr(snr_statistics, name, value)
    results = snr_statistics.collect(report=print)
    row = results["spread"][0]
    assert row["missing"] == 0 and 30.0 < row["best"]["mean"] < 80.0
    assert sum(row["picks"].values()) == 4
    text = snr_statistics.render(results, command="test")
    assert text.startswith("<!-- generated by test;")
    for heading in ("## One reading and the best of three levels", "## Window and leakage",
                    "## SNR-against-level curves", "## Low levels"):
        assert heading in text
