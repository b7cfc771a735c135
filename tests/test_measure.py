"""Conversion measurement tests"""

import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from benches import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECODER = ROOT / "benches/decode_conversion.py"
PERIOD = 10e-9
FIRST_EDGE = 25e-9
VDD = 1.2
OUTPUT_DELAY = 1e-9
EDGE = 50e-12


def write_codes(path, words, vdd=VDD, first_edge=FIRST_EDGE):
    """Write an eight-bit output record in which word j appears after rising edge j."""
    end = first_edge + len(words) * PERIOD - 0.1e-9

    # Break each bit at its output edges, on an uneven time grid
    grid = np.concatenate((np.arange(0.0, end, 0.37e-9), np.arange(0.0, end, 0.5e-9) + 0.11e-9))
    breaks = []
    for j in range(len(words)):
        change = first_edge + j * PERIOD + OUTPUT_DELAY
        breaks += [change, change + EDGE]
    time = np.unique(np.concatenate((grid[grid < end], breaks, [end])))

    columns = [time]
    for bit in range(7, -1, -1):
        levels = [0] + [(word >> bit) & 1 for word in words]
        points_time = [0.0]
        points_level = [0.0]
        for j in range(len(words)):
            change = first_edge + j * PERIOD + OUTPUT_DELAY
            points_time += [change, change + EDGE]
            points_level += [levels[j] * vdd, levels[j + 1] * vdd]
        columns.append(np.interp(time, points_time, points_level))
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")


def ramp_words(samples):
    """Return the words after each edge for sample codes, with one cycle of latency."""
    return [0] + list(samples)


def write_supply(path, currents, first_edge=FIRST_EDGE):
    """Write a supply record: 10 mA before the ramp, constant currents over it, none after."""
    ramp_start = first_edge - PERIOD / 2
    ramp_end = ramp_start + 128 * PERIOD
    time = np.unique(np.concatenate((np.linspace(-10e-9, ramp_start - 1e-9, 7),
                                     ramp_start + (ramp_end - ramp_start) * np.linspace(0.0, 1.0, 300) ** 2,
                                     [ramp_end + 1e-9, ramp_end + 20e-9])))
    during = (time >= ramp_start) & (time <= ramp_end)
    table = [time]
    for current in currents:
        column = np.where(during, current, 0.0)
        column[time < ramp_start] = 10e-3
        table.append(column)
    np.savetxt(path, np.column_stack(table), fmt="%.12e")


def run_decoder(folder, *arguments, vdd=VDD):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(vdd)}
    return subprocess.run([sys.executable, str(DECODER), *arguments], env=environment,
                          capture_output=True, text=True)


def figures(output):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.splitlines() if " = " in line)}


# Code reading

def test_read_codes_follows_each_edge(tmp_path):
    words = [5, 9, 0x80 | 63, 0x40, 17, 42]
    write_codes(tmp_path / "codes.txt", words)
    assert measure.read_words(tmp_path / "codes.txt", FIRST_EDGE, VDD, PERIOD) == words
    assert measure.read_codes(tmp_path / "codes.txt", PERIOD, first_edge=FIRST_EDGE, vdd=VDD) == \
        [5, 9, 63, 0, 17, 42]


def test_read_codes_at_low_supply(tmp_path):
    words = [1, 62, 33]
    write_codes(tmp_path / "codes.txt", words, vdd=1.08)
    assert measure.read_codes(tmp_path / "codes.txt", PERIOD, first_edge=FIRST_EDGE, vdd=1.08) == words


def test_read_codes_rejects_a_switching_bit(tmp_path):
    write_codes(tmp_path / "codes.txt", [0, 63])
    table = np.loadtxt(tmp_path / "codes.txt")
    table[:, 8] = VDD / 2
    np.savetxt(tmp_path / "codes.txt", table)
    with pytest.raises(measure.MeasurementError, match="switching"):
        measure.read_codes(tmp_path / "codes.txt", PERIOD, first_edge=FIRST_EDGE, vdd=VDD)


def test_read_codes_skips_a_name_header(tmp_path):
    write_codes(tmp_path / "plain.txt", [7, 8])
    text = (tmp_path / "plain.txt").read_text()
    (tmp_path / "named.txt").write_text("time v(ovr) v(unr) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)\n" + text)
    assert measure.read_codes(tmp_path / "named.txt", PERIOD, first_edge=FIRST_EDGE, vdd=VDD) == [7, 8]


@pytest.mark.parametrize("content", ["", "\n\n", "1e-9 0 0 0 0 0 0 0 0\n"])
def test_read_codes_rejects_empty_input(tmp_path, content):
    (tmp_path / "codes.txt").write_text(content)
    with pytest.raises(measure.MeasurementError):
        measure.read_codes(tmp_path / "codes.txt", PERIOD, first_edge=FIRST_EDGE, vdd=VDD)


def test_read_codes_rejects_missing_file(tmp_path):
    with pytest.raises(measure.MeasurementError, match="no such file"):
        measure.read_codes(tmp_path / "codes.txt", PERIOD, first_edge=FIRST_EDGE, vdd=VDD)


@pytest.mark.parametrize("garble", ["word", "columns", "nan", "backwards", "pairs"])
def test_read_codes_rejects_garbled_input(tmp_path, garble):
    write_codes(tmp_path / "codes.txt", [3, 4, 5])
    lines = (tmp_path / "codes.txt").read_text().splitlines()
    middle = len(lines) // 2
    fields = lines[middle].split()
    if garble == "word":
        fields[4] = "1.2O0e+00"
    elif garble == "columns":
        fields = fields[:-1]
    elif garble == "nan":
        fields[2] = "nan"
    elif garble == "backwards":
        fields[0] = "0.0"
    else:
        fields = [fields[0], fields[1]] * 8
    lines[middle] = " ".join(fields)
    (tmp_path / "codes.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_codes(tmp_path / "codes.txt", PERIOD, first_edge=FIRST_EDGE, vdd=VDD)


def test_read_codes_rejects_a_record_after_the_first_edge(tmp_path):
    write_codes(tmp_path / "codes.txt", [1, 2, 3])
    with pytest.raises(measure.MeasurementError, match="cover"):
        measure.read_codes(tmp_path / "codes.txt", PERIOD, first_edge=-20e-9, vdd=VDD)


# Conversion figures

def test_conversion_figures_known_answer():
    ideal = [k // 2 for k in range(128)]
    codes = list(ideal)
    codes[74] = codes[75] = 36
    codes[100] = 52
    assert measure.conversion_figures(codes, ideal) == {"missing_codes": 1, "max_error_lsb": 2}
    assert measure.conversion_figures(ideal, ideal) == {"missing_codes": 0, "max_error_lsb": 0}


def test_conversion_figures_error_sign():
    assert measure.conversion_figures([3, 0], [0, 3])["max_error_lsb"] == 3
    assert measure.conversion_figures([0, 3], [3, 0])["max_error_lsb"] == 3


def test_conversion_figures_rejects_bad_input():
    with pytest.raises(measure.MeasurementError):
        measure.conversion_figures([], [])
    with pytest.raises(measure.MeasurementError):
        measure.conversion_figures([1, 2], [1])
    with pytest.raises(measure.MeasurementError):
        measure.conversion_figures([64], [63])


# Power

def test_power_known_answer_on_unequal_steps():
    time = np.array([0.0, 1e-9, 1.5e-9, 4e-9, 4.1e-9, 10e-9])
    currents = np.column_stack([np.full(6, 1e-3), np.full(6, 2e-3), np.full(6, 0.5e-3)])
    assert measure.power_mw(time, currents, 1.2, 0.0, 10e-9) == pytest.approx(4.2, rel=1e-12)
    assert measure.power_mw(time, currents, 1.2, 0.7e-9, 4.05e-9) == pytest.approx(4.2, rel=1e-12)


def test_power_trapezoid_on_a_ramp():
    time = np.array([0.0, 0.3e-9, 2e-9, 2.2e-9, 7e-9, 10e-9])
    slope = 1e6
    current = slope * time
    expected = 1.1 * slope * (1e-9 + 9e-9) / 2 * 1e3
    assert measure.power_mw(time, current, 1.1, 1e-9, 9e-9) == pytest.approx(expected, rel=1e-12)


def test_power_rejects_wrong_sign_and_window():
    time = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(measure.MeasurementError, match="negative"):
        measure.power_mw(time, -np.ones(3) * 1e-3, 1.2, 0.0, 2e-9)
    with pytest.raises(measure.MeasurementError, match="outside"):
        measure.power_mw(time, np.ones(3) * 1e-3, 1.2, 0.0, 3e-9)
    with pytest.raises(measure.MeasurementError, match="outside"):
        measure.power_mw(time, np.ones(3) * 1e-3, 1.2, 1.5e-9, 1e-9)
    with pytest.raises(measure.MeasurementError, match="match"):
        measure.power_mw(time, np.ones(4) * 1e-3, 1.2, 0.0, 2e-9)


# Worst of a list

@pytest.mark.parametrize("values", [[0.4, 2.5, -1.0, 1.7], [1.7, -1.0, 2.5, 0.4]])
def test_worst_in_both_orders(values):
    assert measure.worst(values, "max") == 2.5
    assert measure.worst(values, "min") == -1.0


def test_worst_rejects_bad_input():
    with pytest.raises(measure.MeasurementError):
        measure.worst([], "max")
    with pytest.raises(measure.MeasurementError):
        measure.worst([1.0, float("nan")], "max")
    with pytest.raises(measure.MeasurementError):
        measure.worst([1.0], "largest")


# Decoder script end to end

def test_decoder_known_answer(tmp_path):
    samples = [k // 2 for k in range(128)]
    samples[74] = samples[75] = 36
    write_codes(tmp_path / "codes.txt", ramp_words(samples))
    write_supply(tmp_path / "supply.txt", [2e-3, 1.25e-3, 20e-6])
    result = run_decoder(tmp_path, "--first-edge", str(FIRST_EDGE))
    assert result.returncode == 0, result.stderr
    assert "decode_conversion:" in result.stderr
    values = figures(result.stdout)
    assert values["missing_codes"] == 1
    assert values["max_error_lsb"] == 1
    assert values["power_mw"] == pytest.approx(1.2 * 3.27e-3 * 1e3, rel=1e-5)


def test_decoder_ideal_ramp_has_no_error(tmp_path):
    write_codes(tmp_path / "codes.txt", ramp_words([k // 2 for k in range(128)]))
    write_supply(tmp_path / "supply.txt", [1e-3, 1e-3, 1e-3])
    result = run_decoder(tmp_path, "--first-edge", str(FIRST_EDGE), vdd=1.08)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values == {"missing_codes": 0, "max_error_lsb": 0, "power_mw": pytest.approx(3.24, rel=1e-5)}


def test_decoder_default_first_edge(tmp_path):
    write_codes(tmp_path / "codes.txt", ramp_words([k // 2 for k in range(128)]), first_edge=5e-9)
    write_supply(tmp_path / "supply.txt", [1e-3, 0.0, 0.0], first_edge=5e-9)
    result = run_decoder(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["max_error_lsb"] == 0


def test_decoder_rejects_short_record(tmp_path):
    write_codes(tmp_path / "codes.txt", ramp_words([k // 2 for k in range(100)]))
    write_supply(tmp_path / "supply.txt", [1e-3, 1e-3, 1e-3])
    result = run_decoder(tmp_path, "--first-edge", str(FIRST_EDGE))
    assert result.returncode != 0
    assert " = " not in result.stdout


@pytest.mark.parametrize("broken", ["codes missing", "supply missing", "codes empty", "supply garbled"])
def test_decoder_rejects_broken_files(tmp_path, broken):
    write_codes(tmp_path / "codes.txt", ramp_words([k // 2 for k in range(128)]))
    write_supply(tmp_path / "supply.txt", [1e-3, 1e-3, 1e-3])
    if broken == "codes missing":
        (tmp_path / "codes.txt").unlink()
    elif broken == "supply missing":
        (tmp_path / "supply.txt").unlink()
    elif broken == "codes empty":
        (tmp_path / "codes.txt").write_text("")
    else:
        with open(tmp_path / "supply.txt", "a") as handle:
            handle.write("2e-6 1e-3 oops 1e-3\n")
    result = run_decoder(tmp_path, "--first-edge", str(FIRST_EDGE))
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_decoder_needs_its_folder(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment["SIGNOFF_VDD"] = "1.2"
    result = subprocess.run([sys.executable, str(DECODER)], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
