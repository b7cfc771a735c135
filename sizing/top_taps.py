#!/usr/bin/env python3
# Tap fit of the pairs above the range
"""Fits the eight taps of the VIN attenuator in spice/folders.spice.

A pair that compares alpha VIN with T64 is 1/alpha wider than the pair it stands
in for, so its ideal tap m LSB above VREFP is not its best one. This script runs
the folders_dc sweep at the five corners, takes the response of every ring
crossing to each tap by a step of 0.5 LSB, and picks the taps that give the least
worst crossing shift over all corners on that linear model (a linear program;
among the taps within 0.005 LSB of that worst, the least total move).

The attenuator's own current drops VIN in the bench's 75 ohm source, so against
the source every transition lies higher than at the VIN node, at 25 kohm by 0.46
to 0.56 LSB at the top of the range. The conversion ramp's last sample lies only
0.75 LSB above transition 63, so the fit also holds that transition, against the
source, at most --end-limit LSB (0.5 by default) above its place at every corner.
Run it from the project's root (--jobs sets the simulations run at once, 2 by
default); it prints the new taps and the divider lines. A sweep whose folder in
build/sizing/top_taps already holds the same netlist and its result is read
again, not rerun.
"""
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import linprog

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))
sys.path.insert(0, str(ROOT / "benches"))
import crossings  # noqa: E402
import kit  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
VREFN, VREFP = 0.65, 1.05
LSB = (VREFP - VREFN) / 64
NAMES = range(4, 36, 4)
STEP = 0.5

# Last transition of the range, which the conversion ramp passes 0.75 LSB before its end
END = 63
END_LIMIT = 0.5

# Keep each tap within this of its start, where the linear model holds, and neighbours
# at least MIN_SPACING apart, so that no tap segment is shorter than about 1.5 um
MOVE_LIMIT = 2.0
MIN_SPACING = 2.0

# Divider of 25 kohm in w = 2u rppd, R = 129.22 ohm/um l + 35.0 ohm at tt
DIVIDER_OHM = 25e3
WIDTH = "2u"
OHM_PER_UM = 129.22
ENDS_OHM = 35.0
BOTTOM_SEGMENTS = 11


def divider_lines(taps):
    """Netlist lines of the attenuator for taps m given in LSB above VREFP"""
    lines = []
    node = "VIN"
    above = 0.0
    for name, m in zip(NAMES, taps):
        share = m * LSB / (VREFP + m * LSB)
        ohm = DIVIDER_OHM * (share - above)
        above = share
        lines.append(f"xdivide{name} {node} A{name} VSS rppd w={WIDTH} l={(ohm - ENDS_OHM) / OHM_PER_UM:.2f}u")
        node = f"A{name}"
    ohm = DIVIDER_OHM * (1 - above) / BOTTOM_SEGMENTS
    for index in range(BOTTOM_SEGMENTS):
        end = "VSS" if index == BOTTOM_SEGMENTS - 1 else f"divide{index}"
        lines.append(f"xdivide_bottom{index} {node} {end} VSS rppd w={WIDTH} l={(ohm - ENDS_OHM) / OHM_PER_UM:.2f}u")
        node = end
    return lines


def folders_with(taps):
    """Text of spice/folders.spice with the attenuator replaced"""
    text = (ROOT / "spice" / "folders.spice").read_text()
    block = re.compile(r"(^xdivide\S+ .*\n)+", re.MULTILINE)
    if not block.search(text):
        raise RuntimeError("no attenuator lines in spice/folders.spice")
    return block.sub("\n".join(divider_lines(taps)) + "\n", text, count=1)


def source_drop(columns, n):
    """Position of the source less that of the VIN node where the node passes n, in LSB"""
    node = crossings.tap_position(columns)
    bottom = crossings.column(columns, "T0")
    top = crossings.column(columns, "T64")
    source = (crossings.column(columns, "v-sweep") - bottom) / ((top - bottom) / 64.0)
    if not node[0] < n < node[-1]:
        raise RuntimeError(f"the sweep does not reach n = {n}")
    return float(np.interp(n, node, source - node))


def sweep(taps, corner, folder):
    """Ring crossing shifts n = 1..63 at one corner and the source's drop at END, in LSB"""
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folders_with(taps)
    bench = (ROOT / "benches" / "folders_dc.sp").read_text().split("\n", 1)[1]
    vdd = kit.CORNERS[corner]["vdd"]
    deck = (f"Tap fit at {corner}\n{kit.header(corner)}"
            f".param vdd={vdd} vrefp={VREFP} vrefn={VREFN}\n"
            f".include {ROOT}/spice/ladder.spice\n.include {ROOT}/spice/bias.spice\n"
            f".include {ROOT}/spice/interp.spice\n.include folders.spice\n{bench}")
    # Reuse a finished sweep of the same deck and netlist
    done = [folder / name for name in ("folders.spice", "deck.sp", crossings.DATA_FILE)]
    if not (all(path.is_file() for path in done) and done[0].read_text() == netlist
            and done[1].read_text() == deck):
        (folder / crossings.DATA_FILE).unlink(missing_ok=True)
        (folder / "folders.spice").write_text(netlist)
        kit.run(deck, folder)
    columns = crossings.read_sweep(folder / crossings.DATA_FILE)
    _, ring = crossings.measure(columns)
    shifts = np.array([np.nan if shift is None else shift for _, _, shift in ring])
    if np.any(np.isnan(shifts)):
        raise RuntimeError(f"ring crossings missing at {corner} in {folder}")
    return shifts, source_drop(columns, END)


def all_corners(taps, tag, jobs):
    """Crossing shifts as rows of corners, and the source's drop at END at each corner"""
    base = ROOT / "build" / "sizing" / "top_taps" / tag
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda corner: sweep(taps, corner, base / corner), CORNERS))
    return np.array([shifts for shifts, _ in results]), np.array([drop for _, drop in results])


def fit(taps, shifts, response, shape, drops, end_limit):
    """Tap changes that give the least worst shift with END at most end_limit against the source

    Variables are the changes c, their sizes u and the worst shift w. The first program
    finds the least w; the second, with w at most 0.005 LSB above it, the least sum of u.
    """
    count = response.shape[1]
    zeros, eye = np.zeros((len(shifts), count)), np.eye(count)
    ends = [row * shape[1] + END - 1 for row in range(shape[0])]
    rows = [np.hstack([response, zeros, -np.ones((len(shifts), 1))]),
            np.hstack([-response, zeros, -np.ones((len(shifts), 1))]),
            np.hstack([response[ends], np.zeros((len(ends), count + 1))]),
            np.hstack([eye, -eye, np.zeros((count, 1))]),
            np.hstack([-eye, -eye, np.zeros((count, 1))]),
            np.hstack([eye[:-1] - eye[1:], np.zeros((count - 1, count + 1))])]
    bounds = np.concatenate([-shifts, shifts, end_limit - drops - shifts[ends], np.zeros(2 * count),
                             np.diff(taps) - MIN_SPACING])
    limits = [(-MOVE_LIMIT, MOVE_LIMIT)] * count + [(0, None)] * (count + 1)
    worst = linprog(np.r_[np.zeros(2 * count), 1], A_ub=np.vstack(rows), b_ub=bounds, bounds=limits)
    if not worst.success:
        raise RuntimeError(f"no taps hold transition {END} within {end_limit} LSB: {worst.message}")
    rows.append(np.r_[np.zeros(2 * count), 1][np.newaxis, :])
    bounds = np.append(bounds, worst.x[-1] + 0.005)
    least = linprog(np.r_[np.zeros(count), np.ones(count), 0], A_ub=np.vstack(rows), b_ub=bounds,
                    bounds=limits)
    if not least.success:
        raise RuntimeError(f"the least move failed: {least.message}")
    return least.x[:count]


def main(argv):
    parser = argparse.ArgumentParser(description="Fit the taps of the VIN attenuator")
    parser.add_argument("taps", nargs="*", type=float, help="eight starting taps in LSB above VREFP")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once")
    parser.add_argument("--end-limit", type=float, default=END_LIMIT,
                        help="largest shift of transition 63 against the source, LSB")
    args = parser.parse_args(argv[1:])
    taps = np.array(args.taps or list(NAMES), dtype=float)
    if taps.size != len(NAMES):
        print("give eight taps or none", file=sys.stderr)
        return 2

    # Measure the present taps
    print("tap fit: sweeping the present taps at " + ", ".join(CORNERS))
    start, drops = all_corners(taps, "start", args.jobs)
    print(f"tap fit: worst ring shift {np.max(np.abs(start)):.3f} LSB; transition {END} against "
          f"the source {np.max(start[:, END - 1] + drops):+.3f} LSB at worst")

    # Take the response to each tap
    response = []
    for index, name in enumerate(NAMES):
        moved = taps.copy()
        moved[index] += STEP
        response.append(((all_corners(moved, f"a{name}", args.jobs)[0] - start) / STEP).ravel())
        print(f"tap fit: response to A{name} taken")
    response = np.array(response).T

    # Fit the least worst shift on the linear model, the end transition held below its limit
    change = fit(taps, start.ravel(), response, start.shape, drops, args.end_limit)
    fitted = taps + change
    moved = start.ravel() + response @ change
    end = moved.reshape(start.shape)[:, END - 1] + drops
    print(f"tap fit: predicted worst ring shift {np.max(np.abs(moved)):.3f} LSB; transition {END} "
          f"against the source " + ", ".join(f"{c} {e:+.3f}" for c, e in zip(CORNERS, end)) + " LSB")
    print("tap fit: taps " + " ".join(f"{value:.3f}" for value in fitted))
    print("\n".join(divider_lines(fitted)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
