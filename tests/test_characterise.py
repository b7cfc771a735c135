"""Model parameter measures against synthetic folds, responses and simulator outputs"""
import math
import os
import shutil
import stat
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import characterise  # noqa: E402
from characterise import CharacteriseError  # noqa: E402

SCRIPT = os.path.join(ROOT, "benches", "characterise.py")
LSB = 0.4 / 64
VREFN = 0.65
WIDTH = 13.7 * LSB


def synthetic_folds(moved=None):
    """Four folds of nine pairs on the map's taps, each centre off by a small known amount"""
    vin = VREFN + np.arange(-24 * LSB, 88 * LSB + 1e-9, 2e-3)
    generator = np.random.default_rng(7)
    centers = np.zeros((4, 9))
    signs = np.zeros((4, 9), dtype=int)
    free = np.zeros((4, 9), dtype=bool)
    starts = np.zeros((4, 9))
    for folder in range(4):
        for index, (n, sign) in enumerate(characterise.pair_map(folder)):
            signs[folder, index] = sign
            starts[folder, index] = VREFN + n * LSB
            free[folder, index] = -30 <= n <= 94
            shift = generator.uniform(-0.7, 0.7) if free[folder, index] else 0.0
            centers[folder, index] = VREFN + (n + shift) * LSB
    if moved:
        folder, index, shift = moved
        centers[folder, index] += shift * LSB
    # Held pairs take the free pairs' median width, as the fit assumes
    widths = WIDTH * (1 + 0.05 * np.sin(np.arange(36).reshape(4, 9)))
    widths[~free] = np.median(widths[free])
    scales = np.ones((4, 9))
    offsets = np.array([-2e-3, -1.7e-3, 1e-4, 3e-3])
    folds = characterise.fold_model(vin, centers, widths, signs, 0.034, offsets)
    return vin, folds, starts, signs, free, scales, centers


def test_fit_recovers_centres():
    print("fitting four synthetic folds of nine pairs from the map's taps")
    vin, folds, starts, signs, free, scales, centers = synthetic_folds()
    fit = characterise.fit_folds(vin, folds, starts, signs, free, scales, WIDTH, 8 * LSB)
    error = np.max(np.abs(fit["centers"] - centers)[free]) / LSB
    print(f"worst centre error {error:.5f} LSB")
    assert error < 0.01
    assert fit["amplitude"] == pytest.approx(0.034, rel=1e-3)
    assert np.max(fit["rms"]) < 1e-6


def test_fit_finds_moved_pair():
    print("fitting with folder 1's pair on T20 moved to n = 24")
    vin, folds, starts, signs, free, scales, centers = synthetic_folds(moved=(1, 4, 4.0))
    fit = characterise.fit_folds(vin, folds, starts, signs, free, scales, WIDTH, 8 * LSB)
    found = (fit["centers"][1, 4] - VREFN) / LSB
    print(f"moved pair found at n {found:.3f}, planted at "
          f"{(centers[1, 4] - VREFN) / LSB:.3f}")
    assert abs(fit["centers"][1, 4] - centers[1, 4]) / LSB < 0.01
    assert found > 23


def test_fit_holds_pairs_beyond_the_sweep():
    print("checking that pairs far beyond the sweep stay at their taps")
    vin, folds, starts, signs, free, scales, _ = synthetic_folds()
    fit = characterise.fit_folds(vin, folds, starts, signs, free, scales, WIDTH, 8 * LSB)
    assert np.array_equal(fit["centers"][~free], starts[~free])
    assert (~free).sum() == 5


def test_crossing_check_of_a_fit():
    print("checking crossings of a fit against its sweep")
    vin, folds, starts, signs, free, scales, _ = synthetic_folds()
    fit = characterise.fit_folds(vin, folds, starts, signs, free, scales, WIDTH, 8 * LSB)
    fitted = characterise.fold_model(vin, fit["centers"], fit["widths"], signs,
                                     fit["amplitude"], fit["offsets"])
    position = (vin - VREFN) / LSB
    for folder in range(4):
        error = characterise.crossing_error(position, folds[folder], fitted[folder], (-8, 72))
        assert error < 0.01


def shifted_sine(position, shift):
    return np.sin(2 * math.pi * (position - shift) / 32)


def test_crossing_error_picks_the_worst_in_both_orders():
    print("checking the worst crossing of two unequal shifts, both orders")
    position = np.linspace(-8, 72, 801)
    simulated = shifted_sine(position, 0.0)
    small = characterise.crossing_error(position, simulated, shifted_sine(position, 0.02),
                                        (-8, 72))
    large = characterise.crossing_error(position, simulated, shifted_sine(position, -0.07),
                                        (-8, 72))
    assert small == pytest.approx(0.02, abs=2e-3)
    assert large == pytest.approx(0.07, abs=2e-3)
    assert characterise.worst_of([small, large]) == large
    assert characterise.worst_of([large, small]) == large


def test_crossing_error_fails_on_a_missing_crossing():
    print("checking that a fit without one crossing fails")
    position = np.linspace(-8, 72, 801)
    simulated = shifted_sine(position, 0.0)
    fitted = np.where(np.abs(position - 32) < 4, 1.0, simulated)
    with pytest.raises(CharacteriseError):
        characterise.crossing_error(position, simulated, fitted, (-8, 72))


def test_one_pole_is_read_back():
    print("fitting a one-pole response at 215 MHz")
    frequency = np.logspace(6, 10, 81)
    response = 14.7 / (1 + 1j * frequency / 215e6)
    gain, poles = characterise.fit_poles(frequency, response)
    assert len(poles) == 1
    assert poles[0] == pytest.approx(215e6, rel=0.01)
    assert gain == pytest.approx(14.7, rel=0.01)


def test_two_poles_are_read_back():
    print("fitting two poles at 200 MHz and 800 MHz")
    frequency = np.logspace(6, 10, 81)
    response = 14.7 / ((1 + 1j * frequency / 200e6) * (1 + 1j * frequency / 800e6))
    _, poles = characterise.fit_poles(frequency, response)
    assert len(poles) == 2
    assert poles[0] == pytest.approx(200e6, rel=0.01)
    assert poles[1] == pytest.approx(800e6, rel=0.01)


def test_pure_delay_is_read_back_with_its_sign():
    print("reading 40 ps of delay, an 85 ps delay on a negative weight, and an advance")
    frequency = np.linspace(0, 300e6, 4)
    delayed = 0.75 * np.exp(-2j * math.pi * frequency * 40e-12)
    assert characterise.group_delay(frequency, delayed, 100e6, 300e6) == pytest.approx(
        40e-12, rel=0.01)
    inverted = -0.25 * np.exp(-2j * math.pi * frequency * 85e-12)
    assert characterise.group_delay(frequency, inverted, 100e6, 300e6) == pytest.approx(
        85e-12, rel=0.01)
    advanced = np.exp(2j * math.pi * frequency * 40e-12)
    assert characterise.group_delay(frequency, advanced, 100e6, 300e6) == pytest.approx(
        -40e-12, rel=0.01)


def test_one_pole_delay_is_its_group_delay():
    print("reading the group delay of a 1 GHz pole between 100 and 300 MHz")
    pole = 1e9
    frequency = np.linspace(0, 300e6, 4)
    response = 1 / (1 + 1j * frequency / pole)
    expected = (math.atan(3e8 / pole) - math.atan(1e8 / pole)) / (2 * math.pi * 2e8)
    assert characterise.group_delay(frequency, response, 100e6, 300e6) == pytest.approx(
        expected, rel=0.01)


def test_regeneration_rate_of_an_exponential():
    print("fitting a latch output growing at 1.58e10 /s")
    time = np.linspace(0, 1e-9, 2001)
    difference = -1e-4 * np.exp(1.58e10 * time)
    difference = np.clip(difference, -1.08, 1.08)
    rate = characterise.regeneration_rate(time, difference, 0.005 * 1.08, 0.1 * 1.08)
    assert rate == pytest.approx(1.58e10, rel=0.01)


def test_sampling_instant_of_linear_latches():
    print("placing the sampling instant of two linear latches at 1.25 ns")
    time = np.linspace(1e-9, 3e-9, 4001)
    growth = np.where(time > 1.2e-9, -np.exp(1.5e10 * (time - 1.2e-9)) + 1, 0.0) * 0.05
    step, rate, centre, instant = 1e-3, 1e7, 1.2e-9, 1.25e-9
    constant = growth * step / 1e-3
    ramp = growth * rate * (instant - centre) / 1e-3
    found = characterise.sampling_instant(time, constant, ramp, step, rate, centre, 0.108)
    assert found == pytest.approx(instant, abs=1e-13)
    early = growth * rate * (1.15e-9 - centre) / 1e-3
    assert characterise.sampling_instant(time, constant, early, step, rate, centre,
                                         0.108) == pytest.approx(1.15e-9, abs=1e-13)


def test_noise_rms_of_a_flat_density():
    print("integrating 10 nV/sqrt(Hz) from 1 MHz to 1 GHz")
    frequency = np.logspace(6, 10, 41)
    density = np.full(frequency.size, 1e-8)
    assert characterise.noise_rms(frequency, density, 1e6, 1e9) == pytest.approx(
        1e-8 * math.sqrt(1e9 - 1e6), rel=1e-6)
    with pytest.raises(CharacteriseError):
        characterise.noise_rms(frequency, density, 1e6, 2e10)


def latch_outputs(offsets, levels, edges, time, vdd=1.08, rate=1.5e10):
    """OA - OB of linear latches that clip at the supply, one staircase level an edge"""
    outputs = np.zeros((len(offsets), time.size))
    for number, offset in enumerate(offsets):
        for edge, level in zip(edges, levels):
            inside = (time >= edge) & (time < edge + 1e-9)
            growth = np.exp(rate * (time[inside] - edge))
            outputs[number, inside] = np.clip(-(level - offset) * growth, -vdd, vdd)
    return outputs


def test_flip_points_of_a_staircase():
    print("placing the flip points of three latches at -12, 3 and 31 mV")
    levels = np.array(characterise.LATCH_LEVELS_V)
    edges = [1e-9 + 4e-9 * index for index in range(levels.size)]
    time = np.linspace(0, edges[-1] + 1.2e-9, 60001)
    offsets = [-12e-3, 3e-3, 31e-3]
    outputs = latch_outputs(offsets, levels, edges, time)
    found = characterise.flip_points(time, outputs, levels, edges, 0.9e-9, 0.108)
    assert found == pytest.approx(offsets, abs=1e-5)


def test_flip_point_outside_the_staircase_fails():
    print("checking that a latch that never flips fails")
    levels = np.array(characterise.LATCH_LEVELS_V)
    edges = [1e-9 + 4e-9 * index for index in range(levels.size)]
    time = np.linspace(0, edges[-1] + 1.2e-9, 60001)
    outputs = latch_outputs([60e-3], levels, edges, time)
    with pytest.raises(CharacteriseError):
        characterise.flip_points(time, outputs, levels, edges, 0.9e-9, 0.108)


def test_spread_needs_separate_draws():
    print("checking that instances sharing a value fail")
    assert characterise.spread([1.0, 2.0, 3.0], "test") == pytest.approx(1.0)
    with pytest.raises(CharacteriseError):
        characterise.spread([1.0, 1.0, 2.0, 3.0], "test")


# Header rewrite

LIBRARY = """* corner library
.LIB mos_ss
.include plain.lib
.ENDL mos_ss
.LIB mos_ss_mismatch
.include mismatch.lib
.ENDL mos_ss_mismatch
.LIB res_wcs
.ENDL res_wcs
.LIB res_wcs_mismatch
.ENDL res_wcs_mismatch
.LIB res_typ
.ENDL res_typ
.LIB cap_wcs
.ENDL cap_wcs
"""


def write_header(folder, mos="mos_ss", res="res_wcs"):
    for name in ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib"):
        (folder / name).write_text(LIBRARY)
    return (f"* ss_hot\n.lib {folder}/cornerMOSlv.lib {mos}\n.lib {folder}/cornerMOShv.lib {mos}\n"
            f".lib {folder}/cornerRES.lib {res}\n.lib {folder}/cornerCAP.lib cap_wcs\n"
            ".option seed=1 method=gear reltol=1e-4\n.temp 85\n.param vdd=1.08\n")


def test_header_swaps_every_section(tmp_path):
    print("swapping the MOS and RES sections for their twins")
    text = characterise.mismatch_header(write_header(tmp_path))
    assert f"{tmp_path}/cornerMOSlv.lib mos_ss_mismatch" in text
    assert f"{tmp_path}/cornerMOShv.lib mos_ss_mismatch" in text
    assert f"{tmp_path}/cornerRES.lib res_wcs_mismatch" in text
    assert f"{tmp_path}/cornerCAP.lib cap_wcs\n" in text
    assert ".option seed=1" in text


def test_header_fails_without_a_twin(tmp_path):
    print("checking that res_typ without res_typ_mismatch fails")
    with pytest.raises(CharacteriseError, match="no twin"):
        characterise.mismatch_header(write_header(tmp_path, res="res_typ"))


def test_header_fails_without_a_mos_section(tmp_path):
    print("checking that a header without a MOS section fails")
    text = "\n".join(line for line in write_header(tmp_path).splitlines() if "MOS" not in line)
    with pytest.raises(CharacteriseError, match="no section"):
        characterise.mismatch_header(text)


# Decks and netlists

def test_fill_needs_every_value_and_no_more():
    print("checking deck placeholders")
    assert characterise.fill("vin a 0 @VIN@\nalter @vu0[acmag] = 0", {"VIN": 0.8}) == (
        "vin a 0 0.8\nalter @vu0[acmag] = 0")
    with pytest.raises(CharacteriseError):
        characterise.fill("vin a 0 @VIN@", {})
    with pytest.raises(CharacteriseError):
        characterise.fill("vin a 0 @VIN@", {"VIN": 0.8, "EXTRA": 1})


def test_every_deck_template_is_filled_by_the_script():
    print("checking that every deck template has a title and placeholders")
    names = sorted(os.listdir(characterise.DECKS))
    assert len(names) == 11
    for name in names:
        with open(os.path.join(characterise.DECKS, name)) as handle:
            text = handle.read()
        assert not text.startswith("*") and "set num_threads=1" in text
        assert ".lib " not in text.lower()


def test_device_sizes_of_the_folders():
    print("reading the pair, tail and load sizes of spice/folders.spice")
    with open(characterise.FOLDERS_NETLIST) as handle:
        text = handle.read()
    sizes = characterise.device_sizes(text, ["xf3k1in", "xf3k1ref", "xf3k1tb", "xload3p"])
    assert sizes["xf3k1in"] == "sg13_lv_nmos w=60u l=0.2u ng=4"
    assert sizes["xf3k1in"] == sizes["xf3k1ref"]
    assert sizes["xload3p"] == "rppd w=8u l=15.0u"
    with pytest.raises(CharacteriseError):
        characterise.device_sizes(text, ["xf9k9in"])


def test_map_signs_match_the_schematic():
    print("checking the conversion map's signs against the folders' VIN-side drains")
    with open(characterise.FOLDERS_NETLIST) as handle:
        text = handle.read()
    signs = np.array([[sign for _, sign in characterise.pair_map(j)] for j in range(4)])
    characterise.check_signs(text, signs)
    with pytest.raises(CharacteriseError):
        characterise.check_signs(text, -signs)


# Feedforward table and the folder node

OMEGA = 2 * math.pi * 30e6


def feedforward_record(path, vin, capacitance, real, names=None, frequency=30e6):
    """Write an appended AC record as the feedforward deck does: names above every row"""
    names = names or characterise.FEEDFORWARD_NAMES
    lines = []
    for index, value in enumerate(vin):
        lines.append(" ".join(names))
        row = [frequency, value]
        for j in range(4):
            row += [real[j][index], OMEGA * capacitance[j][index]]
        lines.append(" ".join(f"{number:.10e}" for number in row))
    path.write_text("\n".join(lines) + "\n")


def test_feedforward_record_gives_capacitance_and_sign(tmp_path):
    print("reading +150, -220, 0 and +80 fF at two VIN values, and the real parts")
    vin = [0.60, 0.605]
    capacitance = [[150e-15, 140e-15], [-220e-15, -230e-15], [0.0, 0.0], [80e-15, -10e-15]]
    real = [[1e-4, 2e-4], [-3e-4, -1e-4], [0.0, 5e-5], [2.5e-4, 0.0]]
    feedforward_record(tmp_path / "feedforward.txt", vin, capacitance, real)
    found_real, found = characterise.read_feedforward(tmp_path / "feedforward.txt", vin, 30e6)
    assert found.shape == (4, 2)
    assert found == pytest.approx(np.array(capacitance), abs=1e-18)
    assert found_real == pytest.approx(np.array(real), abs=1e-12)


def test_feedforward_record_missing_or_garbled_fails(tmp_path):
    print("checking a missing record, a short row, a word, a missing VIN, a wrong frequency")
    vin = [0.60, 0.605, 0.61]
    capacitance = [[1e-13] * 3 for _ in range(4)]
    real = [[1e-4] * 3 for _ in range(4)]
    path = tmp_path / "feedforward.txt"
    with pytest.raises(CharacteriseError, match="no such file"):
        characterise.read_feedforward(path, vin, 30e6)
    feedforward_record(path, vin, capacitance, real)
    lines = path.read_text().splitlines()
    for garbled, message in [
        (lines[:3] + [lines[3].rsplit(" ", 1)[0]] + lines[4:], "columns"),
        (lines[:3] + [lines[3].replace("e-", "x-", 1)] + lines[4:], "not a number"),
        (lines[:4], "2 rows for 3"),
        (lines[:1] + ["output0_real " + lines[0]] + lines[1:], "columns"),
    ]:
        path.write_text("\n".join(garbled) + "\n")
        with pytest.raises(CharacteriseError, match=message):
            characterise.read_feedforward(path, vin, 30e6)
    feedforward_record(path, vin, capacitance, real, frequency=3e7 * 1.01)
    with pytest.raises(CharacteriseError, match="not at"):
        characterise.read_feedforward(path, vin, 30e6)
    feedforward_record(path, [0.60, 0.61, 0.605], capacitance, real)
    with pytest.raises(CharacteriseError, match="grid"):
        characterise.read_feedforward(path, vin, 30e6)


def feedforward_triples(path, vin, real_by_frequency, frequencies=(1e6, 15.5e6, 30e6)):
    """Write the record of one AC run of three points for each VIN: names, then three rows"""
    names = characterise.FEEDFORWARD_NAMES
    lines = []
    for index, value in enumerate(vin):
        lines.append(" ".join(names))
        for frequency, real in zip(frequencies, real_by_frequency):
            row = [frequency, value]
            for j in range(4):
                row += [real[j][index], 2 * np.pi * frequency * 1e-13 * (j + 1)]
            lines.append(" ".join(f"{number:.10e}" for number in row))
    path.write_text("\n".join(lines) + "\n")


def test_feedforward_triples_split_by_frequency(tmp_path):
    print("splitting rows at 1, 15.5 and 30 MHz for two VIN values into the low and high tables")
    vin = [0.60, 0.605]
    low = [[1e-4, 2e-4], [3e-4, 4e-4], [5e-4, 6e-4], [7e-4, 8e-4]]
    middle = [[0.0, 0.0] for _ in range(4)]
    high = [[-1e-4, -2e-4], [-3e-4, -4e-4], [-5e-4, -6e-4], [-7e-4, -8e-4]]
    path = tmp_path / "feedforward.txt"
    feedforward_triples(path, vin, (low, middle, high))
    (low_real, low_capacitance), (high_real, high_capacitance) = \
        characterise.read_feedforward_pair(path, vin, 1e6, 30e6)
    assert low_real == pytest.approx(np.array(low), abs=1e-12)
    assert high_real == pytest.approx(np.array(high), abs=1e-12)
    assert high_capacitance[:, 0] == pytest.approx([1e-13, 2e-13, 3e-13, 4e-13], rel=1e-9)
    assert low_capacitance[:, 1] == pytest.approx([1e-13, 2e-13, 3e-13, 4e-13], rel=1e-9)


def test_feedforward_triples_missing_or_swapped_fail(tmp_path):
    print("checking a lost row, swapped low and high rows and a wrong middle frequency")
    vin = [0.60, 0.605]
    table = [[1e-4, 2e-4] for _ in range(4)]
    path = tmp_path / "feedforward.txt"
    feedforward_triples(path, vin, (table, table, table))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(CharacteriseError, match="not three"):
        characterise.read_feedforward_pair(path, vin, 1e6, 30e6)
    feedforward_triples(path, vin, (table, table, table), frequencies=(30e6, 15.5e6, 1e6))
    with pytest.raises(CharacteriseError, match="not at"):
        characterise.read_feedforward_pair(path, vin, 1e6, 30e6)
    feedforward_triples(path, vin, (table, table, table), frequencies=(1e6, 10e6, 30e6))
    with pytest.raises(CharacteriseError, match="not at"):
        characterise.read_feedforward_pair(path, vin, 1e6, 30e6)


def test_vin_grid_must_rise(tmp_path):
    print("checking that a grid that falls or stands still fails")
    grid = characterise.feedforward_grid()
    assert grid.size == 101 and grid[0] == 0.60 and grid[-1] == 1.10
    with pytest.raises(CharacteriseError, match="does not rise"):
        characterise.feedforward_grid(1.10, 0.60, 5e-3)
    with pytest.raises(CharacteriseError, match="does not rise"):
        characterise.feedforward_grid(0.60, 1.10, -5e-3)
    capacitance = [[1e-13] * 3 for _ in range(4)]
    real = [[1e-4] * 3 for _ in range(4)]
    feedforward_record(tmp_path / "feedforward.txt", [0.60, 0.605, 0.605], capacitance, real)
    with pytest.raises(CharacteriseError, match="does not rise"):
        characterise.read_feedforward(tmp_path / "feedforward.txt", [0.60, 0.605, 0.605], 30e6)
    with pytest.raises(CharacteriseError, match="does not rise"):
        characterise.read_feedforward(tmp_path / "feedforward.txt", [0.61, 0.605, 0.60], 30e6)


STANDIN_CELLS = """* stand-in cells with a known feedforward
.subckt ladder VREFP VREFN T0 T4 T8 T12 T16 T20 T24 T28 T32 T36 T40 T44 T48 T52 T56 T60 T64
+ B4 B8 B12 B16 B20 B24 B28 B32 B36 B40 B44 VSS
rstring VREFP VREFN 400
.ends
.subckt folders VIN T0 T4 T8 T12 T16 T20 T24 T28 T32 T36 T40 T44 T48 T52 T56 T60 T64
+ B4 B8 B12 B16 B20 B24 B28 B32 B36 B40 B44 F0P F0N F1P F1N F2P F2N F3P F3N VBN VDD VSS
rcascode VBN vbc 1k
rcascodeground vbc VSS 10k
cinto1n VIN F1N 150f
gdraw2p F2P VSS VIN VSS 1m
rlag VIN lag 10k
clag lag F3P 100f
rload3p VDD F3P 500
rload3n VDD F3N 500
.ends
.subckt compensation VIN F0P F0N F1P F1N F2P F2N F3P F3N
cinto0p VIN F0P 100f
.ends
.subckt bias IBIAS VBN VDD VSS
rbias IBIAS VSS 10k
rbiasout IBIAS VBN 1k
.ends
"""


def test_feedforward_deck_signs_in_ngspice(tmp_path):
    print("running the feedforward deck on stand-in cells: +100 fF into F0P, 150 fF into F1N, "
          "1 mA/V drawn from F2P, 100 fF behind 10 kohm into F3P")
    assert shutil.which("ngspice"), "ngspice is not installed"
    (tmp_path / "header.spice").write_text(".param vdd=1.2 vrefn=0.65 vrefp=1.05\n")
    (tmp_path / "cells.spice").write_text(STANDIN_CELLS)
    simulator = characterise.Simulator(tmp_path / "run", tmp_path / "header.spice",
                                       tmp_path / "cells.spice")
    position = np.array([0.0, 64.0])
    columns = {f"f{j}{side}": np.array([0.86, 0.86]) for j in range(4) for side in "pn"}
    columns.update({"vbn": np.array([0.2, 0.2]), "xfolders.vbc": np.array([0.18, 0.18])})
    corner = characterise.Corner(name="test", vdd=1.2, temp=27, vrefn=0.65, vrefp=1.05)
    vin, real, capacitance, second = characterise.simulate_feedforward(simulator, corner,
                                                                        columns, position)
    assert vin.size == 101
    assert capacitance[0] == pytest.approx(np.full(101, 100e-15), rel=1e-3)
    assert capacitance[1] == pytest.approx(np.full(101, -150e-15), rel=1e-3)
    assert np.all(np.abs(capacitance[2]) < 1e-18)
    assert real[2] == pytest.approx(np.full(101, -1e-3), rel=1e-6)
    assert np.all(np.abs(real[[0, 1]]) < 1e-9)

    # Check the lagging path: Y = j w C / (1 + j w R C), so C2 = -R C^2 / (1 + (w R C)^2)
    omega = 2 * math.pi * 30e6
    lag = 10e3 * 100e-15
    assert capacitance[3] == pytest.approx(np.full(101, 100e-15 / (1 + (omega * lag) ** 2)),
                                           rel=1e-3)
    expected = -10e3 * (100e-15) ** 2 / (1 + (omega * lag) ** 2)
    assert second[3] == pytest.approx(np.full(101, expected), rel=2e-3)
    assert np.all(np.abs(second[:3]) < 1e-26)


def test_node_pole_of_one_pole():
    print("reading a 533 MHz pole of a 767 ohm node; a negative impedance fails")
    frequency = np.logspace(7, 10, 61)
    impedance = 767.0 / (1 + 1j * frequency / 533e6)
    assert characterise.node_pole(frequency, impedance.real, impedance.imag) == pytest.approx(
        533e6, rel=0.01)
    with pytest.raises(CharacteriseError, match="real and positive"):
        characterise.node_pole(frequency, -impedance.real, -impedance.imag)
    with pytest.raises(CharacteriseError):
        characterise.node_pole(frequency[:10], impedance.real[:10], impedance.imag[:10])


def test_impedance_matrix_halves_the_injected_current():
    print("reading a ring-loaded impedance matrix from four unit-current runs")
    expected = np.array([[383.0, 53.0, 0.0, -53.0], [53.0, 383.0, 53.0, 0.0],
                         [0.0, 53.0, 383.0, 53.0], [-53.0, 0.0, 53.0, 383.0]])
    tables = []
    for j in range(4):
        table = np.zeros((3, 5))
        table[:, 0] = [0.0, 500.0, 1000.0]
        table[:, 1:] = 2 * expected[:, j]
        tables.append(table)
    assert characterise.impedance_matrix(tables) == pytest.approx(expected)
    tables[2][0, 3] = -tables[2][0, 3]
    with pytest.raises(CharacteriseError, match="diagonal"):
        characterise.impedance_matrix(tables)


def test_slope_mismatch_picks_the_worst_in_both_orders():
    print("checking the slope check: 3 % and 7 % errors in either order, and a factor of 2")
    position = np.linspace(-8, 72, 101)
    fitted = np.array([np.sin(2 * math.pi * (position - 4 * j) / 32) for j in range(4)])
    small = fitted.copy()
    small[1] += 0.03
    large = fitted.copy()
    large[2] += 0.07
    both = fitted.copy()
    both[1] += 0.03
    both[2] += 0.07
    reverse = fitted.copy()
    reverse[1] += 0.07
    reverse[2] += 0.03
    band = (0.0, 48.0)
    assert characterise.slope_mismatch(position, small, fitted, band) == pytest.approx(0.03)
    assert characterise.slope_mismatch(position, both, fitted, band) == pytest.approx(0.07)
    assert characterise.slope_mismatch(position, reverse, fitted, band) == pytest.approx(0.07)
    assert characterise.slope_mismatch(position, 2 * fitted, fitted, band) == pytest.approx(
        1.0, rel=1e-3)
    assert characterise.slope_mismatch(position, -fitted, fitted, band) == pytest.approx(
        2.0, rel=1e-3)


def test_fold_slope_is_the_derivative_of_the_fold():
    print("checking the fold's slope against a difference of the fold")
    vin, _, starts, signs, _, _, centers = synthetic_folds()
    widths = np.full((4, 9), WIDTH)
    offsets = np.zeros(4)
    step = 1e-6
    difference = (characterise.fold_model(vin + step, centers, widths, signs, 0.034, offsets)
                  - characterise.fold_model(vin - step, centers, widths, signs, 0.034,
                                            offsets)) / (2 * step)
    slope = characterise.fold_slope(vin, centers, widths, signs, 0.034)
    assert slope == pytest.approx(difference, abs=1e-6)


# Failed and garbled simulations

FAKE_NGSPICE = """#!{python}
import re, sys
mode = "{mode}"
deck = open(sys.argv[-1]).read()
if mode == "error":
    print("Error: no convergence in the operating point")
    sys.exit(0)
if mode == "exit":
    sys.exit(1)
if mode == "garbled":
    for name in re.findall(r"^wrdata (\\S+)", deck, re.M):
        open(name, "w").write("v-sweep vin\\n0.5 0.6 abc\\n0.6 0.7 0.8\\n")
print("No. of Data Rows : 1")
"""

NETLIST = """* stand-in cells
.subckt ladder A
.ends
.subckt folders A
xn d g f3k1s 0 sg13_lv_nmos w=1u l=1u
.ends
.subckt compensation A
.ends
.subckt interp A
.ends
.subckt comparator A
.ends
.subckt avgring A
.ends
.subckt clkbuf A
.ends
.subckt bias A
.ends
"""


def run_fake(tmp_path, mode):
    """Run the bench script with a stand-in ngspice; return its exit code and stderr"""
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake = bin_folder / "ngspice"
    fake.write_text(FAKE_NGSPICE.format(python=sys.executable, mode=mode))
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(NETLIST)
    environment = dict(os.environ, PATH=f"{bin_folder}:{os.environ['PATH']}",
                       SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_CORNER="ss_hot",
                       SIGNOFF_VDD="1.08", SIGNOFF_TEMP="85", SIGNOFF_VREFN="0.65",
                       SIGNOFF_VREFP="1.05", SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True,
                            env=environment, cwd=ROOT)
    return result.returncode, result.stdout, result.stderr


@pytest.mark.parametrize("mode, message", [
    ("missing", "no such file"),
    ("garbled", "columns"),
    ("error", "ngspice reported"),
    ("exit", "exited with 1"),
])
def test_failed_simulation_fails_the_bench(tmp_path, mode, message):
    print(f"running the bench on a stand-in simulator: {mode} output")
    code, stdout, stderr = run_fake(tmp_path, mode)
    print(stderr)
    assert code == 1
    assert message in stderr
    assert " = " not in stdout


def test_missing_corner_fails(tmp_path, monkeypatch):
    print("checking that a missing corner variable fails")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(CharacteriseError, match="SIGNOFF_CORNER"):
        characterise.corner_from_environment()


def test_table_of_a_garbled_file(tmp_path):
    print("reading a wrdata file with a short row")
    simulator = characterise.Simulator(tmp_path, tmp_path / "h.spice", tmp_path / "n.spice")
    (tmp_path / "table.txt").write_text("frequency a b\n0 1 2\n1e8 3\n")
    with pytest.raises(CharacteriseError):
        simulator.table("table.txt", 3)
    with pytest.raises(CharacteriseError):
        simulator.table("absent.txt", 3)
