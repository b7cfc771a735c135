"""Overrange: UNR and OVR at the band edges, wrapped codes beyond"""

import numpy as np
import pytest

from model import converter, encoder, ideal

# The guide Conversion map: 0.60 V to 1.10 V give 0 with UNR or 63 with OVR; further
# out the codes wrap, 0.575 V reading 20 and 1.125 V reading 44 (design review DR30)
POINTS = [
    (0.600, (0, 0, 1)),
    (1.100, (encoder.TOP_CODE, 1, 0)),
    (0.575, (20, 0, 0)),
    (1.125, (44, 0, 0)),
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
