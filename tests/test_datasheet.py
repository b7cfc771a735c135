"""Datasheet plot measurement tests"""

import pathlib
import subprocess
import sys

import numpy as np
import pytest

from benches import datasheet
from model import converter
from model.parameters import Corner

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNER = Corner("tt", 1.2, 27.0, 0.65, 1.05)


def codes_of(transitions_lsb, points_per_code):
    """Return the codes of one converter on the model's static grid, from its transitions."""
    grid = converter.code_grid(CORNER, points_per_code)
    position = (grid - CORNER.vrefn) / CORNER.lsb
    return (position[:, None] >= np.asarray(transitions_lsb)[None, :]).sum(axis=1)[None, :]


def ideal():
    return np.arange(1, 64, dtype=float)


# Transitions from codes

@pytest.mark.parametrize("points_per_code", [8, 128])
def test_transitions_known_answer(points_per_code):
    print(f"transitions of a known converter at {points_per_code} points a code")
    transitions = ideal()
    transitions[9] += 0.5      # transition 10 half an LSB high
    transitions[19] -= 0.25    # transition 20 a quarter LSB low
    found = datasheet.transitions_from_codes(codes_of(transitions, points_per_code), points_per_code)
    assert found.shape == (1, 63)
    assert np.max(np.abs(found[0] - transitions)) <= 0.5 / points_per_code + 1e-9


def test_transitions_missing_code():
    print("a missing code gives two equal transitions")
    codes = codes_of(ideal(), 16)
    codes[codes == 11] = 10
    found = datasheet.transitions_from_codes(codes, 16)[0]
    assert found[10] == pytest.approx(found[11])
    assert found[11] == pytest.approx(12.0, abs=1 / 32 + 1e-9)


def test_transitions_refuse_garbled_codes():
    print("garbled codes fail")
    good = codes_of(ideal(), 8)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.transitions_from_codes(good[:, :-1], 8)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.transitions_from_codes(good, 16)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.transitions_from_codes(good.astype(float), 8)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.transitions_from_codes(np.where(good == 63, 64, good), 8)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.transitions_from_codes(good[0], 8)


# DNL and INL

def test_dnl_inl_known_answer():
    print("DNL and INL of one moved transition")
    transitions = ideal()
    transitions[9] += 0.5      # transition 10
    dnl, inl = datasheet.dnl_inl(transitions)
    assert dnl.shape == (1, 62) and inl.shape == (1, 63)
    assert inl[0, 9] == pytest.approx(0.5)
    assert np.delete(inl[0], 9) == pytest.approx(np.zeros(62))
    assert dnl[0, 8] == pytest.approx(0.5)     # code 9 half an LSB wide too
    assert dnl[0, 9] == pytest.approx(-0.5)    # code 10 half an LSB narrow
    assert np.delete(dnl[0], [8, 9]) == pytest.approx(np.zeros(60))


def test_dnl_of_missing_code():
    print("a missing code reads DNL -1")
    transitions = ideal()
    transitions[10] = transitions[11]
    dnl, _ = datasheet.dnl_inl(transitions)
    assert dnl[0, 10] == pytest.approx(-1.0)
    assert dnl[0, 9] == pytest.approx(1.0)


def test_dnl_inl_refuse_garbled_input():
    print("garbled transitions fail")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.dnl_inl(ideal()[:-1])
    broken = ideal()
    broken[30] = np.nan
    with pytest.raises(datasheet.DatasheetError):
        datasheet.dnl_inl(broken)


# Picks

@pytest.mark.parametrize("values, index", [
    ([2.0, 8.0, 4.0, 6.0, 10.0], 3),
    ([10.0, 6.0, 4.0, 8.0, 2.0], 1),
    ([4.0, 1.0, 3.0, 2.0], 3),      # even count: the lower middle, 2.0
    ([2.0, 3.0, 1.0, 4.0], 0),
])
def test_median_instance(values, index):
    print(f"median instance of {values}")
    assert datasheet.median_instance(values) == index


def test_median_instance_refuses_bad_input():
    print("an empty or broken list fails")
    for values in ([], [1.0, np.nan, 2.0], [[1.0, 2.0], [3.0, 4.0]]):
        with pytest.raises(datasheet.DatasheetError):
            datasheet.median_instance(values)


@pytest.mark.parametrize("values, expected", [
    ([0.3, -0.5, 0.4], -0.5),
    ([0.4, -0.5, 0.3], -0.5),
    ([0.5, -0.3], 0.5),
    ([-0.3, 0.5], 0.5),
])
def test_worst(values, expected):
    print(f"worst of {values}")
    assert datasheet.worst(values) == expected


def test_worst_refuses_bad_input():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst([])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst([0.1, np.inf])


# Coherent bins

@pytest.mark.parametrize("frequency_hz, sine_bin", [
    (2e6, 81), (30e6, 1229), (49e6, 2007), (50e6, 2047), (0.01e6, 1)])
def test_coherent_bin(frequency_hz, sine_bin):
    print(f"bin of {frequency_hz / 1e6} MHz")
    assert datasheet.coherent_bin(frequency_hz) == sine_bin


def test_coherent_bin_refuses_out_of_range():
    for frequency_hz in (0.0, -1e6, 51e6):
        with pytest.raises(datasheet.DatasheetError):
            datasheet.coherent_bin(frequency_hz)


# Run folder

def write_log(run, corner, text):
    folder = run / "spec" / "model" / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


@pytest.mark.parametrize("hot, cold, expected", [(1.8, 81.2, "ss_hot"), (81.2, 1.8, "ss_cold")])
def test_worst_slow_corner(tmp_path, hot, cold, expected):
    print(f"slow corner of least yield, {hot}% hot and {cold}% cold")
    write_log(tmp_path, "ss_hot", f"model: yield {hot}%\nyield_pct = {hot}\nsndr_30mhz_db = 20\n")
    write_log(tmp_path, "ss_cold", f"yield_pct = {cold}\n")
    assert datasheet.worst_slow_corner(tmp_path) == expected


@pytest.mark.parametrize("text", ["sndr_30mhz_db = 20\n", "yield_pct = many\n",
                                  "yield_pct = 1.8\nyield_pct = 2.0\n", "yield_pct = nan\n"])
def test_run_figure_refuses_garbled_log(tmp_path, text):
    print(f"log {text!r} fails")
    write_log(tmp_path, "ss_hot", text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.run_figure(tmp_path, "model", "ss_hot", "yield_pct")


def test_run_figure_refuses_missing_folder(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.run_figure(tmp_path, "model", "tt", "yield_pct")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.load_parameters(tmp_path, "model", "tt")


def test_title_needs_run_label():
    assert "commit 586f5be" in datasheet.title_source("model", "586f5be")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.title_source("model", " ")


def test_folding_plot_fails_on_garbled_sweep(tmp_path):
    print("the folding plot fails on a missing or garbled sweep")
    script = [sys.executable, str(ROOT / "benches/plot_folding.py")]
    png = tmp_path / "folding.png"
    missing = subprocess.run(script + [str(tmp_path), str(png), "--run-label", "x"],
                             capture_output=True, text=True)
    assert missing.returncode != 0 and "no such run folder" in missing.stderr
    folder = tmp_path / "spec" / "folders_dc" / "tt"
    folder.mkdir(parents=True)
    (folder / "folders_dc.txt").write_text("v-sweep VIN T0 T64\n0.62 0.62 0.65\n")
    garbled = subprocess.run(script + [str(tmp_path), str(png), "--run-label", "x"],
                             capture_output=True, text=True)
    assert garbled.returncode != 0 and "error" in garbled.stderr
    assert not png.exists()


def test_save_refuses_large_png(tmp_path):
    print("a PNG over the limit is refused and not written")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from PIL import Image

    # Draw noise, which no palette packs under the limit
    figure, axis = plt.subplots(figsize=datasheet.FIGURE_SIZE)
    axis.imshow(np.random.default_rng(1).random((450, 600, 3)))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.save(figure, tmp_path / "noise.png", "test")
    assert not (tmp_path / "noise.png").exists()

    # Draw a line, which fits
    figure, axis = plt.subplots(figsize=datasheet.FIGURE_SIZE)
    axis.plot([0, 1], [0, 1])
    datasheet.save(figure, tmp_path / "line.png", "plot_line")
    image = Image.open(tmp_path / "line.png")
    assert image.size == (600, 450)
    assert image.text["Software"].startswith("benches/plot_line.py")
