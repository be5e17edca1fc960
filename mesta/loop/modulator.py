# Behavioural bandpass modulator

import csv
import math
import numbers
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import scipy.linalg

CLOCK_HZ = 100e6
RESONANCE = math.pi / 2
STALL_CLOCKS = 256
OVERLOAD_CLOCKS = 256
NOISE_BLOCK = 256
RUNAWAY = 1e9


class ModulatorError(Exception):
    pass


def _finite(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ModulatorError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def _count(value, name, least=1):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < least:
        raise ModulatorError(f"{name} must be an integer of at least {least}, got {value!r}")
    return int(value)


def _polynomial(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ModulatorError(f"{name} is not a list of numbers") from error
    if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
        raise ModulatorError(f"{name} must be a non-empty list of finite numbers")
    return array


# stimulus

@dataclass(frozen=True)
class Tone:
    amplitude: float
    frequency: float
    phase: float = 0.0
    held: bool = False

    def __post_init__(self):
        _finite(self.amplitude, "amplitude")
        _finite(self.phase, "phase")
        frequency = _finite(self.frequency, "frequency")
        if not 0.0 <= frequency <= 0.5:
            raise ModulatorError(f"frequency must lie in [0, 0.5] of the clock, got {frequency}")

    @classmethod
    def coherent(cls, level_dbfs, tone_bin, points, phase=0.0, held=False):
        _finite(level_dbfs, "level_dbfs")
        points = _count(points, "points", 2)
        tone_bin = _count(tone_bin, "tone_bin", 0)
        return cls(10.0 ** (level_dbfs / 20.0), tone_bin / points, phase, held)

    def samples(self, clocks):
        return self.amplitude * np.cos(2 * np.pi * self.frequency * np.arange(clocks) + self.phase)


SILENCE = Tone(0.0, 0.0)


# large-signal curve

@dataclass(frozen=True)
class Curve:
    vin: np.ndarray
    iout: np.ndarray
    slope: float

    def normalised(self, full_scale):
        # scale so that the slope at balance is one and states stay in V_FS
        # beyond the table the end currents are held, as in a saturated cell
        vin = self.vin / full_scale
        iout = self.iout / (self.slope * full_scale)
        return lambda state: np.interp(state, vin, iout)


def make_curve(vin, iout):
    vin = _polynomial(vin, "vin")
    iout = _polynomial(iout, "iout")
    if vin.size != iout.size:
        raise ModulatorError("vin and iout differ in length")
    if vin.size < 5:
        raise ModulatorError("a curve needs at least 5 points")
    if np.any(np.diff(vin) <= 0):
        raise ModulatorError("vin must be strictly increasing")
    if not vin[0] < 0.0 < vin[-1]:
        raise ModulatorError("the curve must span both signs of vin")
    if np.any(np.diff(iout) < 0):
        raise ModulatorError("iout must not fall as vin rises")

    # slope at balance over the nearest points on each side
    below = vin[vin < 0.0][-1]
    above = vin[vin > 0.0][0]
    slope = (np.interp(above, vin, iout) - np.interp(below, vin, iout)) / (above - below)
    if not slope > 0.0:
        raise ModulatorError("the curve has no positive slope at balance")
    return Curve(vin, iout, float(slope))


def load_curve(path):
    path = Path(path)
    if not path.is_file():
        raise ModulatorError(f"curve file {path} not found")
    rows = []
    with path.open(newline="") as handle:
        lines = [line for line in handle if line.strip() and not line.lstrip().startswith("#")]
    reader = csv.reader(lines)
    header = next(reader, None)
    if header is None or [name.strip() for name in header] != ["vin_v", "iout_a"]:
        raise ModulatorError(f"{path}: header must be vin_v,iout_a")
    for number, row in enumerate(reader, start=2):
        if len(row) != 2:
            raise ModulatorError(f"{path}: row {number} does not have two fields")
        try:
            rows.append((float(row[0]), float(row[1])))
        except ValueError as error:
            raise ModulatorError(f"{path}: row {number} is not numeric") from error
    if not rows:
        raise ModulatorError(f"{path}: no data rows")
    vin, iout = zip(*rows)
    return make_curve(vin, iout)


# result of one run

@dataclass
class Run:
    """Bits (+1/-1) and the filter states at each clock edge before the decision, in V_FS"""

    bits: np.ndarray
    states: np.ndarray | None
    state_names: tuple
    peak: np.ndarray
    stalled: bool
    overloaded: bool
    stop_clock: int | None
    seed: int
    tone: Tone

    def peak_of(self, name):
        return float(self.peak[self.state_names.index(name)])


@dataclass(frozen=True)
class _Settings:
    clocks: int
    history: bool
    stop_early: bool
    linear_range: float | None
    initial_spread: float
    dither: float = 0.0


def _settings(clocks, history, stop_early, linear_range, initial_spread, dither=0.0):
    clocks = _count(clocks, "clocks")
    if linear_range is not None and _finite(linear_range, "linear_range") <= 0:
        raise ModulatorError("linear_range must be positive")
    if _finite(initial_spread, "initial_spread") < 0:
        raise ModulatorError("initial_spread must not be negative")
    if _finite(dither, "dither") < 0:
        raise ModulatorError("dither must not be negative")
    return _Settings(clocks, bool(history), bool(stop_early), linear_range, float(initial_spread), float(dither))


def _batch(tones, seeds):
    tones = list(tones)
    seeds = list(seeds)
    if not tones or len(tones) != len(seeds):
        raise ModulatorError("tones and seeds must be non-empty and of equal length")
    for tone in tones:
        if not isinstance(tone, Tone):
            raise ModulatorError(f"not a Tone: {tone!r}")
    for seed in seeds:
        _count(seed, "seed", 0)
    return tones, seeds


class _Dither:
    """Comparator dither, uniform on +/-amplitude V_FS, one stream a run

    Each stream is a child of the run's seed, so the initial states and the
    noise draw the same numbers with and without dither.
    """

    def __init__(self, seeds, amplitude):
        self.amplitude = amplitude
        self.streams = [np.random.default_rng(np.random.SeedSequence(seed).spawn(1)[0])
                        for seed in seeds] if amplitude > 0 else []
        self.block = None

    def at(self, clock):
        if not self.streams:
            return 0.0
        offset = clock % NOISE_BLOCK
        if offset == 0:
            self.block = np.stack([stream.uniform(-self.amplitude, self.amplitude, NOISE_BLOCK)
                                   for stream in self.streams], axis=1)
        return self.block[offset]


class _Watch:
    """Stall and overload counters of a batch"""

    def __init__(self, size, settings):
        self.settings = settings
        self.unchanged = np.zeros(size, dtype=np.int64)
        self.beyond = np.zeros(size, dtype=np.int64)
        self.stalled = np.zeros(size, dtype=bool)
        self.overloaded = np.zeros(size, dtype=bool)
        self.stop = np.full(size, -1, dtype=np.int64)
        self.previous = None

    def update(self, clock, bits, states):
        """Count this clock; True once every run of the batch has stopped"""

        # clocks without a change of the bit
        if self.previous is None:
            self.unchanged[:] = 1
        else:
            self.unchanged += 1
            self.unchanged[bits != self.previous] = 1
        self.previous = bits

        # clocks with a state beyond the linear range; NaN counts as a runaway
        magnitude = np.abs(states).max(axis=0)
        runaway = ~(magnitude <= RUNAWAY)
        overloaded = runaway
        if self.settings.linear_range is not None:
            self.beyond += 1
            self.beyond[magnitude <= self.settings.linear_range] = 0
            overloaded = overloaded | (self.beyond >= OVERLOAD_CLOCKS)
        stalled = self.unchanged >= STALL_CLOCKS
        if not (stalled.any() or overloaded.any()):
            return False

        running = self.stop < 0
        self.stalled |= running & stalled
        self.overloaded |= running & overloaded
        if self.settings.stop_early:
            self.stop[running & (stalled | overloaded)] = clock + 1
        else:
            self.stop[running & runaway] = clock + 1
        return bool(np.all(self.stop >= 0))


def _collect(bits, history, peak, watch, names, seeds, tones, clocks):
    runs = []
    for index, (seed, tone) in enumerate(zip(seeds, tones)):
        stop = int(watch.stop[index])
        length = stop if stop >= 0 else clocks
        runs.append(Run(
            bits=bits[index, :length].copy(),
            states=None if history is None else history[index, :length].copy(),
            state_names=names,
            peak=peak[:, index].copy(),
            stalled=bool(watch.stalled[index]),
            overloaded=bool(watch.overloaded[index]),
            stop_clock=stop if stop >= 0 else None,
            seed=seed,
            tone=tone,
        ))
    return runs


# linear loops in discrete form

def _hold_integral(matrix, column, duration):
    size = matrix.shape[0]
    block = np.zeros((size + 1, size + 1))
    block[:size, :size] = matrix
    block[:size, size] = column
    return scipy.linalg.expm(block * duration)[:size, size]


def _sine_map(matrix, column, frequency, duration):
    size = matrix.shape[0]
    omega = 2 * np.pi * frequency
    block = np.zeros((size + 2, size + 2))
    block[:size, :size] = matrix
    block[:size, size] = column
    block[size, size + 1] = -omega
    block[size + 1, size] = omega
    return scipy.linalg.expm(block * duration)[:size, size:]


def _noise_factor(matrix, spread, intensity):
    # Van Loan's method for the covariance that white noise adds over one clock
    size = matrix.shape[0]
    diffusion = spread @ np.diag(intensity) @ spread.T
    block = np.zeros((2 * size, 2 * size))
    block[:size, :size] = -matrix
    block[:size, size:] = diffusion
    block[size:, size:] = matrix.T
    exponential = scipy.linalg.expm(block)
    covariance = exponential[size:, size:].T @ exponential[:size, size:]
    covariance = (covariance + covariance.T) / 2
    values, vectors = np.linalg.eigh(covariance)
    return vectors @ np.diag(np.sqrt(np.clip(values, 0.0, None)))


class _LinearLoop:
    """Loop whose filter is linear, stepped exactly from clock edge to clock edge"""

    state_names = ()
    delay = 0

    def _discrete(self):
        raise NotImplementedError

    def _input(self, clocks):
        raise NotImplementedError

    def _prepare(self, tones):
        pass

    def _noise(self):
        return None

    def _observers(self, points):
        return []

    def run(self, tone=SILENCE, clocks=4096, seed=0, **options):
        return self.run_batch([tone], [seed], clocks, **options)[0]

    def run_batch(self, tones, seeds, clocks, history=True, stop_early=True,
                  linear_range=None, initial_spread=0.0, peak_points=1, dither=0.0):
        tones, seeds = _batch(tones, seeds)
        settings = _settings(clocks, history, stop_early, linear_range, initial_spread, dither)
        peak_points = _count(peak_points, "peak_points")
        transition, early, late, output = self._discrete()
        self._prepare(tones)
        size = transition.shape[0]
        batch = len(tones)

        # initial states and noise streams from each seed
        generators = [np.random.default_rng(seed) for seed in seeds]
        state = np.array([generator.uniform(-1.0, 1.0, size) for generator in generators]).T
        state = state * settings.initial_spread
        noise_factor = self._noise()

        bits = np.empty((batch, settings.clocks), dtype=np.int8)
        record = np.empty((batch, settings.clocks, size)) if settings.history else None
        peak = np.zeros((size, batch))
        observers = self._observers(peak_points)
        past = [np.zeros(batch) for _ in range(self.delay + 2)]
        watch = _Watch(batch, settings)
        comparator = _Dither(seeds, settings.dither)

        for clock in range(settings.clocks):
            offset = clock % NOISE_BLOCK
            if offset == 0:
                drive_block = self._input(np.arange(clock, clock + NOISE_BLOCK))
                if noise_factor is not None:
                    draws = np.stack([generator.standard_normal((NOISE_BLOCK, size))
                                      for generator in generators])
                    drive_block = drive_block + np.einsum("ij,bkj->kib", noise_factor, draws)

            # decide on the state at the clock edge, the dither added at the comparator only
            decision = sum(output[i] * state[i] for i in range(size))
            bit = np.where(decision + comparator.at(clock) > 0.0, 1.0, -1.0)
            bits[:, clock] = bit
            if record is not None:
                record[:, clock, :] = state.T
            np.maximum(peak, np.abs(state), out=peak)
            past = [bit] + past[:-1]
            if watch.update(clock, bit, state):
                break

            # DAC levels over the period, then step to the next edge
            dac_early = past[self.delay + 1]
            dac_late = past[self.delay]
            drive = drive_block[offset]
            for observer in observers:
                np.maximum(peak, np.abs(observer(state, dac_early, dac_late, clock)), out=peak)
            state = np.array([
                sum(transition[i, j] * state[j] for j in range(size))
                + early[i] * dac_early + late[i] * dac_late + drive[i]
                for i in range(size)
            ])

        return _collect(bits, record, peak, watch, self.state_names, seeds, tones, settings.clocks)


class DiscreteLoop(_LinearLoop):
    """H(z) = numerator(z^-1) / denominator(z^-1); W = H(z) (u + y)"""

    def __init__(self, numerator, denominator, dac_sign=1):
        numerator = _polynomial(numerator, "numerator")
        denominator = _polynomial(denominator, "denominator")
        if denominator[0] == 0:
            raise ModulatorError("the denominator must start with a non-zero z^0 term")
        if numerator[0] != 0:
            raise ModulatorError("the loop needs at least one clock of delay (numerator z^0 term must be 0)")
        if dac_sign not in (1, -1):
            raise ModulatorError("dac_sign must be 1 or -1")
        order = max(numerator.size, denominator.size) - 1
        numerator = np.pad(numerator, (0, order + 1 - numerator.size)) / denominator[0]
        denominator = np.pad(denominator, (0, order + 1 - denominator.size)) / denominator[0]
        self.order = order
        self.numerator = numerator
        self.denominator = denominator
        self.dac_sign = dac_sign
        self.state_names = tuple(f"s{index + 1}" for index in range(order))

    @classmethod
    def second_order(cls, **options):
        # states W(n + 1) and W(n), which equal X and W of the ideal biquad at the edges
        loop = cls([0, 0, 1], [1, 0, 1], **options)
        loop.state_names = ("X", "W")
        return loop

    @classmethod
    def fourth_order(cls, **options):
        return cls([0, 0, 2, 0, 1], [1, 0, 2, 0, 1], **options)

    def _discrete(self):
        order = self.order
        transition = np.zeros((order, order))
        transition[0, :] = -self.denominator[1:]
        transition[1:, :-1] = np.eye(order - 1)
        feed = np.zeros(order)
        feed[0] = 1.0
        output = self.numerator[1:].copy()
        self._feed = feed
        return transition, np.zeros(order), feed * self.dac_sign, output

    def _prepare(self, tones):
        self._amplitude = np.array([tone.amplitude for tone in tones])
        self._frequency = np.array([tone.frequency for tone in tones])
        self._phase = np.array([tone.phase for tone in tones])

    def _input(self, clocks):
        sample = self._amplitude * np.cos(2 * np.pi * np.outer(clocks, self._frequency) + self._phase)
        return self._feed[None, :, None] * sample[:, None, :]


class _ContinuousLoop(_LinearLoop):
    """Continuous filter x' = A x + B_u u + B_dac y, W = c x, with an NRZ DAC"""

    excess_delay = 0.0
    input_delay = 0

    def _matrices(self):
        raise NotImplementedError

    def _discrete(self):
        matrix, input_column, dac_column, output = self._matrices()
        transition = scipy.linalg.expm(matrix)
        late = _hold_integral(matrix, dac_column, 1.0 - self.excess_delay)
        early = _hold_integral(matrix, dac_column, 1.0) - late
        return transition, early, late, output

    def _prepare(self, tones):
        matrix, input_column, _, _ = self._matrices()
        self._held = _hold_integral(matrix, input_column, 1.0)
        maps = {}
        for tone in tones:
            if not tone.held and tone.frequency not in maps:
                maps[tone.frequency] = _sine_map(matrix, input_column, tone.frequency, 1.0)
        self._maps = maps
        self._amplitude = np.array([tone.amplitude for tone in tones])
        self._frequency = np.array([tone.frequency for tone in tones])
        self._phase = np.array([tone.phase for tone in tones])
        self._held_mask = np.array([tone.held for tone in tones])
        self._map_stack = np.array([
            np.zeros((matrix.shape[0], 2)) if tone.held else maps[tone.frequency] for tone in tones
        ])

    def _input(self, clocks):
        # input_delay shifts the tone by whole clocks and leaves the first clocks silent
        shifted = clocks - self.input_delay
        angle = 2 * np.pi * np.outer(shifted, self._frequency) + self._phase
        cosine = np.where(shifted[:, None] >= 0, self._amplitude * np.cos(angle), 0.0)
        sine = np.where(shifted[:, None] >= 0, self._amplitude * np.sin(angle), 0.0)
        continuous = (np.einsum("bi,kb->kib", self._map_stack[:, :, 0], cosine)
                      + np.einsum("bi,kb->kib", self._map_stack[:, :, 1], sine))
        held = self._held[None, :, None] * np.where(self._held_mask, cosine, 0.0)[:, None, :]
        return continuous + held

    def _observers(self, points):
        # states inside the period for the peak, without the noise of that period
        matrix, input_column, dac_column, _ = self._matrices()
        observers = []
        for index in range(1, points):
            moment = index / points
            transition = scipy.linalg.expm(matrix * moment)
            held = _hold_integral(matrix, input_column, moment)
            start = self.excess_delay
            if moment <= start:
                early = _hold_integral(matrix, dac_column, moment)
                late = np.zeros_like(early)
            else:
                late = _hold_integral(matrix, dac_column, moment - start)
                early = _hold_integral(matrix, dac_column, moment) - late
            maps = {frequency: _sine_map(matrix, input_column, frequency, moment)
                    for frequency in self._maps}
            observers.append(self._observer(transition, early, late, held, maps))
        return observers

    def _observer(self, transition, early, late, held, maps):
        map_stack = np.array([
            np.zeros((transition.shape[0], 2)) if mask else maps[frequency]
            for mask, frequency in zip(self._held_mask, self._frequency)
        ])

        def observe(state, dac_early, dac_late, clock):
            shifted = clock - self.input_delay
            angle = 2 * np.pi * self._frequency * shifted + self._phase
            cosine = self._amplitude * np.cos(angle) * (shifted >= 0)
            sine = self._amplitude * np.sin(angle) * (shifted >= 0)
            drive = (map_stack[:, :, 0] * cosine[:, None] + map_stack[:, :, 1] * sine[:, None]).T
            drive = drive + held[:, None] * np.where(self._held_mask, cosine, 0.0)[None, :]
            return transition @ state + early[:, None] * dac_early + late[:, None] * dac_late + drive

        return observe


def _delay_fraction(value):
    value = _finite(value, "excess_delay")
    if not 0.0 <= value < 1.0:
        raise ModulatorError(f"excess_delay must lie in [0, 1) of the clock period, got {value}")
    return value


class Biquad(_ContinuousLoop):
    """Gm-C biquad of the modulator, time in clock periods and states in V_FS

    C dX/dt = gmb0 u - gmf W - g1 X and C dW/dt = gmx X - gmb1 u - (g2 - gQ) W,
    with gmx = gmf = Gm, gmb0 = gmb1 = Gm/2 and the losses given as fractions
    of Gm. For out = +1 the DAC pushes the currents of an input of +V_FS
    through gmb0 and gmb1, so the filter sees v = u + y. With out = +1 for
    W > 0 the sampled NRZ pulse response at W is 0, 1, 0, -1, which is
    H(z) = z^-2 / (1 + z^-2) and NTF = 1 / (1 - H) = 1 + z^-2.

    noise_x and noise_w are single-sided densities in V/sqrt(Hz) at the input
    of the cell that drives X and W. A curve replaces gmx, gmf and gmQ by the
    table, and the loop is then stepped by RK4 with substeps steps a period.
    """

    state_names = ("X", "W")

    def __init__(self, loss_x=0.0, loss_w=0.0, q_cell=0.0, detune=0.0, excess_delay=0.0,
                 dac_ratio=1.0, dac_sign=1, noise_x=0.0, noise_w=0.0, full_scale=None,
                 clock_hz=CLOCK_HZ, curve=None, substeps=None):
        self.loss_x = _finite(loss_x, "loss_x")
        self.loss_w = _finite(loss_w, "loss_w")
        self.q_cell = _finite(q_cell, "q_cell")
        if self.loss_x < 0 or self.loss_w < 0 or self.q_cell < 0:
            raise ModulatorError("losses and the Q cell are magnitudes and must not be negative")
        self.detune = _finite(detune, "detune")
        if not -0.5 < self.detune < 0.5:
            raise ModulatorError(f"detune must lie within +/-0.5, got {self.detune}")
        self.excess_delay = _delay_fraction(excess_delay)
        self.dac_ratio = _finite(dac_ratio, "dac_ratio")
        if self.dac_ratio <= 0:
            raise ModulatorError("dac_ratio must be positive")
        if dac_sign not in (1, -1):
            raise ModulatorError("dac_sign must be 1 or -1")
        self.dac_sign = dac_sign
        self.noise_x = _finite(noise_x, "noise_x")
        self.noise_w = _finite(noise_w, "noise_w")
        if self.noise_x < 0 or self.noise_w < 0:
            raise ModulatorError("noise densities must not be negative")
        self.clock_hz = _finite(clock_hz, "clock_hz")
        if self.clock_hz <= 0:
            raise ModulatorError("clock_hz must be positive")
        needs_scale = curve is not None or self.noise_x > 0 or self.noise_w > 0
        if full_scale is not None:
            full_scale = _finite(full_scale, "full_scale")
            if full_scale <= 0:
                raise ModulatorError("full_scale must be positive")
        elif needs_scale:
            raise ModulatorError("full_scale (V) is needed with a curve or a noise density")
        self.full_scale = full_scale
        if curve is not None and not isinstance(curve, Curve):
            raise ModulatorError("curve must come from make_curve or load_curve")
        self.curve = curve
        if substeps is not None:
            substeps = _count(substeps, "substeps", 2)
        elif curve is not None:
            raise ModulatorError("a curve needs substeps (RK4 steps per clock period)")
        self.substeps = substeps

    @classmethod
    def from_q(cls, q, q_cell_ratio=0.5, **options):
        """Equal node losses g1 = g2 with gQ = q_cell_ratio (g1 + g2)"""
        q = _finite(q, "q")
        ratio = _finite(q_cell_ratio, "q_cell_ratio")
        if q <= 0:
            raise ModulatorError("q must be positive")
        if not 0 <= ratio < 1:
            raise ModulatorError("q_cell_ratio must lie in [0, 1)")
        loss = 1.0 / (2.0 * q * (1.0 - ratio))
        return cls(loss_x=loss, loss_w=loss, q_cell=ratio * 2 * loss, **options)

    @property
    def q(self):
        damping = self.loss_x + self.loss_w - self.q_cell
        return math.inf if damping == 0 else 1.0 / damping

    @property
    def resonance(self):
        return RESONANCE * (1.0 + self.detune)

    def _matrices(self):
        w0 = self.resonance
        matrix = w0 * np.array([[-self.loss_x, -1.0], [1.0, -(self.loss_w - self.q_cell)]])
        input_column = w0 * np.array([0.5, -0.5])
        dac_column = self.dac_sign * w0 * np.array([0.5 * self.dac_ratio, -0.5])
        return matrix, input_column, dac_column, np.array([0.0, 1.0])

    def _noise(self):
        if self.noise_x == 0 and self.noise_w == 0:
            return None
        return _noise_factor(*self._noise_terms())

    def _noise_terms(self):
        # single-sided density in V/sqrt(Hz) at a cell input; time in clock periods
        matrix, _, _, _ = self._matrices()
        densities = np.array([self.noise_x, self.noise_w]) / self.full_scale
        intensity = densities ** 2 * self.clock_hz / 2.0
        return matrix, self.resonance * np.eye(2), intensity

    def run_batch(self, tones, seeds, clocks, **options):
        if self.substeps is None:
            return super().run_batch(tones, seeds, clocks, **options)
        return self._run_stepped(tones, seeds, clocks, **options)

    def _run_stepped(self, tones, seeds, clocks, history=True, stop_early=True,
                     linear_range=None, initial_spread=0.0, peak_points=1, dither=0.0):
        tones, seeds = _batch(tones, seeds)
        settings = _settings(clocks, history, stop_early, linear_range, initial_spread, dither)
        _count(peak_points, "peak_points")
        batch = len(tones)
        w0 = self.resonance
        if self.curve is None:
            cell = lambda state: state
        else:
            cell = self.curve.normalised(self.full_scale)
        amplitude = np.array([tone.amplitude for tone in tones])
        frequency = np.array([tone.frequency for tone in tones])
        phase = np.array([tone.phase for tone in tones])
        held = np.array([tone.held for tone in tones])

        # split each period at the DAC edge into RK4 steps
        first = 0
        if self.excess_delay > 0:
            first = min(max(1, round(self.excess_delay * self.substeps)), self.substeps - 1)
        steps = []
        for begin, end, count, is_early in ((0.0, self.excess_delay, first, True),
                                            (self.excess_delay, 1.0, self.substeps - first, False)):
            for index in range(count):
                length = (end - begin) / count
                steps.append((begin + index * length, length, is_early))
        moments = np.array([[start, start + length / 2, start + length] for start, length, _ in steps])

        generators = [np.random.default_rng(seed) for seed in seeds]
        start = np.array([generator.uniform(-1.0, 1.0, 2) for generator in generators]).T
        x_node, w_node = start * settings.initial_spread
        noisy = self.noise_x > 0 or self.noise_w > 0
        if noisy:
            _, _, intensity = self._noise_terms()
        half_x = 0.5 * self.dac_ratio * self.dac_sign
        half_w = 0.5 * self.dac_sign
        loss_x, loss_w, q_cell = self.loss_x, self.loss_w, self.q_cell

        def derivative(x_value, w_value, source, push_x, push_w):
            feedback = cell(w_value)
            dx = w0 * (0.5 * source + push_x - feedback - loss_x * x_value)
            dw = w0 * (cell(x_value) - 0.5 * source - push_w - loss_w * w_value + q_cell * feedback)
            return dx, dw

        bits = np.empty((batch, settings.clocks), dtype=np.int8)
        record = np.empty((batch, settings.clocks, 2)) if settings.history else None
        peak = np.zeros((2, batch))
        previous = np.zeros(batch)
        watch = _Watch(batch, settings)
        comparator = _Dither(seeds, settings.dither)

        for clock in range(settings.clocks):
            bit = np.where(w_node + comparator.at(clock) > 0.0, 1.0, -1.0)
            bits[:, clock] = bit
            state = np.array([x_node, w_node])
            if record is not None:
                record[:, clock, :] = state.T
            np.maximum(peak, np.abs(state), out=peak)
            if watch.update(clock, bit, state):
                break

            # input at every RK4 stage of the period
            angle = 2 * np.pi * frequency[:, None, None] * (clock + moments[None]) + phase[:, None, None]
            held_angle = 2 * np.pi * frequency * clock + phase
            source = amplitude[:, None, None] * np.where(held[:, None, None], np.cos(held_angle)[:, None, None],
                                                         np.cos(angle))
            if noisy:
                # constant over each step with the variance of white noise of that bandwidth
                draws = np.stack([generator.standard_normal((self.substeps, 2)) for generator in generators])

            # RK4 with the DAC held over each step
            for index, (_, length, is_early) in enumerate(steps):
                dac = previous if is_early else bit
                push_x = half_x * dac
                push_w = half_w * dac
                if noisy:
                    scale = np.sqrt(intensity / length)
                    push_x = push_x + scale[0] * draws[:, index, 0]
                    push_w = push_w - scale[1] * draws[:, index, 1]
                begin, middle, end = source[:, index, 0], source[:, index, 1], source[:, index, 2]
                k1 = derivative(x_node, w_node, begin, push_x, push_w)
                k2 = derivative(x_node + 0.5 * length * k1[0], w_node + 0.5 * length * k1[1],
                                middle, push_x, push_w)
                k3 = derivative(x_node + 0.5 * length * k2[0], w_node + 0.5 * length * k2[1],
                                middle, push_x, push_w)
                k4 = derivative(x_node + length * k3[0], w_node + length * k3[1], end, push_x, push_w)
                x_node = x_node + length / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
                w_node = w_node + length / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
                np.maximum(peak[0], np.abs(x_node), out=peak[0])
                np.maximum(peak[1], np.abs(w_node), out=peak[1])
            previous = bit

        return _collect(bits, record, peak, watch, self.state_names, seeds, tones, settings.clocks)


class RationalLoop(_ContinuousLoop):
    """H(s) = numerator(s) / denominator(s) with T = 1, in controllable canonical form

    The input passes through the same H(s) as the feedback, so G(s) = H(s).
    loop_delay counts whole clocks of digital delay ahead of the DAC, and
    input_delay whole clocks of delay of the tone.
    """

    def __init__(self, numerator, denominator, loop_delay=0, excess_delay=0.0, dac_sign=1, input_delay=0):
        numerator = np.trim_zeros(_polynomial(numerator, "numerator"), "f")
        denominator = np.trim_zeros(_polynomial(denominator, "denominator"), "f")
        if denominator.size < 2:
            raise ModulatorError("the denominator must have a pole")
        if numerator.size == 0 or numerator.size >= denominator.size:
            raise ModulatorError("H(s) must be strictly proper and non-zero")
        if dac_sign not in (1, -1):
            raise ModulatorError("dac_sign must be 1 or -1")
        self.numerator = numerator / denominator[0]
        self.denominator = denominator / denominator[0]
        self.delay = _count(loop_delay, "loop_delay", 0)
        self.input_delay = _count(input_delay, "input_delay", 0)
        self.excess_delay = _delay_fraction(excess_delay)
        self.dac_sign = dac_sign
        self.order = denominator.size - 1
        self.state_names = tuple(f"s{index + 1}" for index in range(self.order))

    @classmethod
    def second_order(cls, **options):
        return cls([-RESONANCE / 2, RESONANCE ** 2 / 2], [1.0, 0.0, RESONANCE ** 2], **options)

    @classmethod
    def fourth_order(cls, **options):
        """Equation (9) with one clock of digital delay, NRZ numerator solved from h(n)"""
        denominator = np.polymul([1.0, 0.0, RESONANCE ** 2], [1.0, 0.0, RESONANCE ** 2])
        target = impulse_response([0, 0, 2, 0, 1], [1, 0, 2, 0, 1], 24)[1:]
        numerator = nrz_numerator(target, denominator, delay=1)
        return cls(numerator, denominator, loop_delay=1, **options)

    def _matrices(self):
        order = self.order
        matrix = np.zeros((order, order))
        matrix[0, :] = -self.denominator[1:]
        matrix[1:, :-1] = np.eye(order - 1)
        column = np.zeros(order)
        column[0] = 1.0
        output = np.zeros(order)
        output[order - self.numerator.size:] = self.numerator
        return matrix, column, self.dac_sign * column, output


# pulse responses

def impulse_response(numerator, denominator, count):
    """h(0..count-1) of numerator(z^-1) / denominator(z^-1)"""
    numerator = _polynomial(numerator, "numerator")
    denominator = _polynomial(denominator, "denominator")
    count = _count(count, "count")
    response = np.zeros(count)
    for index in range(count):
        value = numerator[index] if index < numerator.size else 0.0
        for lag in range(1, min(index, denominator.size - 1) + 1):
            value -= denominator[lag] * response[index - lag]
        response[index] = value / denominator[0]
    return response


def pulse_response(loop, count):
    """Filter output at clock edges 1..count after a single +1 DAC pulse in period 0"""
    if not isinstance(loop, _LinearLoop):
        raise ModulatorError("pulse_response needs a linear loop")
    count = _count(count, "count")
    transition, early, late, output = loop._discrete()
    size = transition.shape[0]
    state = np.zeros(size)
    response = []
    pulses = {loop.delay: late, loop.delay + 1: early}
    for clock in range(count):
        state = transition @ state + pulses.get(clock, np.zeros(size))
        response.append(output @ state)
    return np.array(response)


def nrz_numerator(target, denominator, delay=0):
    """Numerator of H(s) over a known denominator whose sampled NRZ response is target(1..N)

    With delay = d the DAC pulse starts d clocks late, so the filter itself
    must give target(n + d) at edge n.
    """
    target = _polynomial(target, "target")
    denominator = np.trim_zeros(_polynomial(denominator, "denominator"), "f")
    order = denominator.size - 1
    delay = _count(delay, "delay", 0)
    wanted = target[delay:]
    if wanted.size < order:
        raise ModulatorError("the target is shorter than the filter order")

    # one column per numerator coefficient, each the sampled response of s^k / D(s)
    columns = []
    for power in range(order):
        numerator = np.zeros(power + 1)
        numerator[0] = 1.0
        columns.append(pulse_response(RationalLoop(numerator, denominator), wanted.size))
    system = np.array(columns).T
    solution, _, rank, _ = np.linalg.lstsq(system, wanted, rcond=None)
    if rank < order:
        raise ModulatorError("the sampled responses do not fix the numerator")
    residual = np.max(np.abs(system @ solution - wanted))
    if residual > 1e-8 * max(1.0, np.max(np.abs(wanted))):
        raise ModulatorError(f"no numerator over this denominator fits the target (residual {residual:.3g})")
    return solution[::-1]
