"""Bandwidth and feedthrough figures against synthetic AC sweeps"""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import replace_line

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import bandwidth  # noqa: E402

SCRIPT = os.path.join(ROOT, "benches", "bandwidth.py")

# Sweep of the bench, 20 points a decade from 1 MHz to 10 GHz
FREQUENCY = np.logspace(6, 10, 81)

# Crossings and files as the deck writes them, spelled out apart from the script
CROSSINGS = list(range(4, 64, 4))
LADDER_FILE = "folder_ac_op.txt"
FEED = 30e6


def crossing_file(crossing):
    return f"folder_ac_{crossing}.txt"


def pole(corner, gain=1.0, delay=0.0):
    """Return a complex single pole behind a pure delay"""
    return gain * np.exp(-2j * math.pi * FREQUENCY * delay) / (1 + 1j * FREQUENCY / corner)


def write_table(path, names, columns):
    """Write a file in the layout that wrdata gives with wr_singlescale and wr_vecnames"""
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.10e")


def write_bench(folder, responses=None, input_corners=None, ratios=None, ladder_ohm=400.0):
    """Write every crossing file and the operating point file.

    responses maps a crossing to its folder's response; the default is a 700 MHz
    pole whose sign flips every fourth crossing. The other folders' columns hold a
    90 MHz decoy that no figure may read.
    """
    responses, input_corners, ratios = responses or {}, input_corners or {}, ratios or {}
    decoy = pole(90e6, 2.0)
    for crossing in CROSSINGS:
        own = (crossing // 4) % 4
        sign = -1.0 if (crossing // 16) % 2 else 1.0
        response = responses.get(crossing, sign * pole(700e6, 0.3))
        source = pole(input_corners.get(crossing, 2.2e9), 0.95)
        names, columns = ["frequency"], [FREQUENCY]
        for index in range(4):
            curve = response if index == own else decoy
            names += [f"real{index}", f"imag{index}"]
            columns += [curve.real, curve.imag]
        names += ["input_real", "input_imag", "tap"]
        columns += [source.real, source.imag, ratios.get(crossing, 1.6e-3) * FREQUENCY / FEED]
        write_table(os.path.join(folder, crossing_file(crossing)), names, columns)
    write_table(os.path.join(folder, LADDER_FILE), ["ladder_ohm", "lsb"],
                [np.array([ladder_ohm]), np.array([0.8 / 64])])


def drop_column(path, name):
    """Rewrite a file without one named column"""
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    index = rows[0].index(name)
    with open(path, "w") as handle:
        handle.writelines(" ".join(row[:index] + row[index + 1:]) + "\n" for row in rows)


def run_script(folder):
    result = subprocess.run([sys.executable, SCRIPT, str(folder)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


@pytest.mark.parametrize("corner", [47e6, 700e6, 3.3e9])
def test_single_pole_corner_is_read_back(corner):
    print(f"checking a single pole at {corner / 1e6:.0f} MHz")
    magnitude = np.abs(pole(corner, 0.3))
    assert bandwidth.corner_frequency(FREQUENCY, magnitude) == pytest.approx(corner, rel=0.01)


def test_two_pole_corner_is_read_back():
    print("checking two equal poles at 1 GHz")
    # Two equal poles fall 3 dB at sqrt(sqrt(2) - 1) of the pole frequency
    expected = 1e9 * math.sqrt(math.sqrt(2) - 1)
    corner = bandwidth.corner_frequency(FREQUENCY, np.abs(pole(1e9) ** 2))
    assert corner == pytest.approx(expected, rel=0.01)


def test_corner_between_coarse_points():
    print("checking a corner read from 10 points a decade")
    frequency = np.logspace(6, 10, 41)
    magnitude = 1 / np.sqrt(1 + (frequency / 613e6) ** 2)
    assert bandwidth.corner_frequency(frequency, magnitude) == pytest.approx(613e6, rel=0.01)


def test_near_null_takes_the_falling_edge():
    print("checking a lightly damped zero pair at 400 MHz behind a 4 GHz pole")
    ratio = FREQUENCY / 400e6
    magnitude = np.abs((1 - ratio ** 2 + 0.02j * ratio) * pole(4e9))
    # 1 - x^2 falls 3 dB at x = sqrt(1 - 1 / sqrt(2)), before the null and the rise after it
    expected = 400e6 * math.sqrt(1 - 1 / math.sqrt(2))
    assert bandwidth.corner_frequency(FREQUENCY, magnitude) == pytest.approx(expected, rel=0.01)
    # The null is found to one sweep step, 6 %
    null_frequency, _ = bandwidth.first_null(FREQUENCY, magnitude)
    assert null_frequency == pytest.approx(400e6, rel=0.06)


def test_response_that_never_falls_gives_the_sweep_end():
    print("checking a flat response against the sweep's end")
    flat = np.full_like(FREQUENCY, 0.3)
    assert bandwidth.corner_frequency(FREQUENCY, flat, to_end=True) == FREQUENCY[-1]
    with pytest.raises(bandwidth.BandwidthError):
        bandwidth.corner_frequency(FREQUENCY, flat)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_phase_delay_is_read_back(sign):
    print(f"checking 150 ps of delay behind a 700 MHz pole with sign {sign:+.0f}")
    response = sign * pole(700e6, 0.3, delay=150e-12)
    expected = 150e-12 + math.atan(FEED / 700e6) / (2 * math.pi * FEED)
    assert bandwidth.delay_at(FREQUENCY, response, FEED) == pytest.approx(expected, rel=0.01)


def test_folder_of_crossings():
    print("checking the folder of crossings 4, 8, 16, 28 and 60")
    assert [bandwidth.folder_of(n) for n in (4, 8, 16, 28, 60)] == [1, 2, 0, 3, 3]
    with pytest.raises(bandwidth.BandwidthError):
        bandwidth.folder_of(30)


def test_every_crossing_reads_its_own_folder(tmp_path):
    print("checking a distinct corner at each crossing behind decoys in the other folders")
    corners = {n: (400 + 10 * n) * 1e6 for n in CROSSINGS}
    write_bench(tmp_path, {n: (-1) ** (n // 4) * pole(corners[n], 0.3) for n in CROSSINGS})
    code, figures = run_script(tmp_path)
    assert code == 0
    for crossing, corner in corners.items():
        assert figures[f"bw_{crossing}_mhz"] == pytest.approx(corner / 1e6, rel=0.01)
    assert figures["bw_mhz"] == pytest.approx(440, rel=0.01)
    assert figures["worst_crossing"] == 4


def test_bench_figures(tmp_path):
    print("checking every figure of a synthetic bench")
    responses = {n: pole(700e6, 0.5) for n in CROSSINGS}
    responses[28] = -pole(700e6, 0.3)
    responses[20] = pole(700e6, 0.5, delay=350e-12)
    responses[52] = -pole(700e6, 0.5, delay=100e-12)
    # A second-order response with Q = 1 at 700 MHz peaks 1.25 dB and falls 3 dB at 890 MHz
    ratio = FREQUENCY / 700e6
    responses[36] = 0.5 / (1 - ratio ** 2 + 1j * ratio)
    input_corners = {n: 3e9 for n in CROSSINGS}
    input_corners.update({28: 2.2e9, 44: 700e6})
    ratios = {n: 5e-3 for n in CROSSINGS}
    ratios[28] = 1.6e-3
    write_bench(tmp_path, responses, input_corners, ratios, ladder_ohm=400.0)
    code, figures = run_script(tmp_path)
    assert code == 0
    assert figures["bw_mhz"] == pytest.approx(700, rel=0.01)
    assert figures["bw_36_mhz"] == pytest.approx(700 * math.sqrt((1 + math.sqrt(5)) / 2), rel=0.01)
    # Crossing 44 sees two equal poles from the source
    assert figures["bw_source_mhz"] == pytest.approx(700 * math.sqrt(math.sqrt(2) - 1), rel=0.01)
    assert figures["peaking_db"] == pytest.approx(20 * math.log10(2 / math.sqrt(3)), abs=0.02)
    # Crossing 20 lags the undelayed crossings by 350 ps; crossing 52 lies between
    assert figures["delay_spread_ps"] == pytest.approx(350, rel=0.01)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.3 * 0.95), abs=0.01)
    assert figures["input_bw_mhz"] == pytest.approx(2200, rel=0.01)
    assert figures["feedthrough_lsb"] == pytest.approx(1.6e-3 * 64, rel=0.01)
    # Vmid / Vin = (pi / 4) f R C gives C = 4 ratio / (pi f R)
    coupling = 4 * 1.6e-3 / (math.pi * FEED * 400.0) * 1e12
    assert figures["coupling_pf"] == pytest.approx(coupling, rel=0.01)


@pytest.mark.parametrize("worst", [4, 8, 16, 60])
def test_worst_crossing_is_picked(tmp_path, worst):
    runner_up = 60 if worst < 32 else 4
    print(f"checking 450 MHz at crossing {worst} against 480 MHz at crossing {runner_up}")
    write_bench(tmp_path, {worst: -pole(450e6, 0.3), runner_up: pole(480e6, 0.3)})
    code, figures = run_script(tmp_path)
    assert code == 0
    assert figures["bw_mhz"] == pytest.approx(450, rel=0.01)
    assert figures["worst_crossing"] == worst
    assert figures[f"bw_{runner_up}_mhz"] == pytest.approx(480, rel=0.01)


def test_worst_crossing_helper_in_both_orders():
    print("checking the worst of two unequal bandwidths in both orders")
    assert bandwidth.worst_crossing({4: 650e6, 60: 800e6}) == (4, 650e6)
    assert bandwidth.worst_crossing({4: 800e6, 60: 650e6}) == (60, 650e6)


def test_crossing_that_never_falls_counts_the_sweep_end(tmp_path):
    print("checking a flat response at crossing 40")
    write_bench(tmp_path, {40: np.full(FREQUENCY.shape, 0.3 + 0j), 12: pole(600e6, 0.3)})
    code, figures = run_script(tmp_path)
    assert code == 0
    assert figures["bw_40_mhz"] == pytest.approx(10000, rel=1e-6)
    assert figures["bw_mhz"] == pytest.approx(600, rel=0.01)
    assert figures["worst_crossing"] == 12


def assert_fails(folder):
    code, figures = run_script(folder)
    assert code != 0
    assert not figures


@pytest.mark.parametrize("name", [crossing_file(4), crossing_file(28), crossing_file(60),
                                  LADDER_FILE])
def test_missing_file_fails(tmp_path, name):
    print(f"checking a bench without {name}")
    write_bench(tmp_path)
    os.remove(os.path.join(tmp_path, name))
    assert_fails(tmp_path)


@pytest.mark.parametrize("header", [False, True])
@pytest.mark.parametrize("name", [crossing_file(28), LADDER_FILE])
def test_file_without_rows_fails(tmp_path, name, header):
    print(f"checking {name} {'with names and' if header else 'empty, with'} no rows")
    write_bench(tmp_path)
    path = os.path.join(tmp_path, name)
    with open(path) as handle:
        names = handle.readline()
    with open(path, "w") as handle:
        handle.write(names if header else "")
    assert_fails(tmp_path)


@pytest.mark.parametrize("name, column", [
    (crossing_file(28), "real3"), (crossing_file(28), "imag3"), (crossing_file(28), "input_real"),
    (crossing_file(28), "tap"), (crossing_file(8), "imag2"), (crossing_file(60), "frequency"),
    (LADDER_FILE, "ladder_ohm")])
def test_missing_column_fails(tmp_path, name, column):
    print(f"checking {name} without {column}")
    write_bench(tmp_path)
    drop_column(os.path.join(tmp_path, name), column)
    assert_fails(tmp_path)


@pytest.mark.parametrize("garbage", ["nonsense", "nan", None])
def test_garbled_row_fails(tmp_path, garbage):
    print(f"checking a row of crossing 28 with real3 {garbage or 'missing'}")
    write_bench(tmp_path)
    path = os.path.join(tmp_path, crossing_file(28))
    with open(path) as handle:
        fields = handle.readlines()[60].split()
    if garbage is None:
        del fields[7]
    else:
        fields[7] = garbage
    replace_line(path, 60, " ".join(fields) + "\n")
    assert_fails(tmp_path)


@pytest.mark.parametrize("ladder_ohm", [0.0, -400.0])
def test_nonpositive_ladder_fails(tmp_path, ladder_ohm):
    print(f"checking a ladder resistance of {ladder_ohm:g} ohm")
    write_bench(tmp_path, ladder_ohm=ladder_ohm)
    assert_fails(tmp_path)


def test_unset_folder_fails():
    print("checking a run without SIGNOFF_DIR")
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True,
                            env=environment, cwd=ROOT)
    assert result.returncode != 0
    assert not result.stdout.strip()
