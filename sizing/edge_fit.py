#!/usr/bin/env python3
"""Edge pair and balance tail fit on a tanh pair sum"""
import numpy as np
from scipy.optimize import minimize

LSB = 6.25e-3
FOLDERS = 4

# Pair transition width 2/(gm/ID) across the corners, from sizing/pair_gmid.py
# (L = 0.2 um near 0.8 uA/um at each device): ss_cold 0 C to ss_hot 85 C
WIDTHS = np.array([0.072, 0.078, 0.083, 0.088, 0.094])


def main_pairs(folder):
    """Return (tap n, polarity) of the real pairs of one folder"""
    pairs = [(16 * k + 4 * folder, (-1) ** k) for k in range(4)]
    if folder == 0:
        pairs.append((64, 1))
    return pairs


def edge_polarity(folder):
    """Return the polarity of the missing neighbour below and above the range"""
    count = len(main_pairs(folder))
    return -1, (-1) ** count


def folder_current(vin_lsb, folder, bottom, top, trim, width):
    """Differential folder current in tail units at VIN given in LSB"""
    total = np.zeros_like(vin_lsb, dtype=float)
    for tap, polarity in main_pairs(folder):
        total += polarity * np.tanh((vin_lsb - tap) * LSB / width)
    below, above = edge_polarity(folder)
    total += below * bottom * np.tanh(vin_lsb * LSB / width)
    total += above * top * np.tanh((vin_lsb - 64) * LSB / width)
    return total + balance(folder, bottom, top) + trim


def balance(folder, bottom, top):
    """Constant that centres the saturated plateaus on zero"""
    polarities = [polarity for _, polarity in main_pairs(folder)]
    below, above = edge_polarity(folder)
    # Take VIN between the first two crossings, where the folder is positive
    saturated = polarities[0] - sum(polarities[1:]) + below * bottom - above * top
    return 1.0 - saturated


def ring_signal(vin_lsb, index, edges, width):
    """Ideal interpolated signal S_index, F_4 = -F_0"""
    folder, weight = divmod(index, 4)
    lower = folder_current(vin_lsb, folder, *edges[folder], width)
    upper_folder = (folder + 1) % FOLDERS
    upper = folder_current(vin_lsb, upper_folder, *edges[upper_folder], width)
    if upper_folder == 0:
        upper = -upper
    return ((4 - weight) * lower + weight * upper) / 4


GRID = np.arange(-6.0, 70.0, 0.01)


def crossing(values, target):
    """Zero crossing of a sampled signal nearest target, within 4 LSB"""
    sign = np.signbit(values)
    index = np.nonzero(sign[1:] != sign[:-1])[0]
    if index.size == 0:
        return np.nan
    located = GRID[index] - values[index] * 0.01 / (values[index + 1] - values[index])
    best = located[np.argmin(np.abs(located - target))]
    return best if abs(best - target) < 4.0 else np.nan


def ring_shifts(edges, width):
    """Shift in LSB of every ring crossing n = 1..63"""
    signals = [ring_signal(GRID, index, edges, width) for index in range(16)]
    return np.array([crossing(signals[n % 16], n) - n for n in range(1, 64)])


def folder_shifts(edges, width):
    """Shift in LSB of every folder crossing n = 4..60"""
    shifts = []
    for folder in range(FOLDERS):
        values = folder_current(GRID, folder, *edges[folder], width)
        for tap, _ in main_pairs(folder):
            if 4 <= tap <= 60:
                shifts.append(crossing(values, tap) - tap)
    return np.array(shifts)


def cost(parameters):
    edges = parameters.reshape(FOLDERS, 3)
    worst = []
    for width in WIDTHS:
        shifts = ring_shifts(edges, width)
        if np.any(np.isnan(shifts)):
            return 1e3
        worst.append(np.max(np.abs(shifts)))
    return max(worst)


def main():
    print("fitting edge tails over widths", ", ".join(f"{1e3 * w:.0f} mV" for w in WIDTHS))
    plain = np.zeros(3 * FOLDERS)
    plain_cost = cost(plain)
    if plain_cost >= 1e3:
        print("no edge pairs: ring crossings missing at the widest transition")
    else:
        print(f"no edge pairs: worst ring shift {plain_cost:.2f} LSB")
    # Fit edge tails and a balance trim per folder for the least worst ring shift
    start = np.tile([0.2, 0.2, 0.0], FOLDERS)
    result = minimize(cost, start, method="Nelder-Mead",
                      options={"maxiter": 4000, "xatol": 1e-4, "fatol": 1e-4})
    edges = result.x.reshape(FOLDERS, 3)
    print(f"fitted: worst ring shift {result.fun:.2f} LSB")
    print("folder  bottom_tail  top_tail  balance  (tail units)")
    for folder in range(FOLDERS):
        bottom, top, trim = edges[folder]
        print(f"{folder:6d}  {bottom:11.3f}  {top:8.3f}  {balance(folder, bottom, top) + trim:7.3f}")
    for width in WIDTHS:
        ring = ring_shifts(edges, width)
        fold = folder_shifts(edges, width)
        print(f"width {1e3 * width:.0f} mV: worst ring shift {np.max(np.abs(ring)):.2f} LSB, "
              f"worst folder shift {np.max(np.abs(fold)):.2f} LSB")
        print("  ring shifts n = 1..63:", " ".join(f"{x:+.1f}" for x in ring))


if __name__ == "__main__":
    main()
