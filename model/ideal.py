"""Ideal parameter set"""

from model import interp
from model.parameters import (FOLDERS, PAIRS, SIGNALS, Comparator, Corner, Folders, Ladder,
                              Mismatch, Parameters, Ring)

# Round values near the design's, for tests and for work without block simulations
PAIR_WIDTH_V = 0.075
AMPLITUDE_V = 0.044
TAIL_CURRENT_A = 87e-6
PREAMP_GAIN = 14.5
AVERAGING_CENTRE = 0.46     # share of a preamp's own input at its latch
AVERAGING_DECAY = 0.3       # ratio between neighbours along the averaging ring
INTERPOLATED_DELAY_S = 20e-12

# Feedforward table of zeros, 0.60 V to 1.10 V in 5 mV
FEEDFORWARD_VIN_V = [round(0.60 + 0.005 * index, 3) for index in range(101)]


def pair_positions(j):
    """Return the nine pair positions of folder j, in LSB above VREFN."""
    if j == 0:
        return [16 * k for k in range(-2, 7)]
    return [16 * k + 4 * j for k in range(-3, 6)]


def averaging_response():
    """Return a geometric averaging response; paths past the closure turn sign."""
    response = []
    for s in range(SIGNALS):
        distance = min(s, SIGNALS - s)
        sign = 1.0 if s <= SIGNALS // 2 else -1.0
        response.append(sign * PREAMP_GAIN * AVERAGING_CENTRE * AVERAGING_DECAY ** distance)
    return response


def parameters(corner=None, mismatch=True):
    """Return the ideal parameter set: pairs on the exact taps, equal widths, ring i / 4."""
    if corner is None:
        corner = Corner(name="ideal", vdd=1.2, temp=27.0, vrefn=0.65, vrefp=1.05)

    # Pairs on the taps, signs alternating, the pair at n = 4j rising
    centres, signs = [], []
    for j in range(FOLDERS):
        positions = pair_positions(j)
        centres.append([corner.vrefn + n * corner.lsb for n in positions])
        first = positions.index(4 * j)
        signs.append([1 if (k - first) % 2 == 0 else -1 for k in range(PAIRS)])

    # Give no feedforward from VIN
    feedforward = list(FEEDFORWARD_VIN_V)

    # Delay the interpolated nodes alone
    weights = interp.ideal_weights()
    delays = [[INTERPOLATED_DELAY_S if (s % 4 and weights[s][j]) else 0.0
               for j in range(FOLDERS)] for s in range(SIGNALS)]

    return Parameters(
        corner=corner,
        ladder=Ladder(resistance_ohm=394.0, coupling_f=0.2e-12, power_w=1.2e-3),
        folders=Folders(centers_v=centres,
                        widths_v=[[PAIR_WIDTH_V] * PAIRS for _ in range(FOLDERS)],
                        signs=signs, amplitude_v=AMPLITUDE_V,
                        output_offset_v=[0.0] * FOLDERS, tail_current_a=TAIL_CURRENT_A,
                        load_ohm=500.0, pole_hz=600e6, input_pole_hz=1.09e9, input_gain=1.0,
                        fit_rms_v=[0.0] * FOLDERS, feedforward_vin_v=feedforward,
                        feedforward_f=[[0.0] * len(feedforward) for _ in range(FOLDERS)],
                        feedforward2_fs=[[0.0] * len(feedforward) for _ in range(FOLDERS)],
                        transimpedance_ohm=[[AMPLITUDE_V / TAIL_CURRENT_A if i == j else 0.0
                                             for j in range(FOLDERS)] for i in range(FOLDERS)]),
        ring=Ring(weights=weights.tolist(), delays_s=delays),
        comparator=Comparator(averaging_response=averaging_response(),
                              preamp_gain=PREAMP_GAIN, preamp_poles_hz=[1e9],
                              input_noise_v=0.1e-3, gm_over_c=1e10,
                              aperture_delay_s=50e-12, jitter_s=0.5e-12),
        mismatch=Mismatch(pair_offset_v=1.6e-3, tail_current_rel=0.005, load_rel=0.003,
                          preamp_offset_v=2.2e-3, latch_offset_v=5e-3, samples=200)
        if mismatch else None,
    )
