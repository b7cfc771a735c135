"""Encoder model"""

import math

import numpy as np

FINE_COUNT = 16
COARSE_COUNT = 3
SEGMENT_LSB = 16
TOP_CODE = 63


def fine_transitions():
    """Return the ideal transitions, in LSB, of each fine signal S_s."""
    transitions = {s: [s + SEGMENT_LSB * k for k in range(4)] for s in range(FINE_COUNT)}

    # Add the fifth pair of folder 0 at VREFP
    transitions[0].append(4 * SEGMENT_LSB)
    return transitions


def coarse_transitions():
    """Return the ideal coarse transitions, in LSB (taps n = 16, 32, 48)."""
    return [SEGMENT_LSB * (i + 1) for i in range(COARSE_COUNT)]


def comparator_bits(vin_lsb, fine_at=None, coarse_at=None):
    """Map VIN, in LSB above VREFN, to the comparator bits (fine[16], coarse[3]).

    fine[s] is 1 where S_s is positive, that is where VIN lies above an odd
    number of the transitions of S_s. fine_at and coarse_at override the
    ideal transitions to model offsets and swapped neighbours.
    """
    if fine_at is None:
        fine_at = fine_transitions()
    if coarse_at is None:
        coarse_at = coarse_transitions()

    fine = []
    for s in range(FINE_COUNT):
        crossed = sum(1 for n in fine_at[s] if vin_lsb > n)
        fine.append(crossed % 2)

    coarse = [1 if vin_lsb > n else 0 for n in coarse_at]
    return fine, coarse


def ideal_code(vin_lsb):
    """Return the ideal (code, ovr, unr) for VIN in LSB above VREFN."""
    if vin_lsb < 0:
        return 0, 0, 1
    if vin_lsb >= 4 * SEGMENT_LSB:
        return TOP_CODE, 1, 0
    return int(math.floor(vin_lsb)), 0, 0


def majority(a, b, c):
    return 1 if a + b + c >= 2 else 0


def bubble_fix(fine):
    """Return the majority of each fine bit and its two ring neighbours.

    S_16 is S_0 inverted, so the ring closes through inverted bits: the lower
    neighbour of fine[0] is ~fine[15] and the upper neighbour of fine[15] is
    ~fine[0].
    """
    fixed = []
    for s in range(FINE_COUNT):
        lower = 1 - fine[FINE_COUNT - 1] if s == 0 else fine[s - 1]
        upper = 1 - fine[0] if s == FINE_COUNT - 1 else fine[s + 1]
        fixed.append(majority(lower, fine[s], upper))
    return fixed


def encode(fine, coarse):
    """Return (code, ovr, unr) for one set of comparator bits.

    fine is a list of 16 bits indexed by s, coarse a list of 3 bits indexed
    by i.
    """
    if len(fine) != FINE_COUNT or len(coarse) != COARSE_COUNT:
        raise ValueError("expected 16 fine and 3 coarse bits")

    # Remove bubbles, then count
    fixed = bubble_fix(fine)
    count = sum(fixed)
    parity = 1 - fixed[0]

    # Position within the segment
    position = FINE_COUNT - 1 - count if parity else count - 1
    position = min(max(position, 0), FINE_COUNT - 1)
    half = 1 if position >= 8 else 0

    # Count coarse ones, so a coarse bubble does no harm
    coarse_count = sum(coarse)

    # Pick the segment whose parity is the fine parity
    if coarse_count % 2 == parity:
        segment = coarse_count
    elif half:
        segment = coarse_count - 1
    else:
        segment = coarse_count + 1

    if segment < 0:
        return 0, 0, 1
    if segment > COARSE_COUNT:
        return TOP_CODE, 1, 0
    return SEGMENT_LSB * segment + position, 0, 0


def pack_inputs(fine, coarse, rst_n=1, clk=0):
    """Pack the bits into the cosim input word {rst_n, clk, coarse[2:0], fine[15:0]}."""
    word = 0
    for s, bit in enumerate(fine):
        word |= bit << s
    for i, bit in enumerate(coarse):
        word |= bit << (FINE_COUNT + i)
    word |= clk << 19
    word |= rst_n << 20
    return word


def pack_outputs(code, ovr, unr):
    """Pack the result into the cosim output word {ovr, unr, code[5:0]}."""
    return (ovr << 7) | (unr << 6) | code


def encode_array(fine, coarse):
    """Return (code, ovr, unr) arrays for arrays of bits, bit-true to encode().

    fine has shape (..., 16) and coarse (..., 3); the leading shapes must agree.
    """
    fine = np.asarray(fine).astype(np.int8)
    coarse = np.asarray(coarse).astype(np.int8)
    if fine.shape[-1] != FINE_COUNT or coarse.shape[-1] != COARSE_COUNT:
        raise ValueError("expected 16 fine and 3 coarse bits")
    if fine.shape[:-1] != coarse.shape[:-1]:
        raise ValueError("fine and coarse bits differ in shape")

    # Remove bubbles around the inverted ring, then count
    lower = np.concatenate((1 - fine[..., -1:], fine[..., :-1]), axis=-1)
    upper = np.concatenate((fine[..., 1:], 1 - fine[..., :1]), axis=-1)
    fixed = (lower + fine + upper >= 2).astype(np.int16)
    count = fixed.sum(axis=-1)
    parity = 1 - fixed[..., 0]

    # Position within the segment
    position = np.where(parity == 1, FINE_COUNT - 1 - count, count - 1)
    position = np.clip(position, 0, FINE_COUNT - 1)
    half = position >= 8

    # Pick the segment whose parity is the fine parity
    coarse_count = coarse.astype(np.int16).sum(axis=-1)
    segment = np.where(coarse_count % 2 == parity, coarse_count,
                       np.where(half, coarse_count - 1, coarse_count + 1))

    unr = segment < 0
    ovr = segment > COARSE_COUNT
    code = np.where(unr, 0, np.where(ovr, TOP_CODE, SEGMENT_LSB * segment + position))
    return code.astype(np.int16), ovr.astype(np.int8), unr.astype(np.int8)


def fine_words(fine):
    """Pack fine bits (..., 16) into words with bit s from S_s."""
    fine = np.asarray(fine).astype(np.uint32)
    return (fine << np.arange(FINE_COUNT, dtype=np.uint32)).sum(axis=-1, dtype=np.uint32)


_CODE_TABLE = None


def code_table():
    """Return the codes of every fine word, shape (4, 65536), indexed by the coarse count."""
    global _CODE_TABLE
    if _CODE_TABLE is None:
        words = np.arange(1 << FINE_COUNT, dtype=np.uint32)
        fine = (words[:, None] >> np.arange(FINE_COUNT, dtype=np.uint32)) & 1
        table = np.empty((COARSE_COUNT + 1, words.size), dtype=np.int16)
        for count in range(COARSE_COUNT + 1):
            coarse = np.zeros((words.size, COARSE_COUNT), dtype=np.int8)
            coarse[:, :count] = 1
            table[count] = encode_array(fine, coarse)[0]
        _CODE_TABLE = table
    return _CODE_TABLE


def encode_words(words, coarse_count):
    """Return the codes of packed fine words and coarse counts (0 to 3), by table."""
    words = np.asarray(words)
    coarse_count = np.asarray(coarse_count)
    if np.any((coarse_count < 0) | (coarse_count > COARSE_COUNT)):
        raise ValueError("coarse count outside 0 to 3")
    index = coarse_count.astype(np.int64) << FINE_COUNT | (words & 0xFFFF)
    return code_table().ravel()[index]
