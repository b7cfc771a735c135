"""Model blocks against Low Power Folding A/D Converters"""

import math

import numpy as np
import pytest

from model import comparator, folders, ideal, interp, ladder


# Section 4: 1200 ohm interpolation resistors (R_i / 2) on a 250 ohm source
def test_error_correction_factor():
    print("model paper: ECF of section 4, eq. 9")
    value = interp.error_correction_factor(250.0, 2 * 1200.0)
    assert value == pytest.approx(0.77, abs=0.005)


def test_error_correction_factor_is_the_interpolated_node_share():
    print("model paper: eq. 6 against eq. 9")
    # An error on F_3 reaches V_5 by (2 R_o + R_i) / Q and each neighbour's by R_o / Q
    r_o, r_i = 250.0, 2400.0
    share = interp.interpolated_node(0.0, 1.0, 0.0, r_o, r_i)
    neighbour = interp.interpolated_node(1.0, 0.0, 0.0, r_o, r_i)
    assert interp.error_correction_factor(r_o, r_i) == pytest.approx(share - neighbour, rel=1e-12)
    assert share > interp.error_correction_factor(r_o, r_i) > 0.5


# Section 6.1: 8 bits at 10 MHz with 2 pF and phi = 1 LSB
def test_ladder_resistance():
    print("model paper: ladder R of eq. 16")
    assert ladder.resistance_for_lsb(8, 10e6, 2e-12, 1.0) == pytest.approx(250.0, rel=0.01)


def test_ladder_resistance_from_feedthrough():
    print("model paper: eq. 15 with 1/256 of feedthrough")
    assert ladder.resistance_for_feedthrough(1 / 256, 10e6, 2e-12) == pytest.approx(250.0, rel=0.01)


def test_ladder_power():
    print("model paper: P_LAD of eq. 18, example of eq. 20")
    power = ladder.ladder_power(8, 1.5, 5.5e-3, 10e6, 2e-12, 1.0)
    assert power == pytest.approx(18e-3, rel=0.02)


def test_feedthrough_exact_meets_the_approximation():
    print("model paper: eq. 11 against eq. 14")
    resistance = ladder.resistance_for_lsb(8, 10e6, 2e-12, 1.0)
    exact = ladder.middle_feedthrough_exact(10e6, resistance, 2e-12)
    approximate = ladder.middle_feedthrough(10e6, resistance, 2e-12)
    assert approximate == pytest.approx(1 / 256, rel=1e-9)
    assert exact == pytest.approx(approximate, rel=0.01)
    # The exact form saturates where alpha is no longer small
    assert ladder.middle_feedthrough_exact(1e12, 1e3, 1e-12) < 1.0


def test_tap_profile_peaks_at_the_middle():
    print("model paper: feedthrough along the ladder")
    profile = ladder.tap_profile(np.arange(0, 65, 4))
    assert profile[8] == pytest.approx(1.0)
    assert profile[0] == 0.0 and profile[-1] == 0.0
    assert profile[4] == pytest.approx(0.75)
    assert ladder.tap_profile(-16) == 0.0
    assert ladder.tap_feedthrough(ideal.parameters().ladder, 30e6, 32).real == 0.0


# Section 6.2: 8 bits at 10 MHz
def test_timing_uncertainty():
    print("model paper: dt_max of eq. 24")
    assert comparator.timing_uncertainty(8, 10e6) == pytest.approx(125e-12, rel=0.01)


def test_clock_noise_resistance_meets_eq_25_and_26():
    print("model paper: R_N of eq. 27")
    clock, amplitude, uncertainty, temperature = 45e6, 1.0, 10e-12, 300.0
    resistance = comparator.clock_noise_resistance(clock, amplitude, uncertainty, temperature)
    bandwidth = 5 * math.pi * clock
    noise = math.sqrt(4 * comparator.BOLTZMANN * temperature * resistance * bandwidth)
    assert noise == pytest.approx(amplitude * 2 * math.pi * clock * uncertainty, rel=1e-9)


def test_limiter_transconductance():
    print("model paper: gm_i of eq. 28")
    assert comparator.limiter_transconductance(10, 1e-12, 45e6) == pytest.approx(
        10 * math.pi ** 2 * 10 * 1e-12 * 45e6)


# Section 6.4: gm/C of 1.9e9 at 45 MHz
def test_bit_error_rate():
    print("model paper: BER of eq. 33")
    assert comparator.bit_error_rate(1.9e9, 45e6) == pytest.approx(7e-10, rel=0.05)


def test_metastable_band_holds_the_bit_error_rate():
    print("model paper: latch inputs spread over the swing fail at the BER")
    swing = 1.2
    band = comparator.metastable_band(1.9e9, 45e6, swing)
    assert band / swing == pytest.approx(comparator.bit_error_rate(1.9e9, 45e6))


def test_decide_flips_coins_inside_the_band_alone():
    print("model paper: random bits inside the metastable band")
    generator = np.random.default_rng(7)
    latch = np.concatenate((np.full(4000, 1e-6), np.full(10, -1e-3), np.full(10, 1e-3)))
    bits = comparator.decide(latch, 1e-5, generator)
    assert 0.45 < bits[:4000].mean() < 0.55
    assert not bits[4000:4010].any()
    assert bits[4010:].all()


# Blocks from the parameters
def test_averaging_matrix_turns_sign_across_the_closure():
    print("model paper: averaging ring signs")
    parameters = ideal.parameters()
    matrix = comparator.averaging_matrix(parameters)
    response = parameters.comparator.averaging_response
    assert matrix[3, 0] == pytest.approx(response[3])
    assert matrix[0, 1] == pytest.approx(-response[15])
    assert matrix[0, 1] > 0
    assert matrix[15, 0] == pytest.approx(response[15]) and matrix[15, 0] < 0


def test_ring_weights_and_delays():
    print("model paper: ring response")
    parameters = ideal.parameters()
    table = interp.ideal_weights()
    assert table[1] == pytest.approx([0.75, 0.25, 0, 0])
    assert table[14] == pytest.approx([-0.5, 0, 0, 0.5])
    response = interp.response(parameters, [0.0, 1e9])
    assert response[0] == pytest.approx(table)
    assert abs(np.angle(response[1, 1, 0])) == pytest.approx(
        2 * math.pi * 1e9 * ideal.INTERPOLATED_DELAY_S)


def test_preamp_poles():
    print("model paper: preamp poles")
    parameters = ideal.parameters()
    pole = parameters.comparator.preamp_poles_hz[0]
    assert abs(comparator.preamp_response(parameters, pole)) == pytest.approx(1 / math.sqrt(2))
    assert comparator.preamp_delay(parameters) == pytest.approx(1 / (2 * math.pi * pole))


def reference_fold(pairs, vin, offset, tail, load, tap, slope):
    """Sum the load currents pair by pair, each pair's tail current split by its gates,
    and add the folder's capacitive current from the feedforward table."""
    resistance = pairs.amplitude_v / pairs.tail_current_a
    result = np.zeros((offset.shape[0], 4, vin.size))
    for b in range(offset.shape[0]):
        for j in range(4):
            current_p = np.zeros(vin.size)
            current_n = np.zeros(vin.size)
            for k in range(9):
                centre = pairs.centres_v[j, k] + offset[b, j, k] + pairs.tap_profile[j, k] * tap
                share = 1 / (1 + np.exp(-2 * (vin - centre) / pairs.widths_v[j, k]))
                total = pairs.tail_current_a * (1 + tail[b, j, k])
                if pairs.signs[j, k] > 0:
                    current_n += total * share
                    current_p += total * (1 - share)
                else:
                    current_p += total * share
                    current_n += total * (1 - share)
            capacitive = np.interp(vin, pairs.feedforward_vin_v, pairs.feedforward_f[j]) * slope
            result[b, j] = resistance * ((1 + load[b, j, 1]) * current_n
                                         - (1 + load[b, j, 0]) * current_p + capacitive)
    return result


def test_fold_against_pair_by_pair_currents():
    print("model paper: folder currents pair by pair")
    parameters = ideal.parameters()
    parameters.folders.feedforward_vin_v = [0.6, 0.8, 1.1]
    parameters.folders.feedforward_f = [[-100e-15, 50e-15, 150e-15], [0.0, 0.0, 0.0],
                                        [120e-15, -120e-15, 0.0], [30e-15, 30e-15, 30e-15]]
    pairs = folders.geometry(parameters)
    generator = np.random.default_rng(3)
    vin = np.linspace(0.55, 1.15, 61)
    offset = generator.normal(0, 3e-3, (2, 4, 9))
    tail = generator.normal(0, 0.01, (2, 4, 9))
    load = generator.normal(0, 0.01, (2, 4, 2))
    tap = generator.normal(0, 1e-3, vin.size)
    slope = generator.normal(0, 3e7, vin.size)
    fold = folders.fold(pairs, vin[None], offset, tail, load, tap_shift_v=tap[None],
                        vin_slope=slope[None])
    expected = reference_fold(pairs, vin, offset, tail, load, tap, slope)
    assert np.abs(fold - expected).max() < 1e-12

    # Check the capacitive term alone: 150 fF at 1.1 V and 3e7 V/s through A / I_t
    still = folders.fold(pairs, np.array([[1.1]]))
    moving = folders.fold(pairs, np.array([[1.1]]), vin_slope=np.array([[3e7]]))
    resistance = pairs.amplitude_v / pairs.tail_current_a
    assert (moving - still)[0, :, 0] == pytest.approx(
        [resistance * 150e-15 * 3e7, 0.0, 0.0, resistance * 30e-15 * 3e7], abs=1e-15)

    # Add the second-order term: -2e-22 F s at 1.1 V for folder 0 and an acceleration of 1e16 V/s2
    parameters.folders.feedforward2_fs = [[0.0, 0.0, -2e-22], [0.0] * 3, [0.0] * 3, [0.0] * 3]
    pairs = folders.geometry(parameters)
    accelerated = folders.fold(pairs, np.array([[1.1]]), vin_slope=np.array([[3e7]]),
                               vin_acceleration=np.array([[1e16]]))
    assert (accelerated - moving)[0, :, 0] == pytest.approx(
        [resistance * -2e-22 * 1e16, 0.0, 0.0, 0.0], abs=1e-15)

    # Spread it to the neighbouring folders through the ring's transimpedance
    parameters.folders.transimpedance_ohm = [[380.0, 50.0, 0.0, -50.0], [50.0, 380.0, 50.0, 0.0],
                                             [0.0, 50.0, 380.0, 50.0], [-50.0, 0.0, 50.0, 380.0]]
    pairs = folders.geometry(parameters)
    moving = folders.fold(pairs, np.array([[1.1]]), vin_slope=np.array([[3e7]]))
    current = np.array([150e-15, 0.0, 0.0, 30e-15]) * 3e7
    assert (moving - still)[0, :, 0] == pytest.approx(
        [380 * current[0] - 50 * current[3], 50 * current[0], 50 * current[3],
         -50 * current[0] + 380 * current[3]], abs=1e-15)


def test_fold_slope_is_its_derivative():
    print("model paper: fold slope")
    pairs = folders.geometry(ideal.parameters())
    vin = np.linspace(0.6, 1.1, 41)[None]
    offset = np.random.default_rng(4).normal(0, 3e-3, (1, 4, 9))
    _, slope = folders.fold(pairs, vin, offset, derivative=True)
    step = 1e-7
    numeric = (folders.fold(pairs, vin + step, offset) - folders.fold(pairs, vin - step, offset)) / (
        2 * step)
    assert np.abs(slope - numeric).max() < 1e-6


def test_fold_signs_and_crossings():
    print("model paper: folder 0 rises at T0 and falls at T16")
    parameters = ideal.parameters()
    pairs = folders.geometry(parameters)
    lsb = parameters.corner.lsb
    vin = parameters.corner.vrefn + np.array([-2, 2, 14, 18]) * lsb
    fold = folders.fold(pairs, vin[None])[0]
    assert fold[0, 0] < 0 < fold[0, 1]
    assert fold[0, 2] > 0 > fold[0, 3]


def test_attenuated_pair_offsets_scale_with_width():
    print("model paper: offsets of the attenuated pairs")
    parameters = ideal.parameters()
    parameters.folders.widths_v[2][-1] = 0.09
    pairs = folders.geometry(parameters)
    assert pairs.vin_factor[2, -1] == pytest.approx(0.09 / 0.075)
    assert pairs.vin_factor[2, 4] == 1.0
    assert pairs.tap_profile[2, -1] == 0.0
    assert pairs.tap_profile[0, 4] == pytest.approx(1.0)
