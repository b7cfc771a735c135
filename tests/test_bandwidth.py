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

# Sweep of the bench, 40 points a decade from 1 MHz to 10 GHz
FREQUENCY = np.logspace(6, 10, 161)


def single_pole(frequency, corner, gain=1.0):
    return gain / np.sqrt(1 + (frequency / corner) ** 2)


def write_table(path, names, columns):
    """Write a file in the layout that wrdata gives with wr_singlescale and wr_vecnames"""
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.10e")


def write_bench(folder, corner_28=700e6, corner_60=750e6, gain=0.3, input_corner=2.2e9,
                ratio=1.6e-3, ladder_ohm=400.0):
    """Write the three files of the bench; the tap ratio rises with frequency"""
    tap = ratio * FREQUENCY / 30e6
    write_table(os.path.join(folder, bandwidth.LOW_FILE), ["frequency", "gain", "input", "tap"],
                [FREQUENCY, single_pole(FREQUENCY, corner_28, gain),
                 single_pole(FREQUENCY, input_corner), tap])
    write_table(os.path.join(folder, bandwidth.HIGH_FILE), ["frequency", "gain"],
                [FREQUENCY, single_pole(FREQUENCY, corner_60, gain)])
    write_table(os.path.join(folder, bandwidth.LADDER_FILE), ["vin", "ladder_ohm"],
                [np.array([0.825]), np.array([ladder_ohm])])


def run_script(folder):
    result = subprocess.run([sys.executable, SCRIPT, str(folder)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def test_single_pole_corner_is_read_back():
    print("checking a single pole at 700 MHz")
    corner = bandwidth.corner_frequency(FREQUENCY, single_pole(FREQUENCY, 700e6, 0.3))
    assert corner == pytest.approx(700e6, rel=0.01)


def test_two_pole_corner_is_read_back():
    print("checking two equal poles at 1 GHz")
    magnitude = single_pole(FREQUENCY, 1e9) ** 2
    # Two equal poles fall 3 dB at sqrt(sqrt(2) - 1) of the pole frequency
    expected = 1e9 * math.sqrt(math.sqrt(2) - 1)
    assert bandwidth.corner_frequency(FREQUENCY, magnitude) == pytest.approx(expected, rel=0.01)


def test_corner_between_coarse_points():
    print("checking a corner read from 10 points a decade")
    frequency = np.logspace(6, 10, 41)
    corner = bandwidth.corner_frequency(frequency, single_pole(frequency, 613e6))
    assert corner == pytest.approx(613e6, rel=0.01)


def test_bench_figures(tmp_path):
    print("checking every figure of a synthetic bench")
    write_bench(tmp_path, corner_28=700e6, corner_60=750e6, gain=0.3, ratio=1.6e-3,
                ladder_ohm=400.0)
    code, figures = run_script(tmp_path)
    assert code == 0
    assert figures["bw_mhz"] == pytest.approx(700, rel=0.01)
    assert figures["bw_28_mhz"] == pytest.approx(700, rel=0.01)
    assert figures["bw_60_mhz"] == pytest.approx(750, rel=0.01)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.3), abs=0.01)
    assert figures["input_bw_mhz"] == pytest.approx(2200, rel=0.01)
    assert figures["feedthrough_lsb"] == pytest.approx(1.6e-3 * 64, rel=0.01)
    # Vmid / Vin = (pi / 4) f R C gives C = 4 ratio / (pi f R)
    coupling = 4 * 1.6e-3 / (math.pi * 30e6 * 400.0) * 1e12
    assert figures["coupling_pf"] == pytest.approx(coupling, rel=0.01)


@pytest.mark.parametrize("corners", [(650e6, 800e6), (800e6, 650e6)])
def test_lower_bias_is_picked_in_both_orders(tmp_path, corners):
    print(f"checking the lower bandwidth of {corners[0] / 1e6:.0f} and {corners[1] / 1e6:.0f} MHz")
    write_bench(tmp_path, corner_28=corners[0], corner_60=corners[1])
    code, figures = run_script(tmp_path)
    assert code == 0
    assert figures["bw_mhz"] == pytest.approx(650, rel=0.01)
    assert figures["bw_28_mhz"] == pytest.approx(corners[0] / 1e6, rel=0.01)
    assert figures["bw_60_mhz"] == pytest.approx(corners[1] / 1e6, rel=0.01)


def test_lower_bandwidth_helper_in_both_orders():
    assert bandwidth.lower_bandwidth([650e6, 800e6]) == 650e6
    assert bandwidth.lower_bandwidth([800e6, 650e6]) == 650e6


@pytest.mark.parametrize("name", [bandwidth.LOW_FILE, bandwidth.HIGH_FILE, bandwidth.LADDER_FILE])
def test_missing_file_fails(tmp_path, name):
    print(f"checking a bench without {name}")
    write_bench(tmp_path)
    os.remove(os.path.join(tmp_path, name))
    code, figures = run_script(tmp_path)
    assert code != 0
    assert not figures


@pytest.mark.parametrize("name", [bandwidth.LOW_FILE, bandwidth.HIGH_FILE, bandwidth.LADDER_FILE])
def test_empty_file_fails(tmp_path, name):
    print(f"checking an empty {name}")
    write_bench(tmp_path)
    open(os.path.join(tmp_path, name), "w").close()
    code, figures = run_script(tmp_path)
    assert code != 0
    assert not figures


def test_header_only_file_fails(tmp_path):
    print("checking a file with names and no rows")
    write_bench(tmp_path)
    with open(os.path.join(tmp_path, bandwidth.HIGH_FILE), "w") as handle:
        handle.write("frequency gain\n")
    code, figures = run_script(tmp_path)
    assert code != 0
    assert not figures


@pytest.mark.parametrize("garbage", ["1e8 nonsense 1 1\n", "1e8 0.3\n", "1e8 nan 1 1\n"])
def test_garbled_file_fails(tmp_path, garbage):
    print(f"checking a garbled row {garbage.strip()!r}")
    write_bench(tmp_path)
    path = os.path.join(tmp_path, bandwidth.LOW_FILE)
    replace_line(path, 60, garbage)
    code, figures = run_script(tmp_path)
    assert code != 0
    assert not figures


def test_missing_column_fails(tmp_path):
    print("checking a sweep without the tap column")
    write_bench(tmp_path)
    path = os.path.join(tmp_path, bandwidth.LOW_FILE)
    write_table(path, ["frequency", "gain", "input"],
                [FREQUENCY, single_pole(FREQUENCY, 700e6), single_pole(FREQUENCY, 2e9)])
    code, figures = run_script(tmp_path)
    assert code != 0
    assert not figures


@pytest.mark.parametrize("which", ["corner_28", "corner_60", "input_corner"])
def test_curve_that_never_falls_fails(tmp_path, which):
    print(f"checking a curve whose corner {which} lies beyond the sweep")
    write_bench(tmp_path, **{which: 50e9})
    code, figures = run_script(tmp_path)
    assert code != 0
    assert not figures


def test_flat_curve_raises():
    with pytest.raises(bandwidth.BandwidthError):
        bandwidth.corner_frequency(FREQUENCY, np.full_like(FREQUENCY, 0.3))


def test_zero_magnitude_raises():
    magnitude = single_pole(FREQUENCY, 700e6)
    magnitude[0] = 0.0
    with pytest.raises(bandwidth.BandwidthError):
        bandwidth.corner_frequency(FREQUENCY, magnitude)


def test_nonpositive_ladder_fails(tmp_path):
    print("checking a ladder resistance of zero")
    write_bench(tmp_path, ladder_ohm=0.0)
    code, figures = run_script(tmp_path)
    assert code != 0
    assert not figures


def test_unset_folder_fails():
    print("checking a run without SIGNOFF_DIR")
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True,
                            env=environment, cwd=ROOT)
    assert result.returncode != 0
    assert not result.stdout.strip()
