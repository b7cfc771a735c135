"""Encoder bench vectors

Builds the directed and the seeded random cases of the encoder bench from the
bit-true model. Inputs are in LSB above VREFN. The fine signals fold beyond both
range ends as on the chip: S_s crosses zero at every n = s + 16 k from n = -40 to
n = 92 (the guide Conversion map), so the cases beyond the range see the real
comparator words there.
"""

import math
from dataclasses import dataclass

import numpy as np

from model import encoder

# Reach of the fine signals' fold, in LSB above VREFN
FOLD_LOW_LSB = -40
FOLD_HIGH_LSB = 92

# Random cases: one fixed seed, fixed counts
RANDOM_SEED = 7
RANDOM_WORDS = 2000
RANDOM_INPUTS = 2000
RANDOM_FINE_SIGMA_LSB = 0.2
RANDOM_COARSE_REACH_LSB = 7.5

# Coarse errors up to half a segment either way, the ends just inside it
COARSE_ERRORS_LSB = (-7.5, -6.0, -4.0, -2.0, -1.0, -0.5, 0.5, 1.0, 2.0, 4.0, 6.0, 7.5)

# Groups in the order the bench runs them; latency is driven on its own
GROUPS = ("boundary", "bubble", "range", "coarse", "random")


@dataclass
class Case:
    """One comparator word and what the encoder should make of it."""
    group: str
    label: str
    fine: list
    coarse: list
    intended: tuple = None      # (code, ovr, unr) the design intends, None for random words
    tolerance: int = 0          # LSB the model may differ from intended (bubbles)


def folded_transitions():
    """Return the nominal zero crossings of each S_s over the fold's reach."""
    return {s: [n for n in range(FOLD_LOW_LSB, FOLD_HIGH_LSB + 1) if (n - s) % 16 == 0]
            for s in range(encoder.FINE_COUNT)}


def folded_bits(vin_lsb, shift=None, coarse_at=None):
    """Return (fine, coarse) for VIN over the whole fold.

    fine[s] is 1 where S_s is positive. Inside the range it counts the crossings
    below VIN, as model.encoder.comparator_bits does; below VREFN each crossing
    above VIN flips the bit back, so the sign runs on continuously. shift maps
    (s, n) to a crossing's error in LSB.
    """
    if coarse_at is None:
        coarse_at = encoder.coarse_transitions()
    fine = []
    for s, crossings in folded_transitions().items():
        flips = 0
        for n in crossings:
            at = n + (shift.get((s, n), 0.0) if shift else 0.0)
            flips += int(vin_lsb > at) if n >= 0 else int(vin_lsb <= at)
        fine.append(flips % 2)
    coarse = [1 if vin_lsb > at else 0 for at in coarse_at]
    return fine, coarse


def extended_code(code, ovr, unr):
    """Return the code with UNR as -1 and OVR as 64, for distances."""
    if unr:
        return -1
    if ovr:
        return encoder.TOP_CODE + 1
    return code


def boundary_cases():
    """Return both sides of every transition n = 1 ... 63."""
    cases = []
    for n in range(1, encoder.TOP_CODE + 1):
        for step in (-0.25, -0.02, 0.02, 0.25):
            vin = n + step
            fine, coarse = folded_bits(vin)
            cases.append(Case("boundary", f"n {n} vin {vin:+.2f}", fine, coarse,
                              encoder.ideal_code(vin)))
    return cases


def bubble_cases():
    """Return bubbles next to every segment edge, n = 0, 16, 32, 48 and 64, and swaps.

    Near each edge the front of the fine word crosses the ring's wrap between
    S_15 and S_0. Each fine bit whose crossing lies within three LSB of the edge
    is flipped alone. Then every two neighbouring crossings from n = -2 to 66
    are swapped, 0.6 LSB each way. The majority must bring the code within one
    LSB of the input.
    """
    cases = []
    top = 4 * encoder.SEGMENT_LSB
    for edge in range(0, top + 1, encoder.SEGMENT_LSB):
        for step in (-1.75, -0.75, -0.25, 0.25, 0.75, 1.75):
            vin = edge + step
            clean_fine, coarse = folded_bits(vin)
            for offset in range(-3, 3):
                s = (edge + offset) % encoder.FINE_COUNT
                fine = list(clean_fine)
                fine[s] ^= 1
                cases.append(Case("bubble", f"edge {edge} vin {vin:+.2f} flip S{s}",
                                  fine, coarse, encoder.ideal_code(vin), tolerance=1))

    # Swap neighbouring crossings
    for lower in range(-2, top + 2):
        upper = lower + 1
        shift = {(lower % 16, lower): 0.6, (upper % 16, upper): -0.6}
        for step in (0.3, 0.5, 0.7):
            vin = lower + step
            fine, coarse = folded_bits(vin, shift)
            cases.append(Case("bubble", f"swap {lower} {upper} vin {vin:+.2f}",
                              fine, coarse, encoder.ideal_code(vin), tolerance=1))
    return cases


def range_cases():
    """Return both range ends: UNR and OVR up to half a segment out, and the wrap beyond."""
    cases = []
    half = encoder.SEGMENT_LSB // 2
    top = 4 * encoder.SEGMENT_LSB
    for index in range(2 * half):
        for vin in (-0.25 - 0.5 * index, top + 0.25 + 0.5 * index):
            fine, coarse = folded_bits(vin)
            cases.append(Case("range", f"vin {vin:+.2f}", fine, coarse, encoder.ideal_code(vin)))

    # Codes wrap beyond half a segment: 0.575 V reads 20 and 1.125 V reads 44
    for vin, code in ((-11.75, 20), (top + 12.25, 44)):
        fine, coarse = folded_bits(vin)
        cases.append(Case("range", f"vin {vin:+.2f} wraps", fine, coarse, (code, 0, 0)))
    return cases


def coarse_cases():
    """Return each coarse comparator off by up to half a segment either way.

    Only inputs between the true and the shifted threshold are kept: elsewhere
    the comparator reads as without error.
    """
    cases = []
    nominal = encoder.coarse_transitions()
    for index, threshold in enumerate(nominal):
        for error in COARSE_ERRORS_LSB:
            coarse_at = list(nominal)
            coarse_at[index] = threshold + error
            steps = np.arange(0.25, abs(error), 0.5)
            for step in steps:
                vin = threshold + math.copysign(step, error)
                fine, coarse = folded_bits(vin, coarse_at=coarse_at)
                cases.append(Case("coarse", f"T{threshold} {error:+.1f} vin {vin:+.2f}",
                                  fine, coarse, encoder.ideal_code(vin)))
    return cases


def random_cases():
    """Return seeded random words, then random inputs with fine and coarse errors."""
    generator = np.random.default_rng(RANDOM_SEED)
    cases = []

    # Any word, impossible ones and coarse bubbles included
    for index in range(RANDOM_WORDS):
        fine = [int(bit) for bit in generator.integers(0, 2, size=encoder.FINE_COUNT)]
        coarse = [int(bit) for bit in generator.integers(0, 2, size=encoder.COARSE_COUNT)]
        cases.append(Case("random", f"word {index}", fine, coarse))

    # Inputs within half a segment of the range, every crossing and threshold off
    keys = [(s, n) for s, ns in folded_transitions().items() for n in ns]
    for index in range(RANDOM_INPUTS):
        vin = generator.uniform(-8.0, 72.0)
        shift = dict(zip(keys, generator.normal(0.0, RANDOM_FINE_SIGMA_LSB, size=len(keys))))
        coarse_at = [n + generator.uniform(-RANDOM_COARSE_REACH_LSB, RANDOM_COARSE_REACH_LSB)
                     for n in encoder.coarse_transitions()]
        fine, coarse = folded_bits(vin, shift, coarse_at)
        cases.append(Case("random", f"input {index} vin {vin:+.3f}", fine, coarse))
    return cases


def all_cases():
    """Return every case in bench order."""
    return boundary_cases() + bubble_cases() + range_cases() + coarse_cases() + random_cases()


def group_counts(cases=None):
    """Return the number of cases in each group."""
    if cases is None:
        cases = all_cases()
    counts = {group: 0 for group in GROUPS}
    for case in cases:
        counts[case.group] += 1
    return counts


def model_disagrees(case, model):
    """Return True when the model's (code, ovr, unr) misses the intended result."""
    if case.intended is None:
        return False
    if case.tolerance == 0:
        return tuple(model) != tuple(case.intended)
    return abs(extended_code(*model) - extended_code(*case.intended)) > case.tolerance


# Latency: sequences of three distinct results, so no code can pass for another
LATENCY_INPUTS_LSB = (5.5, 40.5, 23.5, -3.5, 60.5, 67.5, 12.5, 33.5, 2.5, 50.5, 18.5, 63.5,
                      -0.5, 29.5, 47.5)


def latency_checks():
    """Return the number of latency checks: five for each word A of the bench's pairs."""
    return 5 * len(range(1, len(LATENCY_INPUTS_LSB) - 1, 2))


def expected_counts():
    """Return the number of checks in each group, latency included."""
    counts = group_counts()
    counts["latency"] = latency_checks()
    return counts


def latency_words():
    """Return (fine, coarse, result) for each latency input."""
    words = []
    for vin in LATENCY_INPUTS_LSB:
        fine, coarse = folded_bits(vin)
        words.append((fine, coarse, encoder.encode(fine, coarse)))
    return words
