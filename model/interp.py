"""Interpolation ring"""

import numpy as np

from model.parameters import FOLDERS, SIGNALS


def weights(parameters):
    """Return the ring's DC weights W, shape (16, 4): S_s = sum_j W[s, j] F_j."""
    return np.array(parameters.ring.weights, dtype=float)


def delays(parameters):
    """Return the ring's node delays, shape (16, 4), in s."""
    return np.array(parameters.ring.delays_s, dtype=float)


def response(parameters, frequency_hz):
    """Return the ring's response W exp(-j 2 pi f d), shape (len(f), 16, 4).

    The weights and delays come from a simulation of the interp cell with each node
    loaded by a comparator, so an error in the cell moves them.
    """
    frequency = np.atleast_1d(np.asarray(frequency_hz, dtype=float))
    phase = -2j * np.pi * frequency[:, None, None] * delays(parameters)[None]
    return weights(parameters)[None] * np.exp(phase)


def ideal_weights():
    """Return the fourfold ring's weights i / 4, with F_4 = -F_0 closing the ring."""
    table = np.zeros((SIGNALS, FOLDERS))
    for s in range(SIGNALS):
        j, i = divmod(s, 4)
        table[s, j] = 1 - i / 4
        if i:
            if j + 1 < FOLDERS:
                table[s, j + 1] = i / 4
            else:
                table[s, 0] = -i / 4
    return table


def divider_q(source_ohm, interpolation_ohm):
    """Return Q of the first interpolation stage (Low Power Folding A/D Converters,
    section 4, eq. 7), with R_o the folders' output resistance and R_i the interpolation
    resistor (the paper's R_i / 2 is one segment)."""
    r_o, r_i = source_ohm, interpolation_ohm
    return 4 * r_o + r_i + 2 * r_o ** 2 * (2 * r_o + r_i) / (r_i ** 2 + 2 * r_i * r_o)


def interpolated_node(f2, f3, f4, source_ohm, interpolation_ohm):
    """Return V_5 of figure 11 from the folding signals F_2, F_3 and F_4 (section 4, eq. 6)."""
    q = divider_q(source_ohm, interpolation_ohm)
    r_o, r_i = source_ohm, interpolation_ohm
    return r_o * (f2 + f4) / q + (2 * r_o + r_i) * f3 / q


def error_correction_factor(source_ohm, interpolation_ohm):
    """Return ECF = DNL_corrected / DNL_uncorrected (section 4, eq. 8 and 9)."""
    return (source_ohm + interpolation_ohm) / divider_q(source_ohm, interpolation_ohm)
