#!/usr/bin/env python3
"""Folder bandwidth and ladder feedthrough"""
import math
import os
import sys

import numpy as np

import wrdata

LOW_FILE = "folder_ac_28.txt"
HIGH_FILE = "folder_ac_60.txt"
LADDER_FILE = "folder_ac_op.txt"

# Feedthrough frequency and full scale in LSB
FEED_FREQUENCY = 30e6
FULL_SCALE_LSB = 64


class BandwidthError(Exception):
    """A file, a column or a corner is missing or unreadable"""


def read_columns(path):
    """Return the columns of a wrdata file with vector names as a dict"""
    return wrdata.read_columns(path, BandwidthError)


def column(columns, name, path):
    """Return one named column"""
    if name not in columns:
        raise BandwidthError(f"column {name} missing from {path}")
    return columns[name]


def read_curves(path, names):
    """Return frequency and the named magnitude columns of an AC file"""
    columns = read_columns(path)
    frequency = column(columns, "frequency", path)
    if frequency.size < 2 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise BandwidthError(f"{path}: frequency is not a rising positive sweep")
    curves = [column(columns, name, path) for name in names]
    for name, curve in zip(names, curves):
        if np.any(curve <= 0):
            raise BandwidthError(f"{path}: magnitude {name} is not positive")
    return frequency, curves


def corner_frequency(frequency, magnitude):
    """Return the -3 dB frequency against the lowest-frequency magnitude.

    The corner lies between the first two points that straddle the low-frequency
    magnitude over sqrt(2). It is interpolated in dB against log frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.size < 2 or frequency.shape != magnitude.shape:
        raise BandwidthError("frequency and magnitude do not match")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))):
        raise BandwidthError("frequency or magnitude is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0) or np.any(magnitude <= 0):
        raise BandwidthError("frequency must rise and magnitude must be positive")

    # Find the first point below the corner level
    level = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0:
        raise BandwidthError(f"magnitude never falls 3 dB below {magnitude[0]:.4g} "
                             f"up to {frequency[-1]:.4g} Hz")
    after = below[0]
    before = after - 1

    # Interpolate in dB against log frequency
    decibel = 20 * np.log10(magnitude[[before, after]])
    target = 20 * math.log10(level)
    log_frequency = np.log10(frequency[[before, after]])
    fraction = (target - decibel[0]) / (decibel[1] - decibel[0])
    corner = 10 ** (log_frequency[0] + fraction * (log_frequency[1] - log_frequency[0]))
    if not math.isfinite(corner):
        raise BandwidthError("corner frequency is not finite")
    return float(corner)


def value_at(frequency, magnitude, point):
    """Return the magnitude at point, interpolated against log frequency"""
    if not frequency[0] <= point <= frequency[-1]:
        raise BandwidthError(f"{point:.4g} Hz is outside the sweep "
                             f"{frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    return float(np.interp(math.log10(point), np.log10(frequency), magnitude))


def lower_bandwidth(bandwidths):
    """Return the lowest of the bandwidths"""
    if not bandwidths:
        raise BandwidthError("no bandwidths")
    return min(bandwidths)


def read_ladder(path):
    """Return the ladder resistance from the operating point file"""
    ohm = column(read_columns(path), "ladder_ohm", path)
    if ohm.size != 1 or not ohm[0] > 0:
        raise BandwidthError(f"{path}: ladder resistance {ohm} is not one positive value")
    return float(ohm[0])


def measure(folder):
    """Return the figures in print order from the bench's files in folder"""
    low_path = os.path.join(folder, LOW_FILE)
    high_path = os.path.join(folder, HIGH_FILE)
    ladder_path = os.path.join(folder, LADDER_FILE)

    # Read the sweeps at n = 28 and n = 60
    # Progress shares the log that is parsed for figures, so no progress line holds " = ".
    print(f"reading {low_path}", file=sys.stderr)
    frequency_28, (gain_28, source, tap) = read_curves(low_path, ["gain", "input", "tap"])
    print(f"reading {high_path}", file=sys.stderr)
    frequency_60, (gain_60,) = read_curves(high_path, ["gain"])
    print(f"reading {ladder_path}", file=sys.stderr)
    ladder_ohm = read_ladder(ladder_path)

    # Find the corners
    bw_28 = corner_frequency(frequency_28, gain_28)
    print(f"crossing 28: {bw_28 / 1e6:.1f} MHz", file=sys.stderr)
    bw_60 = corner_frequency(frequency_60, gain_60)
    print(f"crossing 60: {bw_60 / 1e6:.1f} MHz", file=sys.stderr)
    input_bw = corner_frequency(frequency_28, source)
    print(f"input: {input_bw / 1e6:.1f} MHz", file=sys.stderr)

    # Take the feedthrough at the mid tap for a full-scale input
    ratio = value_at(frequency_28, tap, FEED_FREQUENCY)
    print(f"mid tap over input at {FEED_FREQUENCY / 1e6:.0f} MHz: {ratio:.4g}, "
          f"ladder {ladder_ohm:.1f} ohm", file=sys.stderr)

    # Take the coupling from the ladder model of Low Power Folding A/D Converters,
    # section 6.1, where Vmid / Vin = (pi / 4) f R C
    coupling = 4 * ratio / (math.pi * FEED_FREQUENCY * ladder_ohm)

    figures = [
        ("bw_mhz", lower_bandwidth([bw_28, bw_60]) / 1e6),
        ("bw_28_mhz", bw_28 / 1e6),
        ("bw_60_mhz", bw_60 / 1e6),
        ("gain_db", 20 * math.log10(gain_28[0])),
        ("input_bw_mhz", input_bw / 1e6),
        ("feedthrough_lsb", ratio * FULL_SCALE_LSB),
        ("coupling_pf", coupling * 1e12),
    ]
    for name, value in figures:
        if not math.isfinite(value):
            raise BandwidthError(f"{name} is not finite")
    return figures


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = measure(folder)
    except BandwidthError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
