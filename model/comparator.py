"""Comparators"""

import math

import numpy as np

from model.parameters import SIGNALS

BOLTZMANN = 1.380649e-23
COARSE = 3


def averaging_matrix(parameters):
    """Return A, shape (16, 16): latch input s = sum_r A[s, r] u_r for preamp inputs u_r.

    The 16 differential nodes form a 32-node ring in which node s + 16 is node s
    inverted, so a path from r down to s < r crosses the inverted closure and turns sign.
    """
    response = np.array(parameters.comparator.averaging_response, dtype=float)
    s = np.arange(SIGNALS)[:, None]
    r = np.arange(SIGNALS)[None, :]
    sign = np.where(s >= r, 1.0, -1.0)
    return sign * response[(s - r) % SIGNALS]


def preamp_response(parameters, frequency_hz):
    """Return the preamp's response at frequency_hz, normalised to 1 at DC."""
    frequency = np.asarray(frequency_hz, dtype=float)
    result = np.ones(frequency.shape, dtype=complex)
    for pole in parameters.comparator.preamp_poles_hz:
        result = result / (1 + 1j * frequency / pole)
    return result


def preamp_delay(parameters):
    """Return the preamp poles' DC group delay, s."""
    return sum(1 / (2 * math.pi * pole) for pole in parameters.comparator.preamp_poles_hz)


def latch_noise(parameters):
    """Return the rms noise at each fine latch input, shape (16,).

    input_noise_v is an estimate: ngspice's .noise of the preamp in its tracking state,
    integrated for one decision, since ngspice has no periodic noise analysis. Each
    preamp's noise reaches the latches through the averaging ring.
    """
    matrix = averaging_matrix(parameters)
    return parameters.comparator.input_noise_v * np.sqrt((matrix ** 2).sum(axis=1))


def draw_offsets(parameters, generator, count):
    """Draw the preamp and latch offsets of count instances, 16 fine then 3 coarse."""
    mismatch = parameters.mismatch
    preamp = generator.standard_normal((count, SIGNALS + COARSE)) * mismatch.preamp_offset_v
    latch = generator.standard_normal((count, SIGNALS + COARSE)) * mismatch.latch_offset_v
    return preamp, latch


def metastable_probability(rate_per_s, duration_s):
    """Return P(t > t_n) = exp(-(A - 1) t_n / tau) (Low Power Folding A/D Converters,
    section 6.4, eq. 30), with rate_per_s = (A - 1) / tau = gm / C (eq. 32)."""
    return math.exp(-rate_per_s * duration_s)


def bit_error_rate(gm_over_c, clock_hz):
    """Return BER = exp(-gm / (2 C f_cl)) (section 6.4, eq. 31 and 33)."""
    return metastable_probability(gm_over_c, 1 / (2 * clock_hz))


def metastable_band(gm_over_c, clock_hz, swing_v):
    """Return the latch input below which a decision is not reached in half a period.

    A latch input v grows as v exp(gm t / C) and must reach the swing in t_n = 1 / (2 f_cl),
    so inputs below swing exp(-gm / (2 C f_cl)) stay undecided. For inputs spread evenly
    over +-swing this band holds the share of eq. 33.
    """
    return swing_v * bit_error_rate(gm_over_c, clock_hz)


def decide(latch_v, metastable_v, generator):
    """Return the latch decisions of latch_v; inputs inside the band give a random bit."""
    bits = latch_v > 0
    undecided = np.abs(latch_v) < metastable_v
    count = int(undecided.sum())
    if count:
        bits[undecided] = generator.random(count) < 0.5
    return bits


def timing_uncertainty(bits, frequency_hz):
    """Return the largest sampling time uncertainty, dt_max = 2^-n / (pi f_in)
    (section 6.2, eq. 24)."""
    return 2.0 ** -bits / (math.pi * frequency_hz)


def clock_noise_resistance(clock_hz, amplitude_v, uncertainty_rms_s, temperature_k):
    """Return the limiter's equivalent noise resistance, R_N = pi f_cl Y^2 dt^2 / (5 k T)
    (section 6.3, eq. 27)."""
    return (math.pi * clock_hz * amplitude_v ** 2 * uncertainty_rms_s ** 2
            / (5 * BOLTZMANN * temperature_k))


def limiter_transconductance(gain, load_f, clock_hz):
    """Return the limiter's gm_i = 10 pi^2 A_s C_L f_cl (section 6.3, eq. 28)."""
    return 10 * math.pi ** 2 * gain * load_f * clock_hz
