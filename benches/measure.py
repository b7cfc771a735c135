"""Conversion measurements"""

import math

import numpy as np

import wrdata

OUTPUT_BITS = 8
CODE_MASK = 0x3F
CODE_COUNT = 64

# Read the outputs this fraction of a period ahead of the next rising edge
READ_AHEAD = 0.05

# A bit read inside this band of the supply is still switching
SWITCHING_BAND = (0.25, 0.75)


class MeasurementError(Exception):
    """Raised for input that cannot give a trustworthy figure."""


def read_table(path, columns):
    """Read a wrdata text file with exactly `columns` numeric columns (see wrdata.read_table)."""
    return wrdata.read_table(path, columns, MeasurementError)


def read_words(path, first_edge, vdd, clock_period=10e-9):
    """Return the output word {ovr, unr, code[5:0]} as it stood after each rising edge.

    Word j is read just before rising edge j + 1, where edge j lies at
    first_edge + j * clock_period. Columns are time, ovr, unr, code5 .. code0.
    """
    if clock_period <= 0 or vdd <= 0:
        raise MeasurementError("clock period and vdd must be positive")

    table = read_table(path, 1 + OUTPUT_BITS)
    time = table[:, 0]

    # Place one read ahead of every rising edge inside the record
    ahead = READ_AHEAD * clock_period
    last = int(math.floor((time[-1] + ahead - first_edge) / clock_period + 1e-9))
    reads = [first_edge + (j + 1) * clock_period - ahead for j in range(last)]
    reads = [t for t in reads if t >= time[0]]
    if len(reads) != last or not reads:
        raise MeasurementError(f"{path}: record from {time[0]:.4g} s to {time[-1]:.4g} s "
                               f"does not cover the edges from {first_edge:.4g} s")

    # Threshold every bit at half the supply
    low, high = SWITCHING_BAND[0] * vdd, SWITCHING_BAND[1] * vdd
    words = []
    for read in reads:
        word = 0
        for column in range(1, 1 + OUTPUT_BITS):
            level = float(np.interp(read, time, table[:, column]))
            if low < level < high:
                raise MeasurementError(f"{path}: bit {column} at {read:.4g} s is {level:.3f} V, "
                                       "still switching")
            word = (word << 1) | (1 if level > vdd / 2 else 0)
        words.append(word)
    return words


def read_codes(path, clock_period=10e-9, *, first_edge, vdd):
    """Return the code as it stood after each rising edge (read just before the next)."""
    return [word & CODE_MASK for word in read_words(path, first_edge, vdd, clock_period)]


def conversion_figures(codes, ideal):
    """Return missing_codes and max_error_lsb of codes against their ideal codes."""
    if len(codes) == 0:
        raise MeasurementError("no codes")
    if len(codes) != len(ideal):
        raise MeasurementError(f"{len(codes)} codes against {len(ideal)} ideal codes")
    for code in list(codes) + list(ideal):
        if not 0 <= code < CODE_COUNT:
            raise MeasurementError(f"code {code} out of range")

    missing = CODE_COUNT - len(set(codes))
    error = max(abs(code - expected) for code, expected in zip(codes, ideal))
    return {"missing_codes": missing, "max_error_lsb": error}


def power_mw(time, currents, vdd, t_start, t_end):
    """Return vdd times the time average of the summed supply currents, in mW.

    currents holds one column for each source (amperes, positive out of the
    source) or a single column. The average is a trapezoid over the unequal
    steps, with the window ends interpolated.
    """
    time = np.asarray(time, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if currents.ndim == 1:
        currents = currents[:, np.newaxis]
    if time.ndim != 1 or currents.shape[0] != time.size or time.size < 2:
        raise MeasurementError("time and currents do not match")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(currents))):
        raise MeasurementError("time or current is not finite")
    if not time[0] <= t_start < t_end <= time[-1]:
        raise MeasurementError(f"window {t_start:.4g} s to {t_end:.4g} s is outside the record "
                               f"{time[0]:.4g} s to {time[-1]:.4g} s")

    # Cut the window with interpolated ends
    total = currents.sum(axis=1)
    inside = (time > t_start) & (time < t_end)
    window_time = np.concatenate(([t_start], time[inside], [t_end]))
    window_current = np.concatenate(([np.interp(t_start, time, total)], total[inside],
                                     [np.interp(t_end, time, total)]))

    # Integrate by trapezoids
    charge = float(np.sum(np.diff(window_time) * (window_current[1:] + window_current[:-1]) / 2))
    average = charge / (t_end - t_start)
    if average < 0:
        raise MeasurementError(f"average supply current {average:.4g} A is negative; "
                               "currents must be positive out of the sources")
    return vdd * average * 1e3


def worst(values, mode):
    """Return the largest (mode 'max') or smallest (mode 'min') of values."""
    values = list(values)
    if not values:
        raise MeasurementError("no values")
    if any(not math.isfinite(value) for value in values):
        raise MeasurementError("value is not finite")
    if mode == "max":
        return max(values)
    if mode == "min":
        return min(values)
    raise MeasurementError(f"mode must be 'max' or 'min', not '{mode}'")
