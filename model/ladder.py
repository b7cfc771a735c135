"""Reference ladder"""

import math

import numpy as np

TAP_STEP = 4        # LSB between ladder taps
RANGE_LSB = 64      # VREFN to VREFP
BELOW_TAPS = 11     # B4 ... B44 on the string below VREFN


def tap_voltages(corner):
    """Return {n: volts} for the taps T0 ... T64 and B4 ... B44 (n = -4 ... -44)."""
    taps = {n: corner.vrefn + n * corner.lsb for n in range(0, RANGE_LSB + 1, TAP_STEP)}

    # Add the string below VREFN, 4 LSB a segment
    for m in range(1, BELOW_TAPS + 1):
        taps[-TAP_STEP * m] = corner.vrefn - TAP_STEP * m * corner.lsb
    return taps


def feedthrough_alpha(frequency_hz, resistance_ohm, capacitance_f):
    """Return alpha = pi f_in R C (Low Power Folding A/D Converters, section 6.1, eq. 12)."""
    return math.pi * frequency_hz * resistance_ohm * capacitance_f


def middle_feedthrough_exact(frequency_hz, resistance_ohm, capacitance_f):
    """Return V_mid / V_in at the middle tap (section 6.1, eq. 11)."""
    alpha = feedthrough_alpha(frequency_hz, resistance_ohm, capacitance_f)
    return alpha * (alpha + 32) / (alpha ** 2 + 32 * alpha + 128)


def middle_feedthrough(frequency_hz, resistance_ohm, capacitance_f):
    """Return V_mid / V_in for alpha << 1 (section 6.1, eq. 14)."""
    return math.pi / 4 * frequency_hz * resistance_ohm * capacitance_f


def resistance_for_feedthrough(ratio, frequency_hz, capacitance_f):
    """Return the ladder R that holds V_mid / V_in to ratio (section 6.1, eq. 15)."""
    return 4 * ratio / (math.pi * frequency_hz * capacitance_f)


def resistance_for_lsb(bits, frequency_hz, capacitance_f, phi_lsb=1.0):
    """Return the ladder R for phi LSB of feedthrough in an n-bit converter (eq. 16)."""
    return 4 * phi_lsb / (math.pi * 2 ** bits * frequency_hz * capacitance_f)


def ladder_power(bits, overlap, v_lsb, frequency_hz, capacitance_f, phi_lsb=1.0):
    """Return the least ladder power P_LAD (section 6.1, eq. 18).

    overlap is the paper's alpha of eq. 18, the ladder's span over the input range.
    """
    return (2 ** (3 * bits) * (overlap * v_lsb) ** 2 * frequency_hz * capacitance_f * math.pi
            / (4 * phi_lsb))


def tap_profile(n):
    """Return the feedthrough at tap n relative to the middle tap.

    The coupling is spread along a ladder held at both ends, so the tap voltage follows
    x (1 - x) with x = n / 64, which is 1 at the middle. Taps outside the range (the
    string below VREFN and the attenuator's T64 reference) get none.
    """
    x = np.asarray(n, dtype=float) / RANGE_LSB
    return np.where((x > 0) & (x < 1), 4 * x * (1 - x), 0.0)


def tap_feedthrough(ladder, frequency_hz, n):
    """Return the complex ratio of tap n's movement to VIN at one frequency.

    The magnitude at the middle is eq. 11 of section 6.1; the coupling is capacitive, so
    the tap leads VIN by 90 degrees.
    """
    middle = middle_feedthrough_exact(frequency_hz, ladder.resistance_ohm, ladder.coupling_f)
    return 1j * middle * tap_profile(n)

