#!/usr/bin/env python3
"""Folder and ring zero crossings"""
import os
import sys

import numpy as np

FOLDERS = 4
SIGNALS = 16
WINDOW_LSB = 6.0
DATA_FILE = "folders_dc.txt"


class CrossingError(Exception):
    """A file, a column or a crossing is missing or unreadable"""


def read_sweep(path):
    """Return the columns of a wrdata file with vector names as a dict"""
    if not os.path.isfile(path):
        raise CrossingError(f"no sweep file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            table = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise CrossingError(f"garbled sweep file {path}: {error}") from error
    if not header or table.size == 0 or table.shape[1] != len(header):
        raise CrossingError(f"garbled sweep file {path}: {len(header)} names, shape {table.shape}")
    if not np.all(np.isfinite(table)):
        raise CrossingError(f"garbled sweep file {path}: values not finite")
    columns = {name.lower(): table[:, index] for index, name in enumerate(header)}
    return columns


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


def measure(columns):
    """Return folder and ring shift lists of (name, n, shift in LSB or None)"""
    vin = column(columns, "VIN")
    bottom = column(columns, "T0")
    top = column(columns, "T64")
    if np.any(top - bottom <= 0):
        raise CrossingError("reference taps inverted or shorted")
    position = (vin - bottom) / ((top - bottom) / 64.0)
    if np.any(np.diff(position) <= 0):
        raise CrossingError("sweep is not monotonic")

    folder_rows = []
    for folder in range(FOLDERS):
        values = column(columns, f"F{folder}P") - column(columns, f"F{folder}N")
        pairs = 5 if folder == 0 else 4
        for pair in range(pairs):
            target = 16 * pair + 4 * folder
            found = find_crossing(position, values, target, rising=(pair % 2 == 0))
            shift = None if found is None else found - target
            folder_rows.append((f"F{folder}", target, shift))

    ring_rows = []
    signals = [ring_signal(columns, index) for index in range(SIGNALS)]
    for transition in range(1, 64):
        index = transition % SIGNALS
        rising = ((transition - index) // SIGNALS) % 2 == 0
        found = find_crossing(position, signals[index], transition, rising)
        shift = None if found is None else found - transition
        ring_rows.append((f"S{index}", transition, shift))
    return folder_rows, ring_rows


def worst(rows, low, high):
    """Largest absolute shift of the rows with n in [low, high]"""
    chosen = [abs(shift) for _, n, shift in rows if low <= n <= high]
    return max(chosen)


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, DATA_FILE)
    print(f"reading {path}", file=sys.stderr)
    try:
        folder_rows, ring_rows = measure(read_sweep(path))
    except CrossingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    missing = []
    for name, n, shift in folder_rows + ring_rows:
        text = "missing" if shift is None else f"{shift:+.3f} LSB"
        print(f"{name:4s} n = {n:2d}  {text}", file=sys.stderr)
        if shift is None:
            missing.append(f"{name} at n = {n}")
    if missing:
        print("error: crossings missing: " + ", ".join(missing), file=sys.stderr)
        return 1

    print(f"folder_shift_lsb = {worst(folder_rows, 4, 60):.4f}")
    print(f"ring_shift_lsb = {worst(ring_rows, 1, 63):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
