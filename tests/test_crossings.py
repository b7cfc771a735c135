"""Crossing finder against synthetic folder and ring sweeps"""
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import replace_line

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import crossings  # noqa: E402

SCRIPT = os.path.join(ROOT, "benches", "crossings.py")
VREFN = 0.65
LSB = 6.25e-3


def folder_signal(position, folder, shifts):
    """Triangle folder F_j in volts, 10 mV per LSB, crossings moved by shifts {(j, n): LSB}"""
    zeros = [16 * k + 4 * folder for k in range(-2, 7)]
    moved = [n + shifts.get((folder, n), 0.0) for n in zeros]
    knots, values = [], []
    for k, zero in enumerate(moved):
        knots.append(zero)
        values.append(0.0)
        if k + 1 < len(moved):
            knots.append((zero + moved[k + 1]) / 2)
            values.append(0.08 if (zeros[k] - 4 * folder) % 32 == 0 else -0.08)
    return np.interp(position, knots, values)


def write_supply_sweep(folder_path, shifts=None, vdd=crossings.SUPPLY_VOLTS):
    """Write the folder sweep at 1.20 V in the layout that the bench's wrdata gives"""
    shifts = shifts or {}
    position = np.linspace(-5.0, 69.0, 1481)
    vin = VREFN + position * LSB
    names = ["v-sweep", "vdd", "VIN", "T0", "T64"]
    columns = [vin, np.full_like(vin, vdd), vin, np.full_like(vin, VREFN),
               np.full_like(vin, VREFN + 64 * LSB)]
    for j in range(4):
        signal = folder_signal(position, j, shifts)
        names += [f"F{j}P", f"F{j}N"]
        columns += [0.9 + signal / 2, 0.9 - signal / 2]
    path = os.path.join(folder_path, crossings.SUPPLY_FILE)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.9e")
    return path


def write_sweep(folder_path, shifts=None, swap=None, drop=None, scale=1.0, supply_shifts=None,
                supply=True):
    """Write both sweeps; the one at 1.20 V carries supply_shifts, or shifts when None"""
    shifts = shifts or {}
    if supply:
        write_supply_sweep(folder_path, shifts if supply_shifts is None else supply_shifts)
    position = np.linspace(-5.0, 69.0, 1481)
    vin = VREFN + position * LSB * scale
    names = ["v-sweep", "vdd", "VIN", "T0", "T64"]
    columns = [vin, np.full_like(vin, 1.32), vin, np.full_like(vin, VREFN),
               np.full_like(vin, VREFN + 64 * LSB)]
    signals = [folder_signal(position, j, shifts) for j in range(4)]
    for j in range(4):
        plus, minus = 0.9 + signals[j] / 2, 0.9 - signals[j] / 2
        if swap == j:
            plus, minus = minus, plus
        names += [f"F{j}P", f"F{j}N"]
        columns += [plus, minus]
    for index in range(16):
        folder, weight = divmod(index, 4)
        if weight == 0:
            continue
        upper = signals[(folder + 1) % 4] * (-1 if folder == 3 else 1)
        value = ((4 - weight) * signals[folder] + weight * upper) / 4
        if drop == index:
            value = np.full_like(value, 0.01)
        names += [f"S{index}P", f"S{index}N"]
        columns += [0.9 + value / 2, 0.9 - value / 2]
    path = os.path.join(folder_path, crossings.DATA_FILE)
    table = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.9e")
    return path


def run_script(folder_path):
    result = subprocess.run([sys.executable, SCRIPT, str(folder_path)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def test_ideal_sweep_has_no_shift(tmp_path):
    print("checking an ideal sweep")
    write_sweep(tmp_path)
    code, figures = run_script(tmp_path)
    assert code == 0
    assert figures["folder_shift_lsb"] < 0.01
    assert figures["ring_shift_lsb"] < 0.02


def test_known_shift_is_found(tmp_path):
    print("checking a folder crossing moved by 0.5 LSB")
    write_sweep(tmp_path, shifts={(3, 28): 0.5})
    folder_rows, ring_rows = crossings.measure(crossings.read_sweep(
        os.path.join(tmp_path, crossings.DATA_FILE)))
    found = dict(((name, n), shift) for name, n, shift in folder_rows)
    assert found[("F3", 28)] == pytest.approx(0.5, abs=0.02)
    ring = dict((n, shift) for _, n, shift in ring_rows)
    assert ring[28] == pytest.approx(0.5, abs=0.02)


def test_scale_error_of_two_is_caught(tmp_path):
    print("checking a sweep whose VIN axis is doubled")
    write_sweep(tmp_path, scale=2.0)
    code, figures = run_script(tmp_path)
    # Crossings at twice their place leave the window or read far off
    assert code != 0 or figures["ring_shift_lsb"] > 1.0


def test_swapped_sign_fails(tmp_path):
    print("checking a folder with its outputs swapped")
    write_sweep(tmp_path, swap=2)
    code, _ = run_script(tmp_path)
    assert code != 0


@pytest.mark.parametrize("order", [(0.3, -0.6), (-0.6, 0.3)])
def test_worst_is_picked_in_both_orders(tmp_path, order):
    print(f"checking worst pick with shifts {order}")
    write_sweep(tmp_path, shifts={(1, 20): order[0], (2, 40): order[1]})
    code, figures = run_script(tmp_path)
    assert code == 0
    assert figures["folder_shift_lsb"] == pytest.approx(0.6, abs=0.02)


def test_worst_helper_in_both_orders():
    rows = [("F1", 20, 0.3), ("F2", 40, -0.6)]
    assert crossings.worst(rows, 4, 60) == pytest.approx(0.6)
    assert crossings.worst(rows[::-1], 4, 60) == pytest.approx(0.6)


def test_missing_crossing_fails(tmp_path):
    print("checking a ring signal that never crosses")
    write_sweep(tmp_path, drop=6)
    code, figures = run_script(tmp_path)
    assert code != 0
    assert "ring_shift_lsb" not in figures


def test_missing_file_fails(tmp_path):
    print("checking a missing sweep file")
    code, figures = run_script(tmp_path)
    assert code != 0
    assert not figures


def test_garbled_file_fails(tmp_path):
    print("checking a garbled sweep file")
    path = write_sweep(tmp_path)
    replace_line(path, 40, "0.7 0.7 nonsense\n")
    code, figures = run_script(tmp_path)
    assert code != 0
    assert not figures


def test_missing_column_fails(tmp_path):
    print("checking a sweep without T64")
    path = write_sweep(tmp_path)
    table = np.loadtxt(path, skiprows=1)
    with open(path) as handle:
        names = handle.readline().split()
    keep = [i for i, name in enumerate(names) if name != "T64"]
    with open(path, "w") as handle:
        handle.write(" ".join(names[i] for i in keep) + "\n")
        np.savetxt(handle, table[:, keep])
    code, _ = run_script(tmp_path)
    assert code != 0


def test_equal_supplies_give_no_supply_shift(tmp_path):
    print("checking two sweeps with the same crossings")
    write_sweep(tmp_path, shifts={(2, 24): 0.3})
    code, figures = run_script(tmp_path)
    assert code == 0
    assert figures["supply_shift_lsb"] < 0.005


def test_known_supply_shift_is_found(tmp_path):
    print("checking a folder 2 crossing moved by 0.08 LSB at 1.20 V")
    write_sweep(tmp_path, supply_shifts={(2, 24): 0.08})
    code, figures = run_script(tmp_path)
    assert code == 0
    assert figures["supply_shift_lsb"] == pytest.approx(0.08, abs=0.005)
    assert figures["folder_shift_lsb"] < 0.01


def test_supply_shift_against_a_shifted_first_sweep(tmp_path):
    print("checking a move measured from a crossing already off its tap")
    write_sweep(tmp_path, shifts={(3, 44): 0.2}, supply_shifts={(3, 44): 0.05})
    code, figures = run_script(tmp_path)
    assert code == 0
    assert figures["supply_shift_lsb"] == pytest.approx(0.15, abs=0.005)


@pytest.mark.parametrize("order", [(0.04, -0.12), (-0.12, 0.04)])
def test_worst_supply_shift_in_both_orders(tmp_path, order):
    print(f"checking the worst supply shift with moves {order}")
    write_sweep(tmp_path, supply_shifts={(1, 20): order[0], (3, 44): order[1]})
    code, figures = run_script(tmp_path)
    assert code == 0
    assert figures["supply_shift_lsb"] == pytest.approx(0.12, abs=0.005)


def test_supply_shift_helper_in_both_orders():
    rows = [("F1", 20, 0.0), ("F3", 44, 0.1)]
    moved = [("F1", 20, 0.04), ("F3", 44, -0.02)]
    assert crossings.supply_shift(rows, moved) == pytest.approx(0.12)
    assert crossings.supply_shift(rows[::-1], moved[::-1]) == pytest.approx(0.12)
    assert crossings.supply_shift(moved, rows) == pytest.approx(0.12)


def test_folder_zero_is_left_out_of_the_supply_shift(tmp_path):
    print("checking that a folder 0 move does not count")
    write_sweep(tmp_path, supply_shifts={(0, 32): 0.5})
    code, figures = run_script(tmp_path)
    assert code == 0
    assert figures["supply_shift_lsb"] < 0.005


def test_missing_supply_file_fails(tmp_path):
    print("checking a missing sweep at 1.20 V")
    write_sweep(tmp_path, supply=False)
    code, figures = run_script(tmp_path)
    assert code != 0
    assert not figures


def test_supply_sweep_at_the_wrong_supply_fails(tmp_path):
    print("checking a second sweep left at 1.32 V")
    write_sweep(tmp_path)
    write_supply_sweep(tmp_path, vdd=1.32)
    code, figures = run_script(tmp_path)
    assert code != 0
    assert not figures


def test_missing_supply_crossing_fails(tmp_path):
    print("checking a folder 1 crossing that is lost at 1.20 V")
    write_sweep(tmp_path, supply_shifts={(1, 36): 8.0})
    code, figures = run_script(tmp_path)
    assert code != 0
    assert not figures
