"""Vectorised encoder against the bit-true encoder"""

import itertools

import numpy as np
import pytest

from model import encoder

SWEEP = np.arange(-2.0, 66.0, 0.05) + 0.025


def check_bits(fine, coarse):
    """Assert that encode_array and the table agree with encode() on every row."""
    fine = np.asarray(fine, dtype=np.int8)
    coarse = np.asarray(coarse, dtype=np.int8)
    code, ovr, unr = encoder.encode_array(fine, coarse)
    words = encoder.fine_words(fine)
    table = encoder.encode_words(words, coarse.sum(axis=1))
    for row in range(fine.shape[0]):
        expected = encoder.encode(list(fine[row]), list(coarse[row]))
        assert (code[row], ovr[row], unr[row]) == expected, (fine[row], coarse[row])
        assert table[row] == expected[0]


def sweep_bits(fine_at=None, coarse_at=None):
    rows = [encoder.comparator_bits(x, fine_at, coarse_at) for x in SWEEP]
    return [row[0] for row in rows], [row[1] for row in rows]


def moved(transitions, n, position):
    result = {s: list(values) for s, values in transitions.items()}
    s = n % encoder.FINE_COUNT
    result[s][result[s].index(n)] = position
    return result


def test_ideal_sweep():
    print("model encoder: ideal sweep over both range ends")
    check_bits(*sweep_bits())


def test_every_boundary_with_neighbours_apart_swapped_and_together():
    print("model encoder: neighbour pairs at every boundary")
    fine_rows, coarse_rows = [], []
    for n in range(0, 64):
        for first, second in ((0.4, 0.6), (0.6, 0.4), (0.2, -0.2), (-0.2, 0.2), (0.5, 0.5)):
            fine_at = moved(moved(encoder.fine_transitions(), n, n + first), n + 1, n + 1 + second)
            for x in np.arange(n - 1.0, n + 2.0, 0.1) + 0.05:
                fine, coarse = encoder.comparator_bits(x, fine_at)
                fine_rows.append(fine)
                coarse_rows.append(coarse)
    check_bits(fine_rows, coarse_rows)


def test_every_single_bubble_at_every_code():
    print("model encoder: one bit turned at every mid-code input")
    fine_rows, coarse_rows = [], []
    for n in range(-2, 66):
        fine, coarse = encoder.comparator_bits(n + 0.5)
        for s in range(encoder.FINE_COUNT):
            turned = list(fine)
            turned[s] = 1 - turned[s]
            fine_rows.append(turned)
            coarse_rows.append(coarse)
        for i in range(encoder.COARSE_COUNT):
            turned = list(coarse)
            turned[i] = 1 - turned[i]
            fine_rows.append(fine)
            coarse_rows.append(turned)
    check_bits(fine_rows, coarse_rows)


@pytest.mark.parametrize("shift", (-8.0, -4.0, 4.0, 8.0, 9.0, -9.0))
def test_coarse_shifts(shift):
    print(f"model encoder: coarse shift {shift} LSB")
    check_bits(*sweep_bits(coarse_at=[n + shift for n in encoder.coarse_transitions()]))


def test_clamped_counts():
    print("model encoder: counts 0 and 16 of either parity")
    rows = [[0] * 16, [1] * 16, [0, 1] * 8, [1, 0] * 8]
    fine = [row for row in rows for _ in range(8)]
    coarse = [list(bits) for _ in rows for bits in itertools.product((0, 1), repeat=3)]
    check_bits(fine, coarse)


def test_random_words():
    print("model encoder: 100,000 random words")
    generator = np.random.default_rng(20261220)
    words = generator.integers(0, 1 << 19, size=100_000)
    fine = (words[:, None] >> np.arange(16)) & 1
    coarse = (words[:, None] >> np.arange(16, 19)) & 1
    code, ovr, unr = encoder.encode_array(fine, coarse)
    table = encoder.encode_words(encoder.fine_words(fine), coarse.sum(axis=1))
    for row in range(words.size):
        assert (code[row], ovr[row], unr[row]) == encoder.encode(list(fine[row]), list(coarse[row]))
    assert np.array_equal(table, code)


def test_shapes_must_agree():
    print("model encoder: garbled shapes fail")
    with pytest.raises(ValueError):
        encoder.encode_array(np.zeros((4, 15)), np.zeros((4, 3)))
    with pytest.raises(ValueError):
        encoder.encode_array(np.zeros((4, 16)), np.zeros((5, 3)))
    with pytest.raises(ValueError):
        encoder.encode_words(np.zeros(3, dtype=np.uint32), np.array([0, 4, 1]))
