#!/usr/bin/env python3
"""Folder and ring zero crossings"""
import os
import sys

import numpy as np

import wrdata

FOLDERS = 4
SIGNALS = 16
WINDOW_LSB = 6.0
DATA_FILE = "folders_dc.txt"

# Second sweep of the folders with VDD at 1.20 V
SUPPLY_FILE = "folders_dc_1v20.txt"
SUPPLY_VOLTS = 1.20
SUPPLY_TOLERANCE = 1e-3
SUPPLY_FOLDERS = ("F1", "F2", "F3")


class CrossingError(Exception):
    """A file, a column or a crossing is missing or unreadable"""


def read_sweep(path):
    """Return the columns of a wrdata file with vector names as a dict"""
    return wrdata.read_columns(path, CrossingError)


def column(columns, name):
    """Return one column, accepting v(name) as ngspice writes it"""
    for key in (name.lower(), f"v({name.lower()})"):
        if key in columns:
            return columns[key]
    raise CrossingError(f"column {name} missing")


def find_crossing(position, values, target, rising):
    """Interpolated zero crossing nearest target in the expected direction"""
    sign = values > 0
    index = np.nonzero(sign[1:] != sign[:-1])[0]
    if rising:
        index = index[~sign[index]]
    else:
        index = index[sign[index]]
    if index.size == 0:
        return None
    step = values[index + 1] - values[index]
    located = position[index] - values[index] * (position[index + 1] - position[index]) / step
    best = located[np.argmin(np.abs(located - target))]
    if abs(best - target) > WINDOW_LSB:
        return None
    return float(best)


def ring_signal(columns, index):
    """Differential ring signal S_index; S_4j is the folder node F_j"""
    folder, weight = divmod(index, 4)
    if weight == 0:
        return column(columns, f"F{folder}P") - column(columns, f"F{folder}N")
    return column(columns, f"S{index}P") - column(columns, f"S{index}N")


def tap_position(columns):
    """Return VIN in LSB above T0, scaled by the taps of the same point"""
    vin = column(columns, "VIN")
    bottom = column(columns, "T0")
    top = column(columns, "T64")
    if np.any(top - bottom <= 0):
        raise CrossingError("reference taps inverted or shorted")
    position = (vin - bottom) / ((top - bottom) / 64.0)
    if np.any(np.diff(position) <= 0):
        raise CrossingError("sweep is not monotonic")
    return position


def folder_crossings(columns, position):
    """Return the folder shift list of (name, n, shift in LSB or None)"""
    folder_rows = []
    for folder in range(FOLDERS):
        values = column(columns, f"F{folder}P") - column(columns, f"F{folder}N")
        pairs = 5 if folder == 0 else 4
        for pair in range(pairs):
            target = 16 * pair + 4 * folder
            found = find_crossing(position, values, target, rising=(pair % 2 == 0))
            shift = None if found is None else found - target
            folder_rows.append((f"F{folder}", target, shift))
    return folder_rows


def measure(columns):
    """Return folder and ring shift lists of (name, n, shift in LSB or None)"""
    position = tap_position(columns)
    folder_rows = folder_crossings(columns, position)

    ring_rows = []
    signals = [ring_signal(columns, index) for index in range(SIGNALS)]
    for transition in range(1, 64):
        index = transition % SIGNALS
        rising = ((transition - index) // SIGNALS) % 2 == 0
        found = find_crossing(position, signals[index], transition, rising)
        shift = None if found is None else found - transition
        ring_rows.append((f"S{index}", transition, shift))
    return folder_rows, ring_rows


def measure_supply(columns):
    """Return the folder shift list of the sweep at 1.20 V, after checking its supply"""
    supply = column(columns, "vdd")
    if np.any(np.abs(supply - SUPPLY_VOLTS) > SUPPLY_TOLERANCE):
        raise CrossingError(f"supply of the second sweep runs {supply.min():.4f} to "
                            f"{supply.max():.4f} V, not {SUPPLY_VOLTS:.2f} V")
    return folder_crossings(columns, tap_position(columns))


def supply_shift(rows, supply_rows):
    """Largest move of a folder 1 to 3 crossing between the two supplies, in LSB"""
    moved = dict(((name, n), shift) for name, n, shift in supply_rows)
    moves = []
    for name, n, shift in rows:
        if name not in SUPPLY_FOLDERS:
            continue
        other = moved.get((name, n))
        if shift is None or other is None:
            raise CrossingError(f"{name} at n {n} is missing at one supply")
        moves.append(abs(other - shift))
    if not moves:
        raise CrossingError("no folder 1 to 3 crossings")
    return max(moves)


def worst(rows, low, high):
    """Largest absolute shift of the rows with n in [low, high]"""
    chosen = [abs(shift) for _, n, shift in rows if low <= n <= high]
    return max(chosen)


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, DATA_FILE)
    supply_path = os.path.join(folder, SUPPLY_FILE)
    try:
        print(f"reading {path}", file=sys.stderr)
        folder_rows, ring_rows = measure(read_sweep(path))
        print(f"reading {supply_path}", file=sys.stderr)
        supply_rows = measure_supply(read_sweep(supply_path))
    except CrossingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # Report every crossing; the log is parsed for figures, so no line here holds " = "
    missing = []
    for name, n, shift in folder_rows + ring_rows:
        text = "missing" if shift is None else f"{shift:+.3f} LSB"
        print(f"{name:4s} n {n:2d}  {text}", file=sys.stderr)
        if shift is None:
            missing.append(f"{name} at n {n}")
    for name, n, shift in supply_rows:
        text = "missing" if shift is None else f"{shift:+.3f} LSB"
        print(f"{name:4s} n {n:2d}  {text} at {SUPPLY_VOLTS:.2f} V", file=sys.stderr)
    if missing:
        print("error: crossings missing: " + ", ".join(missing), file=sys.stderr)
        return 1
    try:
        shift = supply_shift(folder_rows, supply_rows)
    except CrossingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"folder_shift_lsb = {worst(folder_rows, 4, 60):.4f}")
    print(f"ring_shift_lsb = {worst(ring_rows, 1, 63):.4f}")
    print(f"supply_shift_lsb = {shift:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
