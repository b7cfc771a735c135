"""Converter model"""

import dataclasses
import math

import numpy as np

from model import comparator, encoder, folders, interp, ladder
from model.parameters import FOLDERS, PAIRS, SIGNALS, ParameterError

SAMPLE_RATE_HZ = 100e6
RECORD = 4096
BINS = {"30mhz": 1229, "49mhz": 2007}
LEVEL_DBFS = -0.5
GRID = 512                  # least points on one input period
GRID_LIMIT = 16384
READ_POINTS = 8192          # points a period for reading at any time
HARMONIC_FLOOR = 1e-9       # largest harmonic above a quarter of the grid, relative
NOISE_REACH = 7.0           # noise flips no decision beyond this many sigma
POINTS_PER_CODE = 128
COARSE_TAPS = (16, 32, 48)
NOMINAL_SEED = 1

# Transitions are searched from 4.5 LSB beyond the range ends on a 0.25 LSB grid
SEARCH_MARGIN_LSB = 4.5
SEARCH_STEP_LSB = 0.25
NEWTON_STEPS = 3

# Draw streams of an instance's seed
STREAM_STATIC = 1
STREAM_SINE = 2

# Instances handled at once in the dynamic path, instances and crossings in the static one
BATCH = 16
CHUNK_INSTANCES = 32
CHUNK_CROSSINGS = 2048


class ModelError(Exception):
    """The model cannot give a trustworthy figure."""


@dataclasses.dataclass
class Instance:
    """One converter: the parameters of its corner and its own errors."""
    parameters: object
    pair_offset_v: np.ndarray   # (4, 9) in VIN terms
    tail_error: np.ndarray      # (4, 9) relative
    load_error: np.ndarray      # (4, 2) relative, P and N loads
    preamp_offset_v: np.ndarray  # (19,) at INP - INN, 16 fine then 3 coarse
    latch_offset_v: np.ndarray  # (19,) at POP - PON
    seed: int                   # noise, jitter and metastability

    def scaled(self, factor):
        """Return this instance with every drawn offset and error times factor."""
        return dataclasses.replace(
            self, pair_offset_v=self.pair_offset_v * factor, tail_error=self.tail_error * factor,
            load_error=self.load_error * factor, preamp_offset_v=self.preamp_offset_v * factor,
            latch_offset_v=self.latch_offset_v * factor)


class Chain:
    """What every instance of one parameter set shares."""

    def __init__(self, parameters):
        parameters.check()
        self.parameters = parameters
        self.corner = parameters.corner
        self.pairs = folders.geometry(parameters)
        self.weights = interp.weights(parameters)
        self.delays = interp.delays(parameters)
        self.averaging = comparator.averaging_matrix(parameters)
        self.dc_matrix = self.averaging @ self.weights
        self.latch_noise = comparator.latch_noise(parameters)
        self.gain = parameters.comparator.preamp_gain
        self.coarse_taps = np.array([self.corner.vrefn + n * self.corner.lsb
                                     for n in COARSE_TAPS])
        self.coarse_profile = ladder.tap_profile(np.array(COARSE_TAPS))
        self.metastable_v = comparator.metastable_band(
            parameters.comparator.gm_over_c, SAMPLE_RATE_HZ, self.corner.vdd)

        # Delay of each path from the VIN node to a latch, for slow ramps
        folder = parameters.folders
        common = (1 / (2 * math.pi * folder.input_pole_hz) + 1 / (2 * math.pi * folder.pole_hz)
                  + comparator.preamp_delay(parameters))
        self.delay_matrix = self.averaging @ (self.weights * (self.delays + common))
        self._grids = {}

    def grid(self, amplitude_v, offset_v):
        """Return the points a period needs for a sine's fold, a power of two.

        The fold of a sine is a function of phase alone, so its harmonics do not depend on
        the frequency. The grid doubles until the harmonics in the top half of the
        spectrum lie below HARMONIC_FLOOR of the largest.
        """
        key = (round(amplitude_v, 12), round(offset_v, 12))
        if key not in self._grids:
            points = GRID
            while True:
                theta = 2 * math.pi * np.arange(points) / points
                fold = folders.fold(self.pairs, (offset_v + amplitude_v * np.sin(theta))[None])
                spectrum = np.abs(np.fft.rfft(fold[0], axis=-1))
                if spectrum[:, points // 4:].max() <= HARMONIC_FLOOR * spectrum.max():
                    break
                points *= 2
                if points > GRID_LIMIT:
                    raise ModelError(f"the fold needs more than {GRID_LIMIT} points a period")
            self._grids[key] = points
        return self._grids[key]

    def transfer(self, frequency_hz, stage, shift_s=0.0):
        """Return the response from the folder outputs to stage, shape (H, 16, 4)."""
        frequency = np.asarray(frequency_hz, dtype=float)
        parameters = self.parameters
        result = interp.response(parameters, frequency)
        result = result * folders.pole_response(parameters.folders.pole_hz, frequency)[:, None, None]
        if stage == "latch":
            preamp = comparator.preamp_response(parameters, frequency)
            result = np.einsum("sr,hrj->hsj", self.averaging, result * preamp[:, None, None])
        elif stage != "ring":
            raise ValueError(f"stage must be 'ring' or 'latch', not {stage!r}")
        if shift_s:
            result = result * np.exp(2j * np.pi * frequency * shift_s)[:, None, None]
        return result


@dataclasses.dataclass
class Batch:
    """Instances of one parameter set stacked along a first axis."""
    chain: Chain
    pair_offset_v: np.ndarray
    tail_error: np.ndarray
    load_error: np.ndarray
    preamp_offset_v: np.ndarray
    latch_offset_v: np.ndarray
    seeds: list

    @property
    def count(self):
        return len(self.seeds)

    def part(self, start, stop):
        return Batch(self.chain, self.pair_offset_v[start:stop], self.tail_error[start:stop],
                     self.load_error[start:stop], self.preamp_offset_v[start:stop],
                     self.latch_offset_v[start:stop], self.seeds[start:stop])

    def dc_offset(self):
        """Return the fine latch inputs' DC offsets, shape (B, 16)."""
        return (self.preamp_offset_v[:, :SIGNALS] @ self.chain.averaging.T
                + self.latch_offset_v[:, :SIGNALS])


def stack(instances, chain=None):
    """Return a Batch of instances that share one parameter set."""
    if not instances:
        raise ModelError("no instances")
    parameters = instances[0].parameters
    if any(instance.parameters is not parameters for instance in instances):
        raise ModelError("instances of different parameter sets")
    chain = chain or Chain(parameters)
    return Batch(chain,
                 np.stack([i.pair_offset_v for i in instances]),
                 np.stack([i.tail_error for i in instances]),
                 np.stack([i.load_error for i in instances]),
                 np.stack([i.preamp_offset_v for i in instances]),
                 np.stack([i.latch_offset_v for i in instances]),
                 [i.seed for i in instances])


def nominal_instance(parameters):
    """Return the instance without mismatch; its noise, jitter and metastability stay."""
    parameters.check()
    channels = SIGNALS + comparator.COARSE
    return Instance(parameters, np.zeros((FOLDERS, PAIRS)), np.zeros((FOLDERS, PAIRS)),
                    np.zeros((FOLDERS, 2)), np.zeros(channels), np.zeros(channels), NOMINAL_SEED)


def draw_instances(parameters, count, seed, scale=1.0):
    """Return count instances, every drawn offset and error multiplied by scale."""
    parameters.check()
    if parameters.mismatch is None:
        raise ParameterError("the parameter set holds no mismatch sigmas")
    generator = np.random.default_rng(seed)
    pairs = folders.geometry(parameters)
    pair, tail, load = folders.draw_errors(pairs, parameters.mismatch, generator, count)
    preamp, latch = comparator.draw_offsets(parameters, generator, count)
    seeds = generator.integers(0, 2 ** 62, size=count)
    return [Instance(parameters, pair[i] * scale, tail[i] * scale, load[i] * scale,
                     preamp[i] * scale, latch[i] * scale, int(seeds[i])) for i in range(count)]


# Static inputs

def _fold(batch, vin, slope=None, derivative=False, rows=None):
    """Return the folder outputs of the batch (or of its rows) at inputs vin (B, P)."""
    chain = batch.chain
    pick = slice(None) if rows is None else rows
    return folders.fold(chain.pairs, vin, batch.pair_offset_v[pick], batch.tail_error[pick],
                        batch.load_error[pick], vin_slope=slope,
                        derivative=derivative)


def _dc_latch(batch, vin, slope_v_per_s=0.0):
    """Return the fine latch inputs (B, 16, P) at DC inputs vin (B or 1, P)."""
    chain = batch.chain
    vin = np.atleast_2d(vin)
    if slope_v_per_s:
        slope = np.full(vin.shape, float(slope_v_per_s))
        fold, fold_slope = _fold(batch, vin, slope, derivative=True)
        latch = (np.einsum("sj,bjp->bsp", chain.dc_matrix, fold)
                 - slope_v_per_s * np.einsum("sj,bjp->bsp", chain.delay_matrix, fold_slope))
    else:
        latch = np.einsum("sj,bjp->bsp", chain.dc_matrix, _fold(batch, vin))
    return latch + batch.dc_offset()[:, :, None]


def latch_inputs(instance, vin, slope_v_per_s=0.0):
    """Return the fine comparators' latch inputs (POP - PON, V, no noise), shape (16, P).

    A non-zero slope delays the input by the chain's DC group delay, path by path, and
    moves the taps and the tail nodes as that slope does.
    """
    vin = np.asarray(vin, dtype=float)
    if vin.ndim != 1:
        raise ValueError("vin must be one-dimensional")
    return _dc_latch(stack([instance]), vin[None], slope_v_per_s)[0]


def _coarse_thresholds(batch):
    """Return each coarse comparator's static transition in VIN, shape (B, 3)."""
    chain = batch.chain
    return (chain.coarse_taps[None] - batch.preamp_offset_v[:, SIGNALS:]
            - batch.latch_offset_v[:, SIGNALS:] / chain.gain)


def fine_transitions(batch, noise=None):
    """Return every zero crossing of the fine latch inputs near the range.

    Returns arrays (instance, comparator, position in V, slope in V/V) over all crossings
    between VREFN and VREFP widened by SEARCH_MARGIN_LSB, and the signs (B, 16) at the
    lower end. With noise (B, 16, K), crossing m of comparator s moves by one draw of
    the latch noise over its slope, as a slow ramp crosses it once.
    """
    chain = batch.chain
    corner = chain.corner
    low = corner.vrefn - SEARCH_MARGIN_LSB * corner.lsb
    high = corner.vrefp + SEARCH_MARGIN_LSB * corner.lsb
    points = int(round((high - low) / (SEARCH_STEP_LSB * corner.lsb))) + 1
    grid = np.linspace(low, high, points)

    # Bracket each crossing on the coarse grid
    # Work in chunks: temporaries of a few megabytes stay in cache and are not mapped anew.
    found = []
    start = np.empty((batch.count, SIGNALS), dtype=bool)
    for first in range(0, batch.count, CHUNK_INSTANCES):
        part = batch.part(first, min(first + CHUNK_INSTANCES, batch.count))
        latch = _dc_latch(part, grid[None])
        above = latch > 0
        start[first:first + part.count] = above[:, :, 0]
        instance, signal, step = np.nonzero(above[:, :, 1:] != above[:, :, :-1])
        found.append((instance + first, signal, step, latch[instance, signal, step],
                      latch[instance, signal, step + 1]))
    instance, signal, step, value_lower, value_upper = (np.concatenate(column)
                                                        for column in zip(*found))

    # Refine each by Newton steps kept inside the bracket
    position = np.empty(instance.size)
    slope = np.empty(instance.size)
    for first in range(0, instance.size, CHUNK_CROSSINGS):
        pick = slice(first, first + CHUNK_CROSSINGS)
        position[pick], slope[pick] = _refine(batch, instance[pick], signal[pick],
                                              grid[step[pick]], grid[step[pick] + 1],
                                              value_lower[pick], value_upper[pick])

    # Move each crossing by its noise draw
    if noise is not None:
        order = np.lexsort((position, signal, instance))
        instance, signal, position, slope = (instance[order], signal[order], position[order],
                                             slope[order])
        group = instance * SIGNALS + signal
        first = np.searchsorted(group, group, side="left")
        ordinal = np.arange(group.size) - first
        if ordinal.size and ordinal.max() >= noise.shape[2]:
            raise ModelError(f"a comparator crosses zero {ordinal.max() + 1} times near the range")
        draw = noise[instance, signal, ordinal] * chain.latch_noise[signal]
        position = position - draw / slope
    return instance, signal, position, slope, start


def _refine(batch, instance, signal, lower, upper, value_lower, value_upper):
    """Return the zero crossings inside their brackets and the latch slopes there."""
    offset = batch.dc_offset()[instance, signal]
    row = batch.chain.dc_matrix[signal]
    position = lower - value_lower * (upper - lower) / (value_upper - value_lower)
    rising = value_upper > value_lower
    for _ in range(NEWTON_STEPS):
        fold, fold_slope = _fold(batch, position[:, None], derivative=True, rows=instance)
        value = np.einsum("kj,kj->k", row, fold[:, :, 0]) + offset
        slope = np.einsum("kj,kj->k", row, fold_slope[:, :, 0])
        move_up = (value < 0) == rising
        lower = np.where(move_up, position, lower)
        upper = np.where(move_up, upper, position)
        step_to = position - value / np.where(slope == 0, np.inf, slope)
        inside = (step_to >= lower) & (step_to <= upper)
        position = np.where(inside, step_to, (lower + upper) / 2)
    return position, slope


def _toggles(batch, noise=None, coarse_noise=None):
    """Return the comparator toggles of every instance: instance, bit and position (V),
    and the packed comparator words at the lower end of the search."""
    chain = batch.chain
    instance, signal, position, _, start = fine_transitions(batch, noise)
    coarse = _coarse_thresholds(batch)
    if coarse_noise is not None:
        coarse = coarse - coarse_noise * chain.parameters.comparator.input_noise_v
    count = batch.count
    coarse_instance = np.repeat(np.arange(count), comparator.COARSE)
    coarse_signal = np.tile(np.arange(SIGNALS, SIGNALS + comparator.COARSE), count)
    return (np.concatenate((instance, coarse_instance)),
            np.concatenate((signal, coarse_signal)).astype(np.uint32),
            np.concatenate((position, coarse.ravel())),
            encoder.fine_words(start))


def grid_codes(batch, points_per_code=POINTS_PER_CODE, noise=None, coarse_noise=None):
    """Return the codes of every instance on the static grid, shape (B, G), and the grid.

    The grid runs from VREFN - 0.5 LSB to VREFP + 0.5 LSB with points_per_code points a
    code. Bits come from the instance's static transitions and pass the bit-true encoder.
    """
    grid = code_grid(batch.chain.corner, points_per_code)
    instance, bit, position, initial = _toggles(batch, noise, coarse_noise)
    toggles = np.zeros((batch.count, grid.size + 1), dtype=np.uint32)
    index = np.searchsorted(grid, position, side="right")
    np.bitwise_xor.at(toggles, (instance, index), np.uint32(1) << bit)
    words = np.bitwise_xor.accumulate(toggles, axis=1)[:, :grid.size] ^ initial[:, None]
    return _encode_packed(words), grid


def code_grid(corner, points_per_code=POINTS_PER_CODE):
    """Return the static grid from VREFN - 0.5 LSB to VREFP + 0.5 LSB."""
    if points_per_code < 1:
        raise ValueError("points_per_code must be at least 1")
    codes = encoder.TOP_CODE + 2
    return np.linspace(corner.vrefn - 0.5 * corner.lsb, corner.vrefp + 0.5 * corner.lsb,
                       codes * points_per_code + 1)


def grid_present(count, grid, instance, bit, position, initial):
    """Return which codes appear on the grid, shape (count, 64), from comparator toggles.

    This reads the same codes as encoding every grid point, but encodes each stretch
    between two toggles once, where the stretch holds a grid point.
    """
    index = np.searchsorted(grid, position, side="right")
    order = np.lexsort((index, instance))
    instance, index = instance[order], index[order]
    mask = np.uint32(1) << bit[order]

    # Words after each toggle, by a running parity within each instance
    running = np.bitwise_xor.accumulate(mask)
    first = np.searchsorted(instance, np.arange(count), side="left")
    before = np.zeros(count, dtype=np.uint32)
    has = first > 0
    before[has] = running[first[has] - 1]
    words = running ^ before[instance] ^ initial[instance]

    # Keep each stretch that holds a grid point
    following = np.append(index[1:], grid.size)
    last = np.append(instance[1:] != instance[:-1], True)
    following[last] = grid.size
    sampled = following > index
    head = np.full(count, grid.size)
    head[instance[::-1]] = index[::-1]
    present = np.zeros((count, encoder.TOP_CODE + 1), dtype=bool)
    lead = head > 0
    present[np.flatnonzero(lead), _encode_packed(initial[lead])] = True
    present[instance[sampled], _encode_packed(words[sampled])] = True
    return present


def _encode_packed(words):
    """Return the codes of packed 19-bit words, fine in bits 0 to 15, coarse above."""
    coarse = ((words >> 16) & 1) + ((words >> 17) & 1) + ((words >> 18) & 1)
    return encoder.encode_words(words & 0xFFFF, coarse)


def present_codes(codes):
    """Return which of the 64 codes appear in each row of codes, shape (B, 64)."""
    codes = np.atleast_2d(codes)
    present = np.zeros((codes.shape[0], encoder.TOP_CODE + 1), dtype=bool)
    present[np.arange(codes.shape[0])[:, None], codes] = True
    return present


def static_noise(batch, crossings=16):
    """Return the fixed noise draws of the static transitions: fine (B, 16, K), coarse (B, 3)."""
    fine = np.empty((batch.count, SIGNALS, crossings))
    coarse = np.empty((batch.count, comparator.COARSE))
    for index, seed in enumerate(batch.seeds):
        generator = np.random.default_rng([seed, STREAM_STATIC])
        fine[index] = generator.standard_normal((SIGNALS, crossings))
        coarse[index] = generator.standard_normal(comparator.COARSE)
    return fine, coarse


def complete(batch, points_per_code=POINTS_PER_CODE, noise=True):
    """Return whether every code appears in each instance, shape (B,)."""
    fine_noise, coarse_noise = static_noise(batch) if noise else (None, None)
    grid = code_grid(batch.chain.corner, points_per_code)
    present = grid_present(batch.count, grid, *_toggles(batch, fine_noise, coarse_noise))
    return present.all(axis=1)


def transition(batch, n, reach_lsb=8.0):
    """Return transition n, V, no noise: comparator n mod 16's static zero crossing nearest
    n, or NaN where it has none within reach_lsb of n (the offset bench's bracket)."""
    corner = batch.chain.corner
    target = corner.vrefn + n * corner.lsb
    instance, signal, position, _, _ = fine_transitions(batch)
    keep = (signal == n % SIGNALS) & (np.abs(position - target) < reach_lsb * corner.lsb)
    found = np.full(batch.count, np.nan)
    distance = np.full(batch.count, np.inf)
    for i, p in zip(instance[keep], position[keep]):
        if abs(p - target) < distance[i]:
            distance[i] = abs(p - target)
            found[i] = p
    return found


# Periodic steady state of a sine

def _periodic(batch, frequency_hz, amplitude_v, offset_v, phase_rad, stage, shift_s=0.0):
    """Return the harmonics of one input period of the chosen stage, shape (B, 16, G/2 + 1).

    Every signal after the static folding is periodic with the input, so the folder
    outputs are computed on one period of G points, and each linear stage is applied at
    the harmonics. The DC offsets of the latch stage are included.
    """
    chain = batch.chain
    grid = chain.grid(amplitude_v, offset_v)
    parameters = chain.parameters
    omega = 2 * math.pi * frequency_hz
    theta = 2 * math.pi * np.arange(grid) / grid

    # Pass the source's divider and the VIN node pole
    gain = parameters.folders.input_gain
    input_node = gain * amplitude_v * folders.pole_response(parameters.folders.input_pole_hz,
                                                            frequency_hz) * np.exp(1j * phase_rad)
    rotation = np.exp(1j * theta)
    vin = gain * offset_v + np.imag(input_node * rotation)
    slope = np.imag(1j * omega * input_node * rotation)
    acceleration = np.imag(-omega ** 2 * input_node * rotation)

    # Fold, then filter at the harmonics
    fold = folders.fold(chain.pairs, vin[None], batch.pair_offset_v, batch.tail_error,
                        batch.load_error, vin_slope=slope[None],
                        vin_acceleration=acceleration[None])
    harmonics = np.arange(grid // 2 + 1)
    spectrum = np.fft.rfft(fold, axis=-1)
    transfer = chain.transfer(harmonics * frequency_hz, stage, shift_s)
    filtered = np.einsum("hsj,bjh->bsh", transfer, spectrum)
    if stage == "latch":
        filtered[:, :, 0] += grid * batch.dc_offset()
    return filtered


def _on_grid(filtered, frequency_hz, points):
    """Return values and time derivatives of periodic signals on points per period."""
    grid = 2 * (filtered.shape[-1] - 1)
    if points < grid:
        raise ValueError("the output grid must not be coarser than the fold's")
    harmonics = np.arange(filtered.shape[-1])
    scale = points / grid
    values = np.fft.irfft(filtered, n=points, axis=-1) * scale
    derivative = np.fft.irfft(filtered * (2j * math.pi * frequency_hz * harmonics), n=points,
                              axis=-1) * scale
    return values, derivative


def _read_periodic(values, derivative, cycles, period_s):
    """Read periodic grid signals (B, 16, G) at phases cycles (B, N) by cubic Hermite."""
    grid = values.shape[-1]
    position = np.mod(cycles, 1.0) * grid
    index = np.floor(position).astype(np.int64)
    fraction = position - index
    index %= grid
    following = (index + 1) % grid
    step = period_s / grid

    def take(array, where):
        return np.take_along_axis(array, np.broadcast_to(where[:, None, :], (
            array.shape[0], array.shape[1], where.shape[-1])), axis=-1)

    t = fraction[:, None, :]
    t2, t3 = t * t, t * t * t
    return ((2 * t3 - 3 * t2 + 1) * take(values, index)
            + (t3 - 2 * t2 + t) * step * take(derivative, index)
            + (-2 * t3 + 3 * t2) * take(values, following)
            + (t3 - t2) * step * take(derivative, following))


def sine_response(instance, frequency_hz, amplitude_v, offset_v, phase_rad, times_s, stage="ring"):
    """Return S_s(t) (stage 'ring') or the latch inputs (stage 'latch'), shape (16, N),
    in periodic steady state for VIN(t) = offset + amplitude sin(2 pi f t + phase)."""
    times = np.asarray(times_s, dtype=float)
    filtered = _periodic(stack([instance]), frequency_hz, amplitude_v, offset_v, phase_rad, stage)
    values, derivative = _on_grid(filtered, frequency_hz,
                                  max(READ_POINTS, 2 * (filtered.shape[-1] - 1)))
    return _read_periodic(values, derivative, (frequency_hz * times)[None], 1 / frequency_hz)[0]


def sine_amplitude(corner, level_dbfs=LEVEL_DBFS):
    """Return the amplitude of a sine at level_dbfs of the range."""
    return (corner.vrefp - corner.vrefn) / 2 * 10 ** (level_dbfs / 20)


def convert_sine(batch, sine_bin, record=RECORD, level_dbfs=LEVEL_DBFS):
    """Return the codes (B, record) of a coherent sine in sine_bin, sampled at 100 MS/s.

    Offsets, noise, jitter and metastability are included; the draws come from each
    instance's seed.
    """
    chain = batch.chain
    parameters = chain.parameters
    corner = chain.corner
    comparators = parameters.comparator
    frequency = sine_bin * SAMPLE_RATE_HZ / record
    amplitude = sine_amplitude(corner, level_dbfs)
    offset = (corner.vrefp + corner.vrefn) / 2
    aperture = comparators.aperture_delay_s
    count = batch.count
    generators = [np.random.default_rng([seed, STREAM_SINE, sine_bin]) for seed in batch.seeds]
    jitter = np.stack([generator.standard_normal(record) for generator in generators])
    jitter *= comparators.jitter_s

    # Sample the fine latch inputs on the record's phases
    # A coherent record visits every one of its own phases once, so the signals are
    # sampled in phase order and the codes put in time order at the end.
    filtered = _periodic(batch, frequency, amplitude, offset, 0.0, "latch", shift_s=aperture)
    grid = 2 * (filtered.shape[-1] - 1)
    fine = np.fft.irfft(filtered.astype(np.complex64), n=record, axis=-1)
    fine *= record / grid

    # Find the samples that noise or jitter can turn
    harmonics = np.arange(filtered.shape[-1])
    slope_bound = 4 * math.pi * frequency / grid * (harmonics * np.abs(filtered)).sum(axis=-1)
    reach = NOISE_REACH * (chain.latch_noise[None, :] + comparators.jitter_s * slope_bound)
    near = (np.abs(fine) < reach[:, :, None].astype(np.float32)).any(axis=1)

    # Move those by the jitter and add the preamp noise through the averaging ring
    # The jitter term takes the slope from a central difference on the record's grid.
    averaging = chain.averaging * comparators.input_noise_v
    step = 1 / (frequency * record)
    for index, generator in enumerate(generators):
        columns = np.flatnonzero(near[index])
        signals = fine[index]
        slope = (signals[:, (columns + 1) % record] - signals[:, columns - 1]) / (2 * step)
        signals[:, columns] += (slope * jitter[index, columns]
                                + averaging @ generator.standard_normal((SIGNALS, columns.size)))

    # Sample the coarse latch inputs, a sine through the same poles
    gain = parameters.folders.input_gain
    node = gain * amplitude * folders.pole_response(parameters.folders.input_pole_hz, frequency)
    middle = ladder.tap_feedthrough(parameters.ladder, frequency, ladder.RANGE_LSB // 2)
    preamp = comparator.preamp_response(parameters, frequency)
    moving = node * (1 - middle * chain.coarse_profile) * preamp
    angle = 2 * math.pi * (np.arange(record)[None, :] / record + frequency * (jitter + aperture))
    swing = np.abs(moving)[None, :, None] * np.sin(angle[:, None, :]
                                                   + np.angle(moving)[None, :, None])
    coarse = (chain.gain * (gain * offset - chain.coarse_taps[None, :, None] + swing
                            + batch.preamp_offset_v[:, SIGNALS:, None])
              + batch.latch_offset_v[:, SIGNALS:, None])
    coarse_sigma = comparators.input_noise_v * chain.gain
    for index, generator in enumerate(generators):
        where = np.abs(coarse[index]) < NOISE_REACH * coarse_sigma
        coarse[index][where] += coarse_sigma * generator.standard_normal(int(where.sum()))

    # Decide, with a random bit where the latch cannot resolve in half a period
    fine_bits = fine > 0
    coarse_bits = coarse > 0
    undecided = ((np.abs(fine) < chain.metastable_v).any(axis=(1, 2))
                 | (np.abs(coarse) < chain.metastable_v).any(axis=(1, 2)))
    for index in np.flatnonzero(undecided):
        fine_bits[index] = comparator.decide(fine[index], chain.metastable_v, generators[index])
        coarse_bits[index] = comparator.decide(coarse[index], chain.metastable_v,
                                               generators[index])

    # Encode, then put the codes in time order
    packed = np.packbits(fine_bits, axis=1, bitorder="little")
    words = packed[:, 0].astype(np.uint32) | (packed[:, 1].astype(np.uint32) << 8)
    codes = encoder.encode_words(words, coarse_bits.sum(axis=1))
    sample = (np.arange(record) * sine_bin) % record
    return codes[:, sample]


def sndr_db(codes, sine_bin):
    """Return the SNDR of coherent codes (..., N) in sine_bin, dB."""
    codes = np.asarray(codes, dtype=float)
    record = codes.shape[-1]
    if not 0 < sine_bin < record // 2:
        raise ValueError(f"bin {sine_bin} outside 1 to {record // 2 - 1}")
    spectrum = np.abs(np.fft.rfft(codes - codes.mean(axis=-1, keepdims=True), axis=-1)) ** 2
    weight = np.full(spectrum.shape[-1], 2.0)
    weight[0] = 0.0
    weight[-1] = 1.0 if record % 2 == 0 else 2.0
    power = spectrum * weight
    signal = power[..., sine_bin]
    rest = power.sum(axis=-1) - signal
    if np.any(rest <= 0):
        raise ModelError("no noise or distortion in the record")
    return 10 * np.log10(signal / rest)


def sndr(batch, sine_bin, record=RECORD):
    """Return the SNDR of every instance of the batch, dB, in batches of BATCH."""
    result = []
    for start in range(0, batch.count, BATCH):
        part = batch.part(start, min(start + BATCH, batch.count))
        result.append(sndr_db(convert_sine(part, sine_bin, record), sine_bin))
    return np.concatenate(result)


def yield_percent(batch, points_per_code=POINTS_PER_CODE):
    """Return the share of instances with every code, %, noise included."""
    return 100.0 * float(complete(batch, points_per_code).mean())


def sigma_scale(instances, target_percent, resolution=0.01, chain=None, limit=64.0):
    """Return the largest factor on every drawn offset and error at which yield holds target.

    The same draws are scaled. Returns 0 where even the instances without mismatch miss.
    """
    base = stack(instances, chain)

    def holds(scale):
        scaled = dataclasses.replace(base, pair_offset_v=base.pair_offset_v * scale,
                                     tail_error=base.tail_error * scale,
                                     load_error=base.load_error * scale,
                                     preamp_offset_v=base.preamp_offset_v * scale,
                                     latch_offset_v=base.latch_offset_v * scale)
        return yield_percent(scaled) >= target_percent

    return bisect(holds, resolution, limit)[0]


def bisect(holds, resolution, limit):
    """Return (low, high) with holds(low) and not holds(high), high - low <= resolution.

    The search starts at 1, doubles while holds is true, and returns (0, 0) where
    holds(0) is false already.
    """
    if not holds(0.0):
        return 0.0, 0.0
    low, high = 0.0, 1.0
    while holds(high):
        low, high = high, 2 * high
        if high > limit:
            raise ModelError(f"the yield holds beyond a factor of {limit}")
    while high - low > resolution:
        middle = (low + high) / 2
        if holds(middle):
            low = middle
        else:
            high = middle
    return low, high


def sigma(values):
    """Return the sample standard deviation of values (n - 1)."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ModelError("sigma needs two values or more")
    if not np.all(np.isfinite(values)):
        raise ModelError("a value is not finite")
    return float(np.std(values, ddof=1))


def median(values):
    """Return the median of values."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 1:
        raise ModelError("median needs a value")
    if not np.all(np.isfinite(values)):
        raise ModelError("a value is not finite")
    return float(np.median(values))
