"""Model agreement: ramp transitions, code consistency and sine crossings"""

import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from conftest import replace_line
from test_measure import ramp_words, write_codes, write_supply

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import agreement  # noqa: E402
import conversion  # noqa: E402
import sine_crossings  # noqa: E402

VREFN, VREFP = 0.65, 1.05
LSB = (VREFP - VREFN) / 64
VDD = 1.2
PERIOD = 10e-9
FIRST_EDGE = 25e-9
SAMPLES = 128

# The buffered clock of the synthetic ramp record rises 60 ps after each clock input edge
CLOCK_DELAY = 60e-12
CLOCK_EDGE = 50e-12


def latch_signals(position, shifts=None, scale=0.08):
    """Return latch inputs (16 rows) whose transition n lies at n + shifts[n] LSB.

    S_s is a saturated sine in VIN that crosses zero rising at n = s, falling at
    s + 16, and so on, as the conversion map has it.
    """
    shifts = shifts or {}
    position = np.asarray(position, dtype=float)
    rows = []
    for signal in range(16):
        nominal = np.array([signal + 16 * m for m in range(-2, 7)])
        moved = np.array([n + shifts.get(int(n), 0.0) for n in nominal])

        # Move the signal near each transition by that transition's shift
        nearest = np.argmin(np.abs(position[:, np.newaxis] - moved[np.newaxis, :]), axis=1)
        shift = moved[nearest] - nominal[nearest]
        angle = math.pi * (position - shift - signal) / 16
        rows.append(scale * np.tanh(3 * np.sin(angle)))
    return np.array(rows)


def ramp_positions(count=SAMPLES, jitter=0.0, seed=1):
    """Return sample positions in LSB, 0.25 LSB either side of each transition."""
    positions = 0.25 + 0.5 * np.arange(count) - 0.037
    if jitter:
        positions += np.random.default_rng(seed).uniform(-jitter, jitter, count)
    return positions


def vin_of(position):
    return VREFN + np.asarray(position) * LSB


# Transition signals

@pytest.mark.parametrize("n, signal, rising", [(1, 1, True), (16, 0, False), (21, 5, False),
                                               (32, 0, True), (47, 15, True), (63, 15, False)])
def test_transition_signal_follows_the_map(n, signal, rising):
    assert agreement.transition_signal(n) == (signal, rising)


def test_transition_signal_rejects_outside():
    with pytest.raises(agreement.AgreementError):
        agreement.transition_signal(65)


# Transitions from the sampled latch inputs

def test_locate_reads_each_shift():
    print("agreement: transitions shifted by known amounts")
    shifts = {n: 0.3 * math.sin(n) for n in range(1, 64)}
    position = ramp_positions(jitter=0.03)
    located = agreement.locate_transitions(vin_of(position), latch_signals(position, shifts), VREFN, LSB)
    expected = np.array([n + shifts[n] for n in range(1, 64)])
    assert np.max(np.abs(located - expected)) < 0.01


@pytest.mark.parametrize("shift", [0.04, 0.24])
def test_rms_reads_a_common_shift(shift):
    print(f"agreement: model shifted by {shift} LSB")
    position = ramp_positions(jitter=0.03)
    transistors = agreement.locate_transitions(vin_of(position), latch_signals(position), VREFN, LSB)
    moved = {n: shift for n in range(1, 64)}
    model = agreement.locate_transitions(vin_of(position), latch_signals(position, moved), VREFN, LSB)
    assert agreement.rms_lsb(model, transistors) == pytest.approx(shift, abs=0.01)


@pytest.mark.parametrize("shift", [0.04, 0.24])
def test_rms_reads_shifts_of_either_sign(shift):
    position = ramp_positions()
    transistors = agreement.locate_transitions(vin_of(position), latch_signals(position), VREFN, LSB)
    moved = {n: shift * (-1) ** n for n in range(1, 64)}
    model = agreement.locate_transitions(vin_of(position), latch_signals(position, moved), VREFN, LSB)
    assert agreement.rms_lsb(model, transistors) == pytest.approx(shift, abs=0.01)
    differences = model - transistors
    assert differences[0] == pytest.approx(-shift, abs=0.01)
    assert differences[1] == pytest.approx(shift, abs=0.01)


def test_rms_of_one_shifted_transition():
    position = ramp_positions()
    transistors = agreement.locate_transitions(vin_of(position), latch_signals(position), VREFN, LSB)
    model = agreement.locate_transitions(vin_of(position), latch_signals(position, {40: 0.63}), VREFN, LSB)
    assert agreement.rms_lsb(model, transistors) == pytest.approx(0.63 / math.sqrt(63), abs=0.002)


def test_locate_rejects_a_missing_transition():
    position = ramp_positions()
    latch = latch_signals(position)
    latch[5, (position > 10) & (position < 32)] = 0.01
    with pytest.raises(agreement.AgreementError, match="transition 21"):
        agreement.locate_transitions(vin_of(position), latch, VREFN, LSB)


def test_locate_rejects_an_inverted_comparator():
    position = ramp_positions()
    latch = latch_signals(position)
    latch[9] = -latch[9]
    with pytest.raises(agreement.AgreementError, match="transition 9"):
        agreement.locate_transitions(vin_of(position), latch, VREFN, LSB)


def test_locate_rejects_a_transition_beyond_the_samples():
    position = ramp_positions()
    latch = latch_signals(position, {63: 0.9})
    with pytest.raises(agreement.AgreementError, match="transition 63"):
        agreement.locate_transitions(vin_of(position), latch, VREFN, LSB)


def test_locate_rejects_a_chattering_comparator():
    position = ramp_positions()
    latch = latch_signals(position)
    near = np.argmin(np.abs(position - 30.5))
    latch[14, near] = 0.01
    latch[14, near + 1] = -0.01
    with pytest.raises(agreement.AgreementError, match="transition 30"):
        agreement.locate_transitions(vin_of(position), latch, VREFN, LSB)


@pytest.mark.parametrize("garble", ["shape", "nan", "backwards", "short"])
def test_locate_rejects_garbled_samples(garble):
    position = ramp_positions()
    vin = vin_of(position)
    latch = latch_signals(position)
    if garble == "shape":
        latch = latch[:15]
    elif garble == "nan":
        latch[3, 40] = float("nan")
    elif garble == "backwards":
        vin[50] = vin[48]
    else:
        vin, latch = vin[:1], latch[:, :1]
    with pytest.raises(agreement.AgreementError):
        agreement.locate_transitions(vin, latch, VREFN, LSB)


# Code consistency

def clean_codes(position, transitions):
    return [int(code) for code in agreement.implied_codes(position, transitions)]


def test_implied_codes_of_ideal_transitions():
    position = ramp_positions()
    codes = agreement.implied_codes(position, np.arange(1, 64, dtype=float))
    assert list(codes) == [k // 2 for k in range(SAMPLES)]


def test_code_mismatches_reads_zero_on_a_clean_set():
    position = ramp_positions()
    transitions = agreement.locate_transitions(vin_of(position), latch_signals(position), VREFN, LSB)
    assert agreement.code_mismatches(clean_codes(position, transitions), position, transitions) == []


def test_code_mismatches_counts_planted_codes():
    print("agreement: a latch that keeps its last decision")
    position = ramp_positions()
    transitions = agreement.locate_transitions(vin_of(position), latch_signals(position), VREFN, LSB)
    codes = clean_codes(position, transitions)

    # Keep sample 71's code at sample 72, the first of a new code
    assert codes[72] == codes[71] + 1
    codes[72] = codes[71]
    assert agreement.code_mismatches(codes, position, transitions) == [72]
    codes[3] += 1
    assert agreement.code_mismatches(codes, position, transitions) == [3, 72]


@pytest.mark.parametrize("distance, count", [(0.004, 0), (-0.004, 0), (0.02, 1), (-0.02, 1)])
def test_code_mismatches_spares_a_sample_on_a_transition(distance, count):
    print(f"agreement: a sample {distance:+} LSB from transition 60 reads the other code")
    position = ramp_positions()
    transitions = np.arange(1, 64, dtype=float)
    position[120] = 60 + distance
    codes = clean_codes(position, transitions)
    codes[120] = 59 if distance > 0 else 60
    assert agreement.code_mismatches(codes, position, transitions) == ([120] if count else [])


def test_code_mismatches_rejects_bad_input():
    position = ramp_positions()
    transitions = np.arange(1, 64, dtype=float)
    with pytest.raises(agreement.AgreementError):
        agreement.code_mismatches([0] * 10, position, transitions)
    with pytest.raises(agreement.AgreementError):
        agreement.code_mismatches([64] + [0] * (SAMPLES - 1), position, transitions)
    with pytest.raises(agreement.AgreementError):
        agreement.code_mismatches([0] * SAMPLES, position, transitions[:60])


def test_rms_rejects_bad_input():
    with pytest.raises(agreement.AgreementError):
        agreement.rms_lsb([1.0, 2.0], [1.0])
    with pytest.raises(agreement.AgreementError):
        agreement.rms_lsb([], [])
    with pytest.raises(agreement.AgreementError):
        agreement.rms_lsb([1.0, float("nan")], [1.0, 2.0])


# Ramp record: sampling instants and reading

def ramp_record(count=SAMPLES, shifts=None, end=None):
    """Return time, VIN, buffered clock and latch inputs of a synthetic ramp run."""
    end = end or FIRST_EDGE + count * PERIOD + 5e-9
    edges = FIRST_EDGE + PERIOD * np.arange(-2, count + 1) + CLOCK_DELAY
    grid = [np.arange(0.0, end, 0.37e-9)]
    for edge in edges:
        grid.append(edge + np.linspace(-20e-12, CLOCK_EDGE + 20e-12, 13))
        grid.append(edge + PERIOD / 2 + np.linspace(-20e-12, CLOCK_EDGE + 20e-12, 13))
    time = np.unique(np.concatenate(grid))
    time = time[(time >= 0) & (time <= end)]

    # Rise through the clock edges; VIN ramps half an LSB a period
    phase = np.mod(time - (FIRST_EDGE + CLOCK_DELAY), PERIOD)
    clock = np.clip(phase / CLOCK_EDGE, 0, 1) * VDD
    clock[phase > PERIOD / 2] = np.clip(1 - (phase[phase > PERIOD / 2] - PERIOD / 2) / CLOCK_EDGE, 0, 1) * VDD
    position = 0.25 - 0.037 + 0.5 * (time - FIRST_EDGE) / PERIOD
    latch = latch_signals(position, shifts)
    return time, vin_of(position), clock, latch


def write_latch(path, record, names=agreement.LATCH_NAMES):
    time, vin, clock, latch = record
    table = np.column_stack([time, vin, clock] + list(latch))
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.10e")


def test_sampling_instants_at_the_clock_threshold():
    time, vin, clock, latch = ramp_record(count=6)
    instants = agreement.sampling_instants(time, clock, VDD, FIRST_EDGE, PERIOD, 6)
    expected = FIRST_EDGE + PERIOD * np.arange(6) + CLOCK_DELAY + agreement.CLOCK_FRACTION * CLOCK_EDGE
    assert np.max(np.abs(instants - expected)) < 1e-13


def test_sampling_instants_reject_a_missing_edge():
    time, vin, clock, latch = ramp_record(count=6)
    clock[(time > FIRST_EDGE + 3 * PERIOD) & (time < FIRST_EDGE + 3.6 * PERIOD)] = 0
    with pytest.raises(agreement.AgreementError, match="edge 3"):
        agreement.sampling_instants(time, clock, VDD, FIRST_EDGE, PERIOD, 6)


def test_sampling_instants_reject_a_short_record():
    time, vin, clock, latch = ramp_record(count=6)
    with pytest.raises(agreement.AgreementError, match="edge 7"):
        agreement.sampling_instants(time, clock, VDD, FIRST_EDGE, PERIOD, 8)


def test_sampling_instants_reject_a_double_edge():
    time, vin, clock, latch = ramp_record(count=6)
    glitch = (time > FIRST_EDGE + 2 * PERIOD + 0.5e-9) & (time < FIRST_EDGE + 2 * PERIOD + 1.5e-9)
    clock[glitch] = 0
    with pytest.raises(agreement.AgreementError, match="edge 2"):
        agreement.sampling_instants(time, clock, VDD, FIRST_EDGE, PERIOD, 6)


def test_read_latch_record_round_trip(tmp_path):
    record = ramp_record(count=4)
    write_latch(tmp_path / "latch.txt", record)
    time, vin, clock, latch = agreement.read_latch_record(tmp_path / "latch.txt")
    assert latch.shape == (16, time.size)
    assert np.allclose(latch[7], record[3][7], rtol=1e-9, atol=1e-15)
    assert np.allclose(vin, record[1], rtol=1e-9)


@pytest.mark.parametrize("garble", ["missing", "names", "order", "number", "columns", "nan"])
def test_read_latch_record_rejects_garbled_files(tmp_path, garble):
    path = tmp_path / "latch.txt"
    record = ramp_record(count=4)
    if garble == "missing":
        pass
    elif garble == "names":
        write_latch(path, record, names=agreement.LATCH_NAMES[:-1] + ("latch16",))
    elif garble == "order":
        names = list(agreement.LATCH_NAMES)
        names[3], names[4] = names[4], names[3]
        write_latch(path, record, names=tuple(names))
    else:
        write_latch(path, record)
        fields = path.read_text().splitlines()[30].split()
        if garble == "number":
            fields[5] = "1.2e-0x"
        elif garble == "columns":
            fields = fields[:-1]
        else:
            fields[8] = "nan"
        replace_line(path, 30, " ".join(fields) + "\n")
    with pytest.raises(agreement.measure.MeasurementError):
        agreement.read_latch_record(path)


# Conversion bench analysis end to end

def write_ramp_run(folder, transistor_shifts=None, planted=None):
    """Write codes.txt, supply.txt and latch.txt of a synthetic ramp run."""
    record = ramp_record(shifts=transistor_shifts)
    write_latch(folder / agreement.LATCH_FILE, record)
    # Give each sample the code of its position at the sampling instant
    delay = CLOCK_DELAY + agreement.CLOCK_FRACTION * CLOCK_EDGE
    position = ramp_positions() + 0.5 * delay / PERIOD
    transitions = np.array([n + (transistor_shifts or {}).get(n, 0.0) for n in range(1, 64)])
    samples = clean_codes(position, transitions)
    for k, code in (planted or {}).items():
        samples[k] = code
    write_codes(folder / "codes.txt", ramp_words(samples))
    write_supply(folder / "supply.txt", [2e-3, 1.25e-3, 20e-6])


def figures(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if " = " in line)}


def model_of(shifts):
    def model(vin, slope):
        assert slope == pytest.approx(0.5 * LSB / PERIOD, rel=1e-3)
        return latch_signals((np.asarray(vin) - VREFN) / LSB, shifts)
    return model


@pytest.mark.parametrize("shift", [0.04, 0.24])
def test_conversion_analysis_known_answer(tmp_path, capsys, shift):
    print(f"conversion: synthetic ramp, model {shift} LSB off")
    write_ramp_run(tmp_path, transistor_shifts={20: 0.1, 44: -0.15})
    model = model_of({20: 0.1 + shift, 44: -0.15 + shift} | {n: shift for n in range(1, 64)
                                                              if n not in (20, 44)})
    conversion.analyse(tmp_path, VDD, VREFN, VREFP, model)
    values = figures(capsys.readouterr().out)
    assert values["missing_codes"] == 0
    assert values["code_mismatches"] == 0
    assert values["rms_lsb"] == pytest.approx(shift, abs=0.01)
    assert values["power_mw"] == pytest.approx(1.2 * 3.27, rel=1e-4)


def test_conversion_analysis_counts_a_planted_code(tmp_path, capsys):
    write_ramp_run(tmp_path, planted={90: 44})
    conversion.analyse(tmp_path, VDD, VREFN, VREFP, model_of({}))
    values = figures(capsys.readouterr().out)
    assert values["code_mismatches"] == 1
    assert values["max_error_lsb"] == 1
    assert values["rms_lsb"] == pytest.approx(0.0, abs=0.01)


def test_conversion_analysis_fails_without_the_latch_record(tmp_path, capsys):
    write_ramp_run(tmp_path)
    (tmp_path / agreement.LATCH_FILE).unlink()
    with pytest.raises(agreement.AgreementError):
        conversion.analyse(tmp_path, VDD, VREFN, VREFP, model_of({}))
    assert "rms_lsb" not in capsys.readouterr().out


def test_conversion_analysis_fails_on_a_missing_model_transition(tmp_path, capsys):
    write_ramp_run(tmp_path)

    def flat_model(vin, slope):
        latch = latch_signals((np.asarray(vin) - VREFN) / LSB)
        latch[2] = 0.05
        return latch

    with pytest.raises(agreement.AgreementError, match="transition 2"):
        conversion.analyse(tmp_path, VDD, VREFN, VREFP, flat_model)
    assert "rms_lsb" not in capsys.readouterr().out


def test_conversion_bench_needs_its_environment(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "benches/conversion.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr
    assert " = " not in result.stdout


# Sine crossings

FREQUENCY = sine_crossings.FREQUENCY
PHASE = sine_crossings.PHASE
OFFSET, AMPLITUDE = sine_crossings.sine(VREFN, VREFP)


def ring_record(times, shifts=None, delay=0.0):
    """Return the ring signals for the bench's sine, delayed and with moved transitions."""
    level, _ = agreement.sine_input(np.asarray(times) - delay, OFFSET, AMPLITUDE, FREQUENCY, PHASE)
    return latch_signals((level - VREFN) / LSB, shifts, scale=0.005)


def uneven_times(step=17e-12, end=107.1e-9):
    base = np.arange(0.0, end, step)
    return np.unique(np.concatenate((base, base[::7] + step / 3, [end])))


def test_label_crossings_of_an_ideal_ring():
    times = uneven_times()
    labels = agreement.label_crossings(times, ring_record(times), sine_crossings.window(), OFFSET,
                                       AMPLITUDE, FREQUENCY, PHASE, VREFN, LSB)
    assert len(labels) == 4 * 63
    assert {n for n, _, _, _ in labels} == set(range(1, 64))
    assert sorted({turn for _, _, turn, _ in labels}) == [0, 1, 2, 3]
    assert {occurrence for _, _, _, occurrence in labels} == {0}
    assert all(direction == ("up" if turn % 2 == 0 else "down") for _, direction, turn, _ in labels)

    # Check one instant against the sine
    level, _ = agreement.sine_input(labels[(40, "down", 3, 0)], OFFSET, AMPLITUDE, FREQUENCY, PHASE)
    assert (level - VREFN) / LSB == pytest.approx(40, abs=0.002)


@pytest.mark.parametrize("shift", [0.04, 0.24])
def test_sine_rms_reads_a_common_shift(shift):
    print(f"sine_crossings: model {shift} LSB off")
    times = uneven_times()
    transistors = agreement.label_crossings(times, ring_record(times), sine_crossings.window(),
                                            OFFSET, AMPLITUDE, FREQUENCY, PHASE, VREFN, LSB)
    start, stop = sine_crossings.window()
    model_times = np.linspace(start - 2e-9, stop + 2e-9, 35336)
    moved = {n: shift for n in range(0, 65)}
    model = agreement.label_crossings(model_times, ring_record(model_times, moved),
                                      sine_crossings.window(), OFFSET, AMPLITUDE, FREQUENCY, PHASE,
                                      VREFN, LSB)
    rms = agreement.compare_crossings(model, transistors, OFFSET, AMPLITUDE, FREQUENCY, PHASE, LSB)
    assert rms == pytest.approx(shift, abs=0.01)


def test_sine_rms_of_a_delay():
    times = uneven_times()
    transistors = agreement.label_crossings(times, ring_record(times), sine_crossings.window(),
                                            OFFSET, AMPLITUDE, FREQUENCY, PHASE, VREFN, LSB)
    model = agreement.label_crossings(times, ring_record(times, delay=40e-12), sine_crossings.window(),
                                      OFFSET, AMPLITUDE, FREQUENCY, PHASE, VREFN, LSB)

    # The sine's slope over the crossings: RMS of 2 pi f A cos over its level
    slopes = []
    for instant in transistors.values():
        _, slope = agreement.sine_input(instant, OFFSET, AMPLITUDE, FREQUENCY, PHASE)
        slopes.append(slope)
    expected = 40e-12 * math.sqrt(np.mean(np.square(slopes))) / LSB
    rms = agreement.compare_crossings(model, transistors, OFFSET, AMPLITUDE, FREQUENCY, PHASE, LSB)
    assert rms == pytest.approx(expected, rel=0.02)
    assert 0.15 < rms < 0.3


def test_sine_leaves_out_s0_grazing_an_extreme():
    print("sine_crossings: S_0 crosses at the bottom extreme on one side only")
    times = uneven_times()
    transistors = agreement.label_crossings(times, ring_record(times), sine_crossings.window(),
                                            OFFSET, AMPLITUDE, FREQUENCY, PHASE, VREFN, LSB)
    model = agreement.label_crossings(times, ring_record(times, {0: 0.7}), sine_crossings.window(),
                                      OFFSET, AMPLITUDE, FREQUENCY, PHASE, VREFN, LSB)
    assert (0, "down", 1, 0) in model
    with pytest.raises(agreement.AgreementError, match="crossings differ"):
        agreement.compare_crossings(model, transistors, OFFSET, AMPLITUDE, FREQUENCY, PHASE, LSB)

    # Compare transitions 1 to 63 alone, as the bench does
    model, beyond = agreement.keep_transitions(model)
    transistors, _ = agreement.keep_transitions(transistors)
    assert (0, "down", 1, 0) in beyond
    rms = agreement.compare_crossings(model, transistors, OFFSET, AMPLITUDE, FREQUENCY, PHASE, LSB)
    assert rms < 0.01


def test_label_crossings_places_a_graze_at_the_top_beyond_the_range():
    print("sine_crossings: a signal grazing zero at the top extreme in the wrong direction")
    times = uneven_times()
    ring = ring_record(times)
    level, slope = agreement.sine_input(times, OFFSET, AMPLITUDE, FREQUENCY, PHASE)
    position = (level - VREFN) / LSB
    # Lift S_0 through zero and back while the sine rises its last 0.1 LSB to the top, so
    # that it falls once with VIN still rising, as no transition of S_0 does up there
    top = (OFFSET + AMPLITUDE - VREFN) / LSB
    bump = np.sin(math.pi * np.clip(1 - (top - position) / 0.1, 0, 1)) * (slope > 0)
    ring[0] = ring[0] + 3e-3 * bump
    labels = agreement.label_crossings(times, ring, sine_crossings.window(), OFFSET, AMPLITUDE,
                                       FREQUENCY, PHASE, VREFN, LSB)
    grazes = [label for label in labels if label[0] == 65]
    assert grazes
    kept, beyond = agreement.keep_transitions(labels)
    assert set(grazes) <= set(beyond)
    assert {n for n, _, _, _ in kept} == set(range(2, 63))


def test_sine_fails_on_a_missing_crossing():
    times = uneven_times()
    transistors = agreement.label_crossings(times, ring_record(times), sine_crossings.window(),
                                            OFFSET, AMPLITUDE, FREQUENCY, PHASE, VREFN, LSB)
    model = dict(transistors)
    del model[(33, "up", 2, 0)]
    with pytest.raises(agreement.AgreementError, match="33"):
        agreement.compare_crossings(model, transistors, OFFSET, AMPLITUDE, FREQUENCY, PHASE, LSB)


def test_label_crossings_rejects_an_inverted_signal():
    times = uneven_times()
    ring = ring_record(times)
    ring[6] = -ring[6]
    with pytest.raises(agreement.AgreementError, match="S6"):
        agreement.label_crossings(times, ring, sine_crossings.window(), OFFSET, AMPLITUDE,
                                  FREQUENCY, PHASE, VREFN, LSB)


def test_label_crossings_rejects_a_window_off_the_extremes():
    times = uneven_times()
    with pytest.raises(agreement.AgreementError, match="extreme"):
        agreement.label_crossings(times, ring_record(times), (10e-9, 60e-9), OFFSET, AMPLITUDE,
                                  FREQUENCY, PHASE, VREFN, LSB)


def write_ring(path, times, ring, source=None, names=agreement.RING_NAMES):
    if source is None:
        source, _ = agreement.sine_input(times, OFFSET, AMPLITUDE, FREQUENCY, PHASE)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([times, source] + list(ring)), fmt="%.12e")


def test_sine_analysis_known_answer(tmp_path, capsys):
    times = uneven_times()
    write_ring(tmp_path / agreement.RING_FILE, times, ring_record(times))

    def model(offset, amplitude, model_times):
        assert offset == pytest.approx(0.85) and amplitude == pytest.approx(31.5 * LSB)
        return ring_record(model_times, {n: 0.24 for n in range(0, 65)})

    sine_crossings.analyse(tmp_path, VREFN, VREFP, model)
    assert figures(capsys.readouterr().out)["rms_lsb"] == pytest.approx(0.24, abs=0.01)


def test_sine_analysis_rejects_another_source(tmp_path, capsys):
    times = uneven_times()
    source, _ = agreement.sine_input(times, OFFSET, AMPLITUDE, 31e6, PHASE)
    write_ring(tmp_path / agreement.RING_FILE, times, ring_record(times), source=source)
    with pytest.raises(agreement.AgreementError, match="source"):
        sine_crossings.analyse(tmp_path, VREFN, VREFP, lambda *arguments: None)
    assert " = " not in capsys.readouterr().out


@pytest.mark.parametrize("garble", ["missing", "names", "nan"])
def test_sine_analysis_rejects_garbled_records(tmp_path, garble):
    times = uneven_times()
    path = tmp_path / agreement.RING_FILE
    if garble == "names":
        write_ring(path, times, ring_record(times), names=agreement.RING_NAMES[:-1])
    elif garble == "nan":
        write_ring(path, times, ring_record(times))
        fields = path.read_text().splitlines()[100].split()
        fields[4] = "nan"
        replace_line(path, 100, " ".join(fields) + "\n")
    with pytest.raises(agreement.measure.MeasurementError):
        sine_crossings.analyse(tmp_path, VREFN, VREFP, lambda *arguments: None)


def test_keep_transitions_leaves_out_those_next_to_the_extremes():
    print("agreement: the sine bench compares transitions 2 to 62")
    labels = {(0, "down", 1, 0): 1.0, (1, "up", 0, 0): 2.0, (2, "up", 0, 0): 2.5,
              (62, "down", 1, 0): 2.7, (63, "up", 0, 0): 3.0, (64, "up", 0, 0): 4.0,
              (65, "down", 1, 0): 5.0, (-1, "up", 2, 0): 6.0}
    kept, beyond = agreement.keep_transitions(labels)
    assert kept == {(2, "up", 0, 0): 2.5, (62, "down", 1, 0): 2.7}
    assert beyond == [(-1, "up", 2, 0), (0, "down", 1, 0), (1, "up", 0, 0), (63, "up", 0, 0),
                      (64, "up", 0, 0), (65, "down", 1, 0)]
