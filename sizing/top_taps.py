#!/usr/bin/env python3
# Tap fit of the pairs above the range
"""Fits the eight taps of the VIN attenuator in spice/folders.spice.

A pair that compares alpha VIN with T64 is 1/alpha wider than the pair it stands
in for, so its ideal tap m LSB above VREFP is not its best one. This script runs
the folders_dc sweep at the five corners, takes the response of every ring
crossing to each tap by a step of 0.5 LSB, and picks the taps that give the least
worst crossing shift over all corners on that linear model. Run it from the
project's root; it prints the new taps and the divider lines.
"""
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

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

# Divider of 200 kohm in w = 0.5u rppd, R = 507.8 ohm/um l + 140 ohm at tt
DIVIDER_OHM = 200e3
OHM_PER_UM = 507.8
ENDS_OHM = 140.0
BOTTOM_SEGMENTS = 8


def divider_lines(taps):
    """Netlist lines of the attenuator for taps m given in LSB above VREFP"""
    lines = []
    node = "VIN"
    above = 0.0
    for name, m in zip(NAMES, taps):
        share = m * LSB / (VREFP + m * LSB)
        ohm = DIVIDER_OHM * (share - above)
        above = share
        lines.append(f"xdivide{name} {node} A{name} VSS rppd w=0.5u l={(ohm - ENDS_OHM) / OHM_PER_UM:.2f}u")
        node = f"A{name}"
    ohm = DIVIDER_OHM * (1 - above) / BOTTOM_SEGMENTS
    for index in range(BOTTOM_SEGMENTS):
        end = "VSS" if index == BOTTOM_SEGMENTS - 1 else f"divide{index}"
        lines.append(f"xdivide_bottom{index} {node} {end} VSS rppd w=0.5u l={(ohm - ENDS_OHM) / OHM_PER_UM:.2f}u")
        node = end
    return lines


def folders_with(taps):
    """Text of spice/folders.spice with the attenuator replaced"""
    text = (ROOT / "spice" / "folders.spice").read_text()
    block = re.compile(r"(^xdivide\S+ .*\n)+", re.MULTILINE)
    if not block.search(text):
        raise RuntimeError("no attenuator lines in spice/folders.spice")
    return block.sub("\n".join(divider_lines(taps)) + "\n", text, count=1)


def sweep(taps, corner, folder):
    """Ring crossing shifts n = 1..63 at one corner, in LSB"""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "folders.spice").write_text(folders_with(taps))
    bench = (ROOT / "benches" / "folders_dc.sp").read_text().split("\n", 1)[1]
    vdd = kit.CORNERS[corner]["vdd"]
    deck = (f"Tap fit at {corner}\n{kit.header(corner)}"
            f".param vdd={vdd} vrefp={VREFP} vrefn={VREFN}\n"
            f".include {ROOT}/spice/ladder.spice\n.include {ROOT}/spice/bias.spice\n"
            f".include {ROOT}/spice/interp.spice\n.include folders.spice\n{bench}")
    kit.run(deck, folder)
    _, ring = crossings.measure(crossings.read_sweep(folder / crossings.DATA_FILE))
    shifts = np.array([np.nan if shift is None else shift for _, _, shift in ring])
    if np.any(np.isnan(shifts)):
        raise RuntimeError(f"ring crossings missing at {corner} in {folder}")
    return shifts


def all_corners(taps, tag):
    """Crossing shifts as rows of corners"""
    base = ROOT / "build" / "sizing" / "top_taps" / tag
    with ThreadPoolExecutor(len(CORNERS)) as pool:
        rows = list(pool.map(lambda corner: sweep(taps, corner, base / corner), CORNERS))
    return np.array(rows)


def main(argv):
    taps = np.array([float(x) for x in argv[1:]] or list(NAMES), dtype=float)
    if taps.size != len(NAMES):
        print("give eight taps or none", file=sys.stderr)
        return 2

    # Measure the present taps
    print("tap fit: sweeping the present taps at " + ", ".join(CORNERS))
    start = all_corners(taps, "start")
    print(f"tap fit: worst ring shift {np.max(np.abs(start)):.3f} LSB")

    # Take the response to each tap
    response = []
    for index, name in enumerate(NAMES):
        moved = taps.copy()
        moved[index] += STEP
        response.append(((all_corners(moved, f"a{name}") - start) / STEP).ravel())
        print(f"tap fit: response to A{name} taken")
    response = np.array(response).T

    # Fit the least worst shift on the linear model
    shifts = start.ravel()

    def cost(change):
        return np.max(np.abs(shifts + response @ change)) + 0.01 * np.sum(change ** 2)

    result = minimize(cost, np.zeros(len(NAMES)), method="Nelder-Mead",
                      options={"maxiter": 20000, "xatol": 1e-4, "fatol": 1e-5})
    fitted = taps + result.x
    print(f"tap fit: predicted worst ring shift {np.max(np.abs(shifts + response @ result.x)):.3f} LSB")
    print("tap fit: taps " + " ".join(f"{value:.3f}" for value in fitted))
    print("\n".join(divider_lines(fitted)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
