#!/usr/bin/env python3
"""Folder bandwidth at every in-range crossing and ladder feedthrough"""
import math
import os
import sys

import numpy as np

import wrdata

LADDER_FILE = "folder_ac_op.txt"

# Crossings n = 4 ... 60 inside the range; folder j crosses where n / 4 mod 4 is j
CROSSINGS = tuple(range(4, 64, 4))
FOLDERS = 4

# Crossing and tap of the input and feedthrough figures
REFERENCE_CROSSING = 28

# Feedthrough and delay frequency, full scale in LSB
FEED_FREQUENCY = 30e6
FULL_SCALE_LSB = 64

# A dip at least this deep below the corner level, with a rise after it, is a near-null
NULL_DEPTH_DB = 3.0


class BandwidthError(Exception):
    """A file, a column or a corner is missing or unreadable"""


def crossing_file(crossing):
    """Return the name of the sweep file at a crossing"""
    return f"folder_ac_{crossing}.txt"


def folder_of(crossing):
    """Return the folder whose output crosses zero at transition n"""
    if crossing % 4 != 0:
        raise BandwidthError(f"transition {crossing} is no folder crossing")
    return (crossing // 4) % FOLDERS


def read_columns(path):
    """Return the columns of a wrdata file with vector names as a dict"""
    return wrdata.read_columns(path, BandwidthError)


def column(columns, name, path):
    """Return one named column"""
    if name not in columns:
        raise BandwidthError(f"column {name} missing from {path}")
    return columns[name]


def read_sweep(path, folder):
    """Return frequency, the folder's response over VIN, VIN over the source and the tap ratio"""
    columns = read_columns(path)
    frequency = column(columns, "frequency", path)
    if frequency.size < 2 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise BandwidthError(f"{path}: frequency is not a rising positive sweep")
    response = (column(columns, f"real{folder}", path)
                + 1j * column(columns, f"imag{folder}", path))
    source = column(columns, "input_real", path) + 1j * column(columns, "input_imag", path)
    tap = column(columns, "tap", path)
    for name, curve in (("response", np.abs(response)), ("input", np.abs(source)), ("tap", tap)):
        if np.any(curve <= 0):
            raise BandwidthError(f"{path}: magnitude of {name} is not positive")
    return frequency, response, source, tap


def corner_frequency(frequency, magnitude, to_end=False):
    """Return the -3 dB frequency against the lowest-frequency magnitude.

    The corner lies between the first two points that straddle the low-frequency
    magnitude over sqrt(2). It is interpolated in dB against log frequency. With
    to_end a response that never falls 3 dB gives the sweep's last frequency;
    without it that is an error.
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
        if to_end:
            return float(frequency[-1])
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


def peaking_db(frequency, magnitude, corner):
    """Return the highest rise over the low-frequency magnitude below the corner, in dB"""
    inside = np.asarray(frequency) <= corner
    return float(20 * np.log10(np.max(np.asarray(magnitude)[inside]) / magnitude[0]))


def first_null(frequency, magnitude):
    """Return (frequency, depth in dB) of the first near-null, or None.

    A near-null is a local minimum at least NULL_DEPTH_DB below the corner level
    that the response rises from again by the same amount.
    """
    magnitude = np.asarray(magnitude, dtype=float)
    decibel = 20 * np.log10(magnitude / magnitude[0])
    floor = -3.0 - NULL_DEPTH_DB
    for index in range(1, decibel.size - 1):
        if decibel[index] <= floor and decibel[index] <= decibel[index - 1] \
                and decibel[index] < decibel[index + 1]:
            if np.max(decibel[index:]) >= decibel[index] + NULL_DEPTH_DB:
                return float(frequency[index]), float(decibel[index])
    return None


def delay_at(frequency, response, point):
    """Return the phase delay of a complex response at point, without its low-frequency sign"""
    phase = np.unwrap(np.angle(response))
    # Remove only the sign, a whole multiple of pi; the lag at the lowest frequency is delay too
    sign = math.pi * round(phase[0] / math.pi)
    lag = sign - float(np.interp(math.log10(point), np.log10(frequency), phase))
    return lag / (2 * math.pi * point)


def value_at(frequency, magnitude, point):
    """Return the magnitude at point, interpolated against log frequency"""
    if not frequency[0] <= point <= frequency[-1]:
        raise BandwidthError(f"{point:.4g} Hz is outside the sweep "
                             f"{frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    return float(np.interp(math.log10(point), np.log10(frequency), magnitude))


def worst_crossing(bandwidths):
    """Return (crossing, bandwidth) of the lowest bandwidth in {crossing: bandwidth}"""
    if not bandwidths:
        raise BandwidthError("no bandwidths")
    crossing = min(bandwidths, key=lambda key: (bandwidths[key], key))
    return crossing, bandwidths[crossing]


def read_ladder(path):
    """Return the ladder resistance from the operating point file"""
    ohm = column(read_columns(path), "ladder_ohm", path)
    if ohm.size != 1 or not ohm[0] > 0:
        raise BandwidthError(f"{path}: ladder resistance {ohm} is not one positive value")
    return float(ohm[0])


def measure_crossing(folder, crossing):
    """Return the figures of one crossing and its sweep"""
    path = os.path.join(folder, crossing_file(crossing))
    print(f"reading {path}", file=sys.stderr)
    frequency, response, source, tap = read_sweep(path, folder_of(crossing))
    magnitude = np.abs(response)
    from_source = np.abs(response * source)
    corner = corner_frequency(frequency, magnitude, to_end=True)
    result = {
        "frequency": frequency,
        "source": source,
        "tap": tap,
        "gain": float(from_source[0]),
        "bandwidth": corner,
        "source_bandwidth": corner_frequency(frequency, from_source, to_end=True),
        "peaking_db": peaking_db(frequency, magnitude, corner),
        "null": first_null(frequency, magnitude),
        "delay": delay_at(frequency, response, FEED_FREQUENCY),
    }

    # Report the crossing
    # Progress shares the log that is parsed for figures, so no progress line holds " = ".
    end = " (no -3 dB point inside the sweep)" if corner >= frequency[-1] else ""
    null = result["null"]
    null_text = f", near-null {null[1]:.1f} dB at {null[0] / 1e6:.0f} MHz" if null else ""
    print(f"crossing {crossing:2d}, folder {folder_of(crossing)}: {corner / 1e6:.1f} MHz{end} "
          f"from VIN, {result['source_bandwidth'] / 1e6:.1f} MHz from the source, "
          f"peaking {result['peaking_db']:.2f} dB{null_text}, "
          f"delay {result['delay'] * 1e12:.1f} ps at {FEED_FREQUENCY / 1e6:.0f} MHz",
          file=sys.stderr)
    return result


def measure(folder):
    """Return the figures in print order from the bench's files in folder"""
    crossings = {crossing: measure_crossing(folder, crossing) for crossing in CROSSINGS}
    ladder_path = os.path.join(folder, LADDER_FILE)
    print(f"reading {ladder_path}", file=sys.stderr)
    ladder_ohm = read_ladder(ladder_path)

    # Pick the worst crossing from the VIN node and from the source
    worst, bandwidth = worst_crossing({n: c["bandwidth"] for n, c in crossings.items()})
    _, source_bandwidth = worst_crossing({n: c["source_bandwidth"] for n, c in crossings.items()})
    delays = [c["delay"] for c in crossings.values()]
    print(f"worst crossing {worst}: {bandwidth / 1e6:.1f} MHz", file=sys.stderr)

    # Take the input and the feedthrough at the mid tap for a full-scale input
    reference = crossings[REFERENCE_CROSSING]
    frequency = reference["frequency"]
    input_bw = corner_frequency(frequency, np.abs(reference["source"]))
    ratio = value_at(frequency, reference["tap"], FEED_FREQUENCY)
    print(f"input: {input_bw / 1e6:.1f} MHz; mid tap over input at "
          f"{FEED_FREQUENCY / 1e6:.0f} MHz: {ratio:.4g}, ladder {ladder_ohm:.1f} ohm",
          file=sys.stderr)

    # Take the coupling from the ladder model of Low Power Folding A/D Converters,
    # section 6.1, where Vmid / Vin = (pi / 4) f R C
    coupling = 4 * ratio / (math.pi * FEED_FREQUENCY * ladder_ohm)

    figures = [
        ("bw_mhz", bandwidth / 1e6),
        ("worst_crossing", float(worst)),
        ("bw_source_mhz", source_bandwidth / 1e6),
    ]
    figures += [(f"bw_{n}_mhz", c["bandwidth"] / 1e6) for n, c in crossings.items()]
    figures += [
        ("peaking_db", max(c["peaking_db"] for c in crossings.values())),
        ("delay_spread_ps", (max(delays) - min(delays)) * 1e12),
        ("gain_db", 20 * math.log10(reference["gain"])),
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
