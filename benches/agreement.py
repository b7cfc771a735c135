"""Model and transistor agreement"""

import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import measure  # noqa: E402

SIGNALS = 16
SEGMENT_LSB = 16
TRANSITIONS = tuple(range(1, 64))

# Search a transition this far either side of its ideal place. Crossings of one
# signal in the same direction lie 32 LSB apart, in turns 16 LSB apart.
WINDOW_LSB = 6.0

# Ramp record of the conversion deck: time, VIN, the buffered clock, then the
# sixteen latch inputs POP - PON after the averaging ring
LATCH_FILE = "latch.txt"
LATCH_NAMES = ("time", "vin", "clk") + tuple(f"latch{s}" for s in range(SIGNALS))

# Read each sample where the buffered clock rises through this fraction of VDD,
# just before the latch's kickback. From about 0.5 VDD the latch's tail pulls its
# input pair and the kickback moves POP - PON by several millivolts; on the way
# there the clock's feedthrough lifts VIN by up to 0.18 mV (through the coarse
# comparators) and POP - PON by 0.4%. At 0.1 VDD both still hold their tracked
# values, 20 to 55 ps before the kickback (waveforms at tt, ss_cold and ff_cold).
CLOCK_FRACTION = 0.1

# Count no code mismatch this close to a transition. The latch decides 20 to 55 ps
# after the sampling instant, and the ramp moves 0.05 LSB a nanosecond, up to
# 0.003 LSB in that time: at tt, sample 120 lay 0.0013 LSB before transition 60,
# and its comparator, deciding some 30 ps later, gave the next code.
CODE_BAND_LSB = 0.01

# Label a ring crossing of the sine with a transition of its signal up to this far
# from the sine's input. At ss_hot the ring signals lag the input by 0.2 to 1.1 ns
# at 30 MHz, up to 6.3 LSB; transitions that one signal crosses in the same
# direction lie 32 LSB apart, so the nearest of them is never in doubt.
SINE_WINDOW_LSB = 12.0

# A crossing this close to the sine's extremes may be a signal grazing zero at its peak
EXTREME_LSB = 1.0

# Transitions the sine bench compares. The sine's extremes lie 0.5 LSB beyond transitions 1
# and 63 at the source; the input's own drop in the 75 ohm source (0.3 to 0.5 LSB) and the
# static crossing shifts (up to 0.3 LSB) put those two, and the range ends 0 and 64, within
# a few tenths of an LSB of an extreme, where a fraction of a millivolt decides whether the
# sine crosses them at all.
COMPARED = (2, 62)

# Estimate the ring's lag from the crossings with the sine's input this far inside
# the range, where the sine's direction at the crossing is never in doubt
LAG_INTERIOR_LSB = (8.0, 56.0)

# The ring may lag the sine by at most this; the records must reach this far
# beyond the compared window
LAG_LIMIT = 2e-9

# Sine record of the sine_crossings deck: time, the source's open-circuit sine, then
# the sixteen ring signals S_s
RING_FILE = "ring.txt"
RING_NAMES = ("time", "sinesource") + tuple(f"ring{s}" for s in range(SIGNALS))


class AgreementError(measure.MeasurementError):
    """A record, a sample or a transition is missing, garbled or ambiguous."""


def transition_signal(n):
    """Return the signal s that makes transition n and whether it rises with VIN there."""
    if not 0 <= n <= 4 * SEGMENT_LSB:
        raise AgreementError(f"transition {n} is outside 0 to 64")
    signal = n % SIGNALS
    rising = ((n - signal) // SEGMENT_LSB) % 2 == 0
    return signal, rising


def read_record(path, names):
    """Return the columns of a wrdata record whose first line holds exactly names."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise AgreementError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
    if [name.lower() for name in header] != [name.lower() for name in names]:
        raise AgreementError(f"{path}: columns {' '.join(header) or 'none'}, "
                             f"expected {' '.join(names)}")
    table = measure.read_table(path, len(names))
    return {name: table[:, index] for index, name in enumerate(names)}


def read_latch_record(path):
    """Return time, VIN, the buffered clock and the latch inputs (16 rows) of a ramp run."""
    columns = read_record(path, LATCH_NAMES)
    latch = np.array([columns[f"latch{s}"] for s in range(SIGNALS)])
    return columns["time"], columns["vin"], columns["clk"], latch


def read_ring_record(path):
    """Return time, the source's sine and the ring signals S_s (16 rows) of a sine run."""
    columns = read_record(path, RING_NAMES)
    ring = np.array([columns[f"ring{s}"] for s in range(SIGNALS)])
    return columns["time"], columns["sinesource"], ring


def rising_crossings(time, values, level):
    """Return the interpolated instants where values rise through level."""
    above = values > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    step = values[index + 1] - values[index]
    return time[index] + (level - values[index]) * (time[index + 1] - time[index]) / step


def sampling_instants(time, clock, vdd, first_edge, period, count, fraction=CLOCK_FRACTION):
    """Return the sampling instant of each of count rising edges.

    Edge k of the clock input starts at first_edge + k period; its instant is
    where the buffered clock rises through fraction VDD within half a period
    after it. An edge with no such crossing, or with two, raises.
    """
    if vdd <= 0 or period <= 0 or count < 1:
        raise AgreementError("vdd, period and count must be positive")
    crossings = rising_crossings(np.asarray(time, float), np.asarray(clock, float), fraction * vdd)
    instants = []
    for k in range(count):
        edge = first_edge + k * period
        found = crossings[(crossings >= edge) & (crossings < edge + period / 2)]
        if found.size != 1:
            raise AgreementError(f"edge {k} at {edge:.4g} s: the buffered clock rises through "
                                 f"{fraction:g} VDD {found.size} times within half a period")
        instants.append(float(found[0]))
    return np.array(instants)


def sample_record(time, vin, latch, instants):
    """Return VIN and the latch inputs (16 rows) at the sampling instants."""
    time = np.asarray(time, float)
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise AgreementError("sampling instants lie outside the record")
    sampled_vin = np.interp(instants, time, vin)
    sampled_latch = np.array([np.interp(instants, time, row) for row in latch])
    return sampled_vin, sampled_latch


def check_samples(vin, latch):
    """Return VIN and the latch inputs as arrays after checking their shapes and values."""
    vin = np.asarray(vin, dtype=float)
    latch = np.asarray(latch, dtype=float)
    if vin.ndim != 1 or vin.size < 2:
        raise AgreementError("VIN must hold two samples or more")
    if latch.shape != (SIGNALS, vin.size):
        raise AgreementError(f"latch inputs of shape {latch.shape}, expected ({SIGNALS}, {vin.size})")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(latch))):
        raise AgreementError("a sample is not finite")
    if np.any(np.diff(vin) <= 0):
        raise AgreementError("VIN does not rise from sample to sample")
    return vin, latch


def locate_transitions(vin, latch, vrefn, lsb):
    """Return transitions n = 1 ... 63 in LSB above vrefn.

    Transition n lies where the latch input of comparator n mod 16 crosses zero
    in the direction of the conversion map, interpolated linearly in VIN
    between the two samples that straddle it. A transition with no such pair of
    samples within WINDOW_LSB of n, or with two, raises.
    """
    if lsb <= 0:
        raise AgreementError("lsb must be positive")
    vin, latch = check_samples(vin, latch)
    position = (vin - vrefn) / lsb
    located = []
    for n in TRANSITIONS:
        signal, rising = transition_signal(n)
        values = latch[signal]
        positive = values > 0

        # Keep the sign changes in the map's direction
        index = np.nonzero(positive[1:] != positive[:-1])[0]
        index = index[~positive[index]] if rising else index[positive[index]]
        step = values[index + 1] - values[index]
        found = position[index] - values[index] * (position[index + 1] - position[index]) / step
        found = found[np.abs(found - n) <= WINDOW_LSB]

        direction = "rising" if rising else "falling"
        if found.size == 0:
            raise AgreementError(f"transition {n}: comparator {signal} shows no {direction} "
                                 f"zero within {WINDOW_LSB:g} LSB")
        if found.size > 1:
            raise AgreementError(f"transition {n}: comparator {signal} crosses zero {direction} "
                                 f"{found.size} times within {WINDOW_LSB:g} LSB")
        located.append(float(found[0]))
    return np.array(located)


def implied_codes(position, transitions):
    """Return the code that the transitions (LSB) imply at each input position (LSB)."""
    position = np.asarray(position, dtype=float)
    transitions = np.asarray(transitions, dtype=float)
    if transitions.shape != (len(TRANSITIONS),):
        raise AgreementError(f"{transitions.size} transitions, expected {len(TRANSITIONS)}")
    return (transitions[np.newaxis, :] < position[:, np.newaxis]).sum(axis=1)


def code_mismatches(codes, position, transitions, band=CODE_BAND_LSB):
    """Return the samples whose code differs from the code that the transitions imply.

    A sample within band (LSB) of a transition may read the code on either side.
    """
    codes = list(codes)
    position = np.asarray(position, dtype=float)
    if len(codes) != position.size:
        raise AgreementError(f"{len(codes)} codes against {position.size} samples")
    if any(not 0 <= code < measure.CODE_COUNT for code in codes):
        raise AgreementError("a code is out of range")
    lowest = implied_codes(position - band, transitions)
    highest = implied_codes(position + band, transitions)
    return [k for k in range(len(codes)) if not lowest[k] <= codes[k] <= highest[k]]


def rms_lsb(model, transistors):
    """Return the RMS of model minus transistors over the transitions, in LSB."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.shape != transistors.shape or model.size == 0:
        raise AgreementError(f"{model.size} model against {transistors.size} transistor values")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise AgreementError("a value is not finite")
    return float(np.sqrt(np.mean((model - transistors) ** 2)))


def sine_input(times, offset, amplitude, frequency, phase):
    """Return the sine offset + amplitude sin(2 pi f t + phase) and its slope at times."""
    angle = 2 * math.pi * frequency * np.asarray(times, dtype=float) + phase
    return offset + amplitude * np.sin(angle), 2 * math.pi * frequency * amplitude * np.cos(angle)


def zero_crossings(time, ring):
    """Return (signal, instant, rising) for every zero crossing of the ring signals."""
    time = np.asarray(time, dtype=float)
    ring = np.asarray(ring, dtype=float)
    if ring.shape != (SIGNALS, time.size) or time.size < 2:
        raise AgreementError(f"ring record of shape {ring.shape}, expected ({SIGNALS}, {time.size})")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(ring))):
        raise AgreementError("a ring sample is not finite")
    if np.any(np.diff(time) <= 0):
        raise AgreementError("time does not rise from sample to sample")
    found = []
    for signal in range(SIGNALS):
        values = ring[signal]
        positive = values > 0
        for index in np.nonzero(positive[1:] != positive[:-1])[0]:
            instant = time[index] - values[index] * (time[index + 1] - time[index]) / (
                values[index + 1] - values[index])
            found.append((signal, float(instant), not positive[index]))
    return found


def nearest_transition(signal, rising, up, position):
    """Return the transition of S_signal nearest position that it crosses rising or falling
    while VIN moves up or down, beyond the range included."""
    candidates = [signal + SIGNALS * m for m in range(-4, 7)]
    candidates = [n for n in candidates
                  if (((n - signal) // SEGMENT_LSB) % 2 == 0) == (rising == up)]
    return min(candidates, key=lambda n: abs(n - position))


def sine_passes(level, instant, up, offset, amplitude, frequency, phase):
    """Return the instant nearest instant at which the sine passes level moving up or down."""
    ratio = (level - offset) / amplitude
    if abs(ratio) > 1:
        return None
    base = math.asin(ratio) if up else math.pi - math.asin(ratio)
    angle = 2 * math.pi * frequency * instant + phase
    turns = round((angle - base) / (2 * math.pi))
    return (base + 2 * math.pi * turns - phase) / (2 * math.pi * frequency)


def ring_lag(crossings, window, offset, amplitude, frequency, phase, vrefn, lsb):
    """Return the median delay from the sine passing a transition to the ring crossing it.

    Only crossings at which the sine's input lies inside LAG_INTERIOR_LSB count.
    """
    start, stop = window
    delays = []
    for signal, instant, rising in crossings:
        if not start <= instant < stop:
            continue
        level, slope = sine_input(instant, offset, amplitude, frequency, phase)
        position = (level - vrefn) / lsb
        if not LAG_INTERIOR_LSB[0] <= position <= LAG_INTERIOR_LSB[1]:
            continue
        n = nearest_transition(signal, rising, slope > 0, position)
        passed = sine_passes(vrefn + n * lsb, instant, slope > 0, offset, amplitude, frequency, phase)
        if passed is not None:
            delays.append(instant - passed)
    if not delays:
        raise AgreementError("no ring crossing inside the range to estimate the ring's lag")
    lag = float(np.median(delays))
    if abs(lag) >= LAG_LIMIT:
        raise AgreementError(f"the ring lags the sine by {lag * 1e9:.3f} ns, more than "
                             f"{LAG_LIMIT * 1e9:g} ns")
    return lag


def label_crossings(time, ring, window, offset, amplitude, frequency, phase, vrefn, lsb):
    """Return {(n, direction, turn, occurrence): instant} for the ring's zero crossings.

    The ring lags the sine, so each crossing is placed on the sine by its instant
    less the ring's median lag (ring_lag). Crossings so placed inside window
    count; window must start at an extreme of the sine, and the record must
    reach LAG_LIMIT beyond it. direction is "up" or "down" with the sine there;
    turn counts its half periods from the start of window. n is the transition of
    S_s nearest the sine's input among those that S_s crosses in its direction
    there, beyond the range included; occurrence counts the crossings of one
    label. A crossing with no such transition within SINE_WINDOW_LSB raises, unless
    it lies within EXTREME_LSB of the sine's extremes: there a signal that peaks near
    zero can graze it, and such a crossing is labelled n = -1 below the range or 65
    above it, beyond every transition.
    """
    time = np.asarray(time, dtype=float)
    crossings = zero_crossings(time, ring)
    start, stop = window
    if not (time[0] <= start - LAG_LIMIT and start < stop and stop + LAG_LIMIT <= time[-1]):
        raise AgreementError(f"the record from {time[0]:.4g} s to {time[-1]:.4g} s does not reach "
                             f"{LAG_LIMIT:.3g} s beyond the window {start:.4g} s to {stop:.4g} s")
    _, start_slope = sine_input(start, offset, amplitude, frequency, phase)
    if abs(start_slope) > 1e-3 * 2 * math.pi * frequency * amplitude:
        raise AgreementError("the window does not start at an extreme of the sine")
    lag = ring_lag(crossings, window, offset, amplitude, frequency, phase, vrefn, lsb)

    labels = {}
    for signal, instant, rising in sorted(crossings, key=lambda crossing: crossing[1]):
        placed = instant - lag
        if not start <= placed < stop:
            continue
        level, slope = sine_input(placed, offset, amplitude, frequency, phase)
        up = slope > 0
        position = (level - vrefn) / lsb
        n = nearest_transition(signal, rising, up, position)
        lowest, highest = (offset - amplitude - vrefn) / lsb, (offset + amplitude - vrefn) / lsb
        if abs(n - position) > SINE_WINDOW_LSB and position < lowest + EXTREME_LSB:
            n = -1
        elif abs(n - position) > SINE_WINDOW_LSB and position > highest - EXTREME_LSB:
            n = 65
        elif abs(n - position) > SINE_WINDOW_LSB:
            raise AgreementError(f"S{signal} crosses zero {'rising' if rising else 'falling'} "
                                 f"at {instant:.4g} s, {position:.2f} LSB after the ring's lag, "
                                 "far from its transitions")
        turn = int((placed - start) * 2 * frequency)
        occurrence = 0
        while (n, "up" if up else "down", turn, occurrence) in labels:
            occurrence += 1
        labels[(n, "up" if up else "down", turn, occurrence)] = instant
    return labels


def keep_transitions(labels, lowest=COMPARED[0], highest=COMPARED[1]):
    """Return (the labels of transitions lowest to highest with their instants, the others)."""
    kept = {label: instant for label, instant in labels.items()
            if lowest <= label[0] <= highest}
    return kept, sorted(label for label in labels if label not in kept)


def compare_crossings(model, transistors, offset, amplitude, frequency, phase, lsb):
    """Return the RMS over crossings of the time difference times the sine's slope, in LSB.

    model and transistors map labels to instants; labels found on one side
    only raise.
    """
    only_model = sorted(set(model) - set(transistors))
    only_transistors = sorted(set(transistors) - set(model))
    if only_model or only_transistors:
        raise AgreementError(f"crossings differ: {len(only_model)} on the model alone "
                             f"{only_model[:6]}, {len(only_transistors)} on the transistors alone "
                             f"{only_transistors[:6]}")
    if not model:
        raise AgreementError("no crossings to compare")
    errors = []
    for label in sorted(transistors):
        _, slope = sine_input(transistors[label], offset, amplitude, frequency, phase)
        errors.append((model[label] - transistors[label]) * abs(slope) / lsb)
    return float(np.sqrt(np.mean(np.square(errors))))
