"""Encoder model tests"""

import numpy as np
import pytest

from model import encoder

SWEEP = np.arange(-2.0, 66.0, 0.05) + 0.025


def convert(vin_lsb, fine_at=None, coarse_at=None):
    fine, coarse = encoder.comparator_bits(vin_lsb, fine_at, coarse_at)
    return encoder.encode(fine, coarse)


def moved(transitions, n, position):
    """Return a copy of the fine transitions with transition n at position."""
    result = {s: list(values) for s, values in transitions.items()}
    s = n % encoder.FINE_COUNT
    result[s][result[s].index(n)] = position
    return result


def check_sweep(fine_at=None, coarse_at=None):
    """Sweep VIN finely and return (codes seen, worst code error)."""
    seen = set()
    worst = 0
    for x in SWEEP:
        code, _, _ = convert(x, fine_at, coarse_at)
        ideal, _, _ = encoder.ideal_code(x)
        seen.add(code)
        worst = max(worst, abs(code - ideal))
    return seen, worst


# Ideal map at every mid-code input and beyond both ends
@pytest.mark.parametrize("n", range(-2, 66))
def test_mid_code_inputs(n):
    x = n + 0.5
    assert convert(x) == encoder.ideal_code(x)


def test_range_ends():
    assert convert(-0.5) == (0, 0, 1)
    assert convert(0.5) == (0, 0, 0)
    assert convert(63.5) == (63, 0, 0)
    assert convert(64.5) == (63, 1, 0)


def test_ideal_sweep_is_exact():
    for x in SWEEP:
        assert convert(x) == encoder.ideal_code(x), x


# Swap next to S_0 named in the conversion map
def test_swap_at_segment_boundary_keeps_code_16():
    fine_at = moved(encoder.fine_transitions(), 16, 16.6)
    fine_at = moved(fine_at, 17, 16.4)
    assert convert(16.5, fine_at)[0] == 16
    codes = [convert(x, fine_at)[0] for x in (15.9, 16.2, 16.5, 16.8)]
    assert codes == [15, 15, 16, 17]


def test_swap_needs_the_bubble_fix():
    fine, coarse = encoder.comparator_bits(16.5, moved(moved(encoder.fine_transitions(), 16, 16.6), 17, 16.4))
    assert fine[0] == 1 and fine[1] == 0
    assert sum(encoder.bubble_fix(fine)) == 15
    assert sum(fine) == 15 and 1 - fine[0] == 0


# Neighbour pairs at every boundary, S_15/S_0 and both range ends included
PAIR_CASES = []
for n in range(0, 64):
    for separation in (0.2, 0.6, 0.9):
        for swapped in (False, True):
            PAIR_CASES.append((n, separation, swapped))


@pytest.mark.parametrize("n,separation,swapped", PAIR_CASES)
def test_neighbour_pair_at_midpoint(n, separation, swapped):
    low = n + 0.5 - separation / 2
    high = n + 0.5 + separation / 2
    first, second = (high, low) if swapped else (low, high)
    fine_at = moved(moved(encoder.fine_transitions(), n, first), n + 1, second)
    seen, worst = check_sweep(fine_at)
    assert seen == set(range(64))
    assert worst <= 1


@pytest.mark.parametrize("n", range(0, 64))
@pytest.mark.parametrize("shift", (-0.2, 0.2))
def test_neighbour_pair_moved_apart_and_together(n, shift):
    fine_at = moved(moved(encoder.fine_transitions(), n, n + shift), n + 1, n + 1 - shift)
    seen, worst = check_sweep(fine_at)
    assert seen == set(range(64))
    assert worst <= 1


# Coarse errors up to half a segment
@pytest.mark.parametrize("shift", (-8.0, -7.5, -4.0, -1.0, -0.25, 0.25, 1.0, 4.0, 7.5, 8.0))
def test_coarse_shift_is_corrected(shift):
    coarse_at = [n + shift for n in encoder.coarse_transitions()]
    for n in range(-2, 66):
        x = n + 0.5
        assert convert(x, coarse_at=coarse_at) == encoder.ideal_code(x), x


def test_coarse_independent_shifts_are_corrected():
    generator = np.random.default_rng(20261220)
    for _ in range(200):
        shifts = generator.uniform(-8.0, 8.0, size=3)
        coarse_at = [n + d for n, d in zip(encoder.coarse_transitions(), shifts)]
        for n in range(-2, 66):
            x = n + 0.5
            assert convert(x, coarse_at=coarse_at) == encoder.ideal_code(x), (x, shifts)


def test_coarse_bubble_counts_ones():
    fine, _ = encoder.comparator_bits(40.5)
    assert encoder.encode(fine, [1, 0, 1]) == (40, 0, 0)
    assert encoder.encode(fine, [0, 1, 1]) == (40, 0, 0)


def test_coarse_beyond_half_segment_fails():
    coarse_at = [n + 9.0 for n in encoder.coarse_transitions()]
    assert convert(24.5, coarse_at=coarse_at) != encoder.ideal_code(24.5)


def test_impossible_counts_are_clamped():
    assert encoder.encode([0] * 16, [0, 0, 0]) == (0, 0, 1)
    assert encoder.encode([1] * 16, [0, 0, 0]) == (15, 0, 0)
    assert encoder.encode([0, 1] * 8, [0, 0, 0])[0] in range(64)


def test_packing():
    fine, coarse = encoder.comparator_bits(40.5)
    word = encoder.pack_inputs(fine, coarse)
    assert word >> 20 == 1
    assert (word >> 16) & 7 == 0b011
    assert word & 0xFFFF == sum(bit << s for s, bit in enumerate(fine))
    assert encoder.pack_outputs(63, 1, 0) == 0xBF
    assert encoder.pack_outputs(0, 0, 1) == 0x40
