"""Converter model: SNDR, yield, transitions and the parameter set"""

import copy
import json
import math

import numpy as np
import pytest
from scipy.stats import norm

from model import converter, encoder, ideal
from model.parameters import ParameterError, Parameters

BIN = 1229


def quiet(parameters):
    """Return the parameters with the dynamic and random terms made negligible."""
    parameters = copy.deepcopy(parameters)
    parameters.ladder.coupling_f = 1e-21
    parameters.comparator.input_noise_v = 1e-9
    parameters.comparator.jitter_s = 1e-18
    return parameters


def nominal_sndr(parameters, sine_bin=BIN):
    batch = converter.stack([converter.nominal_instance(parameters)])
    return float(converter.sndr(batch, sine_bin)[0])


def lsb_of(parameters, volts):
    corner = parameters.corner
    return (np.asarray(volts) - corner.vrefn) / corner.lsb


# SNDR
def test_sndr_of_an_ideal_six_bit_quantizer():
    print("model converter: ideal 6-bit SNDR at -0.5 dBFS")
    corner = ideal.parameters().corner
    sample = np.arange(converter.RECORD)
    amplitude = converter.sine_amplitude(corner) / corner.lsb
    assert amplitude == pytest.approx(32 * 10 ** (-0.5 / 20))
    vin = 32 + amplitude * np.sin(2 * math.pi * BIN * sample / converter.RECORD)
    codes = np.clip(np.floor(vin), 0, 63)
    assert converter.sndr_db(codes, BIN) == pytest.approx(6.02 * 6 + 1.76 - 0.5, abs=0.3)


def test_sndr_of_a_known_spur():
    print("model converter: SNDR of a sine with one spur 20 dB down")
    sample = np.arange(converter.RECORD)
    signal = np.sin(2 * math.pi * BIN * sample / converter.RECORD)
    spur = 0.1 * np.sin(2 * math.pi * 77 * sample / converter.RECORD)
    assert converter.sndr_db(signal + spur + 3.0, BIN) == pytest.approx(20.0, abs=1e-6)
    assert converter.sndr_db(signal + 0.5 * spur, BIN) == pytest.approx(26.02, abs=0.01)
    with pytest.raises(ValueError):
        converter.sndr_db(signal, converter.RECORD // 2)


def test_ideal_chain_is_an_ideal_quantizer():
    print("model converter: the quiet ideal parameter set")
    value = nominal_sndr(quiet(ideal.parameters()))
    assert value == pytest.approx(37.2, abs=0.3)


def feedforward_following(parameters, delay_s, constant_f=0.0):
    """Return the parameters with each folder's feedforward table set to delay_s times its
    fold's slope over the transimpedance, plus constant_f."""
    parameters = copy.deepcopy(parameters)
    pairs = converter.folders.geometry(parameters)
    vin = np.linspace(0.58, 1.12, 541)
    _, slope = converter.folders.fold(pairs, vin[None], derivative=True)
    resistance = parameters.folders.amplitude_v / parameters.folders.tail_current_a
    parameters.folders.feedforward_vin_v = vin.tolist()
    parameters.folders.feedforward_f = (-delay_s * slope[0] / resistance + constant_f).tolist()
    parameters.folders.feedforward2_fs = np.zeros_like(slope[0]).tolist()
    return parameters


def test_feedforward_that_follows_the_slope_is_a_delay():
    print("model converter: feedforward as a pure delay against a constant one")
    parameters = quiet(ideal.parameters())
    clean = nominal_sndr(parameters, 2007)
    # A current of -tau dF/dt delays every fold alike, so every crossing moves alike
    delayed = nominal_sndr(feedforward_following(parameters, 0.3e-9), 2007)
    assert delayed == pytest.approx(clean, abs=0.5)
    # A constant 200 fF leads where a fold rises and lags where it falls
    constant = nominal_sndr(feedforward_following(parameters, 0.0, 200e-15), 2007)
    assert constant < clean - 6
    assert nominal_sndr(feedforward_following(parameters, 0.0, 200e-15), 41) > clean - 1


def test_pair_moved_by_four_lsb_costs_the_nominal_sndr():
    print("model converter: folder 1's pair on T24 in place of T20")
    parameters = ideal.parameters()
    before = nominal_sndr(parameters)
    moved = copy.deepcopy(parameters)
    pair = ideal.pair_positions(1).index(20)
    moved.folders.centers_v[1][pair] += 4 * moved.corner.lsb
    after = nominal_sndr(moved)
    print(f"model converter: {before:.2f} dB, {after:.2f} dB with the pair moved")
    assert before - after > 6.0


def test_sndr_is_reproducible():
    print("model converter: fixed seeds")
    parameters = ideal.parameters()
    first = converter.stack(converter.draw_instances(parameters, 3, 11))
    second = converter.stack(converter.draw_instances(parameters, 3, 11))
    assert np.array_equal(converter.sndr(first, BIN), converter.sndr(second, BIN))


# Static transitions and yield
def test_nominal_transitions_sit_on_the_ideal_ones():
    print("model converter: transitions of the ideal parameter set")
    parameters = ideal.parameters()
    batch = converter.stack([converter.nominal_instance(parameters)])
    _, signal, position, slope, _ = converter.fine_transitions(batch)
    n = lsb_of(parameters, position)
    inside = (n > 0.5) & (n < 63.5)
    assert inside.sum() == 63
    assert np.abs(n[inside] - np.round(n[inside])).max() < 0.1
    assert np.array_equal(np.round(n[inside]).astype(int) % 16, signal[inside])
    assert converter.complete(batch).all()


def test_transitions_are_zero_crossings():
    print("model converter: latch inputs vanish at the transitions")
    parameters = ideal.parameters()
    instance = converter.draw_instances(parameters, 1, 5)[0]
    batch = converter.stack([instance])
    _, signal, position, slope, _ = converter.fine_transitions(batch)
    for s, p, g in zip(signal, position, slope):
        latch = converter.latch_inputs(instance, np.array([p - 1e-5, p, p + 1e-5]))[s]
        assert abs(latch[1]) < 1e-9
        assert (latch[2] - latch[0]) / 2e-5 == pytest.approx(g, rel=1e-3)


def test_pair_offset_moves_its_transition_up():
    print("model converter: a pair offset and transition 28")
    parameters = ideal.parameters()
    instance = converter.nominal_instance(parameters)
    moved = copy.deepcopy(instance)
    pair = ideal.pair_positions(3).index(28)
    moved.pair_offset_v[3, pair] = 2e-3
    before = converter.transition(converter.stack([instance]), 28)[0]
    after = converter.transition(converter.stack([moved]), 28)[0]

    # The neighbouring pairs' slopes oppose the pair's own at its crossing, which leaves
    # S_f = 1 - 2 sech^2(16 LSB / w) of it, so the crossing moves by the offset over S_f
    share = 1 - 2 / math.cosh(16 / 12) ** 2
    assert after - before == pytest.approx(2e-3 / share, rel=0.2)


def test_coarse_offset_moves_its_threshold_down():
    print("model converter: coarse preamp and latch offsets")
    parameters = ideal.parameters()
    instance = converter.nominal_instance(parameters)
    instance.preamp_offset_v[16] = 5e-3
    instance.latch_offset_v[17] = 29e-3
    thresholds = converter._coarse_thresholds(converter.stack([instance]))[0]
    assert lsb_of(parameters, thresholds) == pytest.approx(
        [16 - 0.8, 32 - 29e-3 / parameters.comparator.preamp_gain / 6.25e-3, 48])


def test_grid_stretches_read_as_every_grid_point():
    print("model converter: stretch encoding against the whole grid")
    parameters = ideal.parameters()
    batch = converter.stack(converter.draw_instances(parameters, 60, 2, scale=1.2))
    fine_noise, coarse_noise = converter.static_noise(batch)
    for points in (1, 8, 128):
        codes, grid = converter.grid_codes(batch, points, fine_noise, coarse_noise)
        whole = converter.present_codes(codes)
        toggles = converter._toggles(batch, fine_noise, coarse_noise)
        assert np.array_equal(whole, converter.grid_present(batch.count, grid, *toggles))
    assert 0 < whole.all(axis=1).sum() < batch.count


def priority_ceiling(transitions):
    """Return where each code of a priority quantizer ends: code k starts at transition k
    and lasts until any higher transition, so code k is missing when transition k + 1
    passes it."""
    return np.minimum.accumulate(transitions[:, ::-1], axis=1)[:, ::-1]


def test_yield_resolution_against_the_closed_form():
    print("model converter: yield of independent transitions, 0.2 LSB sigma")
    sigma = 0.2
    parameters = ideal.parameters()
    count = 20000
    generator = np.random.default_rng(31)
    transitions = np.arange(1, 64)[None] + sigma * generator.standard_normal((count, 63))
    ceiling = priority_ceiling(transitions)

    # Code k is missing when transitions k and k + 1 swap
    swap = norm.cdf(-1 / (sigma * math.sqrt(2)))
    closed = 100 * (1 - swap) ** 62

    readings = {}
    for points in (128, 16):
        grid = lsb_of(parameters, converter.code_grid(parameters.corner, points))

        # Read a code where a grid point falls between its start and its end
        index = np.searchsorted(grid, ceiling)
        bounds = np.hstack((np.zeros((count, 1), int), index, np.full((count, 1), grid.size)))
        present = bounds[:, 1:] > bounds[:, :-1]
        readings[points] = 100 * present.all(axis=1).mean()

        # Check that against every grid point's code on a share of the draws
        codes = np.stack([np.searchsorted(row, grid, side="right") for row in ceiling[:100]])
        assert np.array_equal(converter.present_codes(codes), present[:100])

    print(f"model converter: closed form {closed:.2f}%, 128 points {readings[128]:.2f}%, "
          f"16 points {readings[16]:.2f}%")
    assert abs(readings[128] - closed) < 0.3
    assert readings[16] < closed - 0.3


def test_yield_falls_with_the_offsets():
    print("model converter: yield against scale")
    parameters = ideal.parameters()
    instances = converter.draw_instances(parameters, 200, 9)
    small = converter.yield_percent(converter.stack([i.scaled(0.2) for i in instances]))
    large = converter.yield_percent(converter.stack([i.scaled(2.0) for i in instances]))
    assert small == 100.0
    assert large < 50.0


@pytest.mark.parametrize("threshold", (0.537, 1.0, 2.71))
def test_bisection_finds_a_threshold(threshold):
    print(f"model converter: bisection for a step at {threshold}")
    calls = []

    def holds(scale):
        calls.append(scale)
        return scale < threshold

    low, high = converter.bisect(holds, 0.01, 64.0)
    assert low < threshold <= high
    assert high - low <= 0.01
    assert len(calls) < 14
    assert converter.bisect(lambda scale: False, 0.01, 64.0) == (0.0, 0.0)
    with pytest.raises(converter.ModelError):
        converter.bisect(lambda scale: True, 0.01, 64.0)


def test_sigma_scale_holds_the_target():
    print("model converter: factor for 97% yield")
    parameters = ideal.parameters()
    instances = converter.draw_instances(parameters, 100, 13)
    scale = converter.sigma_scale(instances, 97.0)
    holds = converter.yield_percent(converter.stack([i.scaled(scale) for i in instances]))
    misses = converter.yield_percent(converter.stack([i.scaled(1.5 * scale) for i in instances]))
    assert holds >= 97.0 > misses


def test_transition_is_comparator_12():
    print("model converter: transition 28")
    parameters = ideal.parameters()
    batch = converter.stack(converter.draw_instances(parameters, 50, 17))
    positions = converter.transition(batch, 28)
    _, signal, all_positions, _, _ = converter.fine_transitions(batch)
    assert np.abs(lsb_of(parameters, positions) - 28).max() < 3
    assert all(np.any(np.isclose(all_positions[signal == 12], p)) for p in positions)


def test_transition_outside_the_bracket_is_not_a_number():
    print("model converter: comparator 12 lifted clear of zero")
    parameters = ideal.parameters()
    instance = converter.nominal_instance(parameters)
    instance.latch_offset_v[12] = 1.0
    positions = converter.transition(converter.stack([instance]), 28)
    assert np.isnan(positions).all()
    narrow = converter.transition(converter.stack([converter.nominal_instance(parameters)]), 28,
                                  reach_lsb=1e-5)
    assert np.isnan(narrow).all()


# Helpers
@pytest.mark.parametrize("values", ([1.0, 2.0, 4.0, 7.0], [7.0, 4.0, 2.0, 1.0]))
def test_sigma_helper(values):
    print("model converter: sigma of unequal values")
    assert converter.sigma(values) == pytest.approx(math.sqrt(7.0))


@pytest.mark.parametrize("values", ([1.0, 2.0, 4.0, 9.0, 100.0], [100.0, 9.0, 4.0, 2.0, 1.0],
                                    [3.0, 1.0, 8.0, 6.0]))
def test_median_helper(values):
    print("model converter: median of unequal values")
    expected = 4.0 if len(values) == 5 else 4.5
    assert converter.median(values) == expected


@pytest.mark.parametrize("values", ([], [1.0], [1.0, float("nan")]))
def test_helpers_refuse_bad_values(values):
    print("model converter: too few or not finite values fail")
    with pytest.raises(converter.ModelError):
        converter.sigma(values)
    if values:
        with pytest.raises(converter.ModelError):
            converter.median(values + [float("inf")])


# Static and dynamic paths together
@pytest.mark.parametrize("frequency", (1e3, 1e6))
def test_latch_inputs_and_sine_response_agree_for_a_slow_sine(frequency):
    print(f"model converter: latch inputs against a {frequency:.0e} Hz sine")
    parameters = ideal.parameters()
    instance = converter.draw_instances(parameters, 1, 23)[0]
    amplitude, offset, phase = 0.19, 0.85, 0.3
    times = np.linspace(0, 1 / frequency, 49)[:-1]
    response = converter.sine_response(instance, frequency, amplitude, offset, phase, times,
                                       stage="latch")
    expected = np.empty_like(response)
    for index, time in enumerate(times):
        angle = 2 * math.pi * frequency * time + phase
        expected[:, index] = converter.latch_inputs(
            instance, np.array([offset + amplitude * math.sin(angle)]),
            amplitude * 2 * math.pi * frequency * math.cos(angle))[:, 0]
    assert np.abs(response - expected).max() < 1e-3 * np.abs(expected).max()


def test_ring_stage_of_a_slow_sine_is_the_weighted_fold():
    print("model converter: ring stage at 1 kHz")
    parameters = ideal.parameters()
    instance = converter.nominal_instance(parameters)
    times = np.linspace(0, 1e-3, 17)[:-1]
    ring = converter.sine_response(instance, 1e3, 0.19, 0.85, 0.0, times, stage="ring")
    vin = 0.85 + 0.19 * np.sin(2 * math.pi * 1e3 * times)
    fold = converter._fold(converter.stack([instance]), vin[None])[0]
    assert np.abs(ring - np.array(parameters.ring.weights) @ fold).max() < 1e-6
    with pytest.raises(ValueError):
        converter.sine_response(instance, 1e3, 0.19, 0.85, 0.0, times, stage="preamp")


# Instances and the parameter set
def test_draws_scale_and_repeat():
    print("model converter: instances from one seed")
    parameters = ideal.parameters()
    first = converter.draw_instances(parameters, 4, 3)
    double = converter.draw_instances(parameters, 4, 3, scale=2.0)
    assert np.allclose(double[2].pair_offset_v, 2 * first[2].pair_offset_v)
    assert np.allclose(first[1].scaled(2.0).latch_offset_v, double[1].latch_offset_v)
    assert first[0].seed == double[0].seed
    assert np.std([i.preamp_offset_v for i in converter.draw_instances(parameters, 400, 1)]) == (
        pytest.approx(parameters.mismatch.preamp_offset_v, rel=0.05))


def test_draws_need_the_mismatch_sigmas():
    print("model converter: no mismatch sigmas")
    with pytest.raises(ParameterError):
        converter.draw_instances(ideal.parameters(mismatch=False), 2, 1)


def test_parameter_set_round_trips():
    print("model converter: parameter file")
    parameters = ideal.parameters()
    again = Parameters.from_json(parameters.to_json())
    assert again == parameters


@pytest.mark.parametrize("garble", ("missing", "not_json", "short_row", "zero_width", "nan_centre",
                                    "bad_sign", "three_poles", "negative_noise"))
def test_garbled_or_incomplete_parameters_fail(garble):
    print(f"model converter: garbled parameters, {garble}")
    data = json.loads(ideal.parameters().to_json())
    text = None
    if garble == "missing":
        del data["folders"]["pole_hz"]
    elif garble == "not_json":
        text = ideal.parameters().to_json()[:-40]
    elif garble == "short_row":
        data["ring"]["weights"][3] = data["ring"]["weights"][3][:3]
    elif garble == "zero_width":
        data["folders"]["widths_v"][2][4] = 0.0
    elif garble == "nan_centre":
        data["folders"]["centers_v"][1][1] = float("nan")
    elif garble == "bad_sign":
        data["folders"]["signs"][0][0] = 0
    elif garble == "three_poles":
        data["comparator"]["preamp_poles_hz"] = [1e9, 2e9, 3e9]
    elif garble == "negative_noise":
        data["comparator"]["input_noise_v"] = -1e-4
    with pytest.raises(ParameterError):
        Parameters.from_json(text if text is not None else json.dumps(data))


def test_a_changed_parameter_set_is_checked_again():
    print("model converter: the chain checks its parameters")
    parameters = ideal.parameters()
    parameters.folders.amplitude_v = float("nan")
    with pytest.raises(ParameterError):
        converter.nominal_instance(parameters)
    with pytest.raises(ParameterError):
        converter.Chain(parameters)


def test_instances_of_two_parameter_sets_do_not_stack():
    print("model converter: one parameter set a batch")
    first = converter.nominal_instance(ideal.parameters())
    second = converter.nominal_instance(ideal.parameters())
    with pytest.raises(converter.ModelError):
        converter.stack([first, second])
    with pytest.raises(converter.ModelError):
        converter.stack([])


def test_code_grid_spans_the_range():
    print("model converter: static grid")
    corner = ideal.parameters().corner
    grid = converter.code_grid(corner, 128)
    assert grid.size == 65 * 128 + 1
    assert lsb_of(ideal.parameters(), grid[[0, -1]]) == pytest.approx([-0.5, 64.5])
    assert encoder.TOP_CODE == 63


def test_sine_codes_against_the_latch_inputs_read_at_each_sample():
    print("model converter: coherent codes against sine_response at the sample times")
    parameters = feedforward_following(quiet(ideal.parameters()), 0.0, 100e-15)
    instance = converter.draw_instances(parameters, 1, 29)[0]
    codes = converter.convert_sine(converter.stack([instance]), BIN)[0]

    corner = parameters.corner
    frequency = BIN * converter.SAMPLE_RATE_HZ / converter.RECORD
    amplitude = converter.sine_amplitude(corner)
    times = np.arange(converter.RECORD) / converter.SAMPLE_RATE_HZ
    latch = converter.sine_response(instance, frequency, amplitude, 0.85, 0.0,
                                    times + parameters.comparator.aperture_delay_s, "latch")
    vin = 0.85 + amplitude * np.sin(2 * math.pi * frequency * times)
    coarse = (vin[:, None] > corner.vrefn + np.array([16, 32, 48]) * corner.lsb).astype(int)
    expected = encoder.encode_array((latch > 0).T.astype(int), coarse)[0]
    assert np.count_nonzero(codes != expected) <= 2


def test_fold_grid_follows_the_harmonics():
    print("model converter: points a period for the fold")
    parameters = ideal.parameters()
    assert converter.Chain(parameters).grid(0.19, 0.85) == converter.GRID
    parameters.folders.widths_v = [[0.004] * 9 for _ in range(4)]
    assert converter.Chain(parameters).grid(0.19, 0.85) > converter.GRID
