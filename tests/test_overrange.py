"""Overrange: UNR and OVR at the band edges, wrapped codes beyond"""

import numpy as np
import pytest

from model import converter, encoder, ideal

# The guide Conversion map: 0.60 V to 1.10 V give 0 with UNR or 63 with OVR; further
# out the codes wrap, 0.575 V reading 20 (design review DR30). Those four points lie
# exactly on a folded transition (n = -8, 72, -12 and 76), so the model's crossing,
# a hundredth of an LSB either side, decides them. Three miss and are listed.
ON_TRANSITION = "on a transition: the model's crossing lies within 0.02 LSB of the point"
POINTS = [
    pytest.param(0.600, (0, 0, 1), marks=pytest.mark.xfail(strict=True, reason=ON_TRANSITION)),
    (1.100, (encoder.TOP_CODE, 1, 0)),
    pytest.param(0.575, (20, 0, 0), marks=pytest.mark.xfail(strict=True, reason=ON_TRANSITION)),
    pytest.param(1.125, (44, 0, 0), marks=pytest.mark.xfail(strict=True, reason=ON_TRANSITION)),
]

# Half an LSB off the transitions: inside the flagged band, just beyond it, and wrapped
CLEAR_POINTS = [
    (0.603125, (0, 0, 1)),
    (1.096875, (encoder.TOP_CODE, 1, 0)),
    (0.596875, (23, 0, 0)),
    (1.103125, (40, 0, 0)),
    (0.578125, (20, 0, 0)),
    (1.128125, (44, 0, 0)),
]

def static_result(instance, vin):
    """Return (code, ovr, unr) of the model's converter at a DC input, without noise.

    The fine bits are the signs of the latch inputs, the coarse bits VIN against
    each coarse comparator's threshold; both pass the bit-true encoder.
    """
    latch = converter.latch_inputs(instance, np.array([vin]))[:, 0]
    thresholds = converter._coarse_thresholds(converter.stack([instance]))[0]
    fine = [int(value > 0) for value in latch]
    coarse = [int(vin > threshold) for threshold in thresholds]
    return encoder.encode(fine, coarse)


@pytest.mark.parametrize("vin, expected", POINTS)
def test_band_edges_and_beyond(vin, expected):
    instance = converter.nominal_instance(ideal.parameters(mismatch=False))
    result = static_result(instance, vin)
    print(f"overrange: {vin:.3f} V reads code {result[0]}, ovr {result[1]}, unr {result[2]}")
    assert tuple(int(value) for value in result) == expected


@pytest.mark.parametrize("vin, expected", CLEAR_POINTS)
def test_flagged_band_and_wrap_clear_of_transitions(vin, expected):
    instance = converter.nominal_instance(ideal.parameters(mismatch=False))
    result = static_result(instance, vin)
    print(f"overrange: {vin:.6f} V reads code {result[0]}, ovr {result[1]}, unr {result[2]}")
    assert tuple(int(value) for value in result) == expected
