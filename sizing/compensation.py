#!/usr/bin/env python3
"""Tail-charge compensation sweep"""
import argparse
import copy
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import converter  # noqa: E402
from model.parameters import FOLDERS, Parameters  # noqa: E402

CELL = ROOT / "spice" / "compensation.spice"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
CMIM_F_PER_UM2 = 1.5e-15
DEVICE = re.compile(r"^xcompensate(\d)\s+F\1([PN])\s+VIN\s+cap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u",
                    re.MULTILINE)


def progress(text):
    print(f"compensation: {text}", file=sys.stderr, flush=True)


def drawn_capacitors(text):
    """Return {folder: (side, farads)} of the cell's capacitors, area term alone."""
    found = {int(m.group(1)): (m.group(2), float(m.group(3)) * float(m.group(4)) * CMIM_F_PER_UM2)
             for m in DEVICE.finditer(text)}
    if sorted(found) != list(range(FOLDERS)):
        raise SystemExit(f"compensation: {CELL} holds capacitors for folders {sorted(found)}")
    return found


def with_capacitors(parameters, drawn, capacitance):
    """Return the parameters with every folder's capacitor changed from drawn to capacitance.

    A capacitor from VIN into F_jP adds its value to folder j's feedforward table, one into
    F_jN takes it away.
    """
    changed = copy.deepcopy(parameters)
    for folder, (side, present) in drawn.items():
        sign = 1.0 if side == "P" else -1.0
        row = np.array(changed.folders.feedforward_f[folder])
        changed.folders.feedforward_f[folder] = (row + sign * (capacitance - present)).tolist()
    return changed


def nominal_sndr(parameters):
    batch = converter.stack([converter.nominal_instance(parameters)])
    return [float(converter.sndr(batch, sine_bin)[0]) for sine_bin in converter.BINS.values()]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder of a model_nominal run at the five corners "
                                     "(signoff sim ... --out FOLDER)")
    parser.add_argument("--values-ff", default="0,25,50,75,100,125,150,175,200",
                        help="capacitances to try, fF")
    arguments = parser.parse_args()
    drawn = drawn_capacitors(CELL.read_text())
    progress("drawn: " + ", ".join(f"folder {j} {side} {value * 1e15:.0f} fF"
                                   for j, (side, value) in sorted(drawn.items())))
    values = [float(text) * 1e-15 for text in arguments.values_ff.split(",")]

    # Load each corner's parameter set
    sets = {}
    for corner in CORNERS:
        path = pathlib.Path(arguments.runs) / "spec" / "model_nominal" / corner / "parameters.json"
        if not path.is_file():
            raise SystemExit(f"compensation: no parameter set {path}")
        sets[corner] = Parameters.from_json(path.read_text())

    # Sweep one capacitance for every folder
    print("C (fF)  " + "  ".join(f"{corner:>15s}" for corner in CORNERS) + "   worst 30 MHz")
    best = None
    for value in values:
        row = {corner: nominal_sndr(with_capacitors(sets[corner], drawn, value)) for corner in CORNERS}
        worst = min(figures[0] for figures in row.values())
        print(f"{value * 1e15:6.0f}  " + "  ".join(f"{row[c][0]:6.2f} {row[c][1]:6.2f}  "
                                                 for c in CORNERS) + f"  {worst:6.2f}")
        if best is None or worst > best[1]:
            best = (value, worst)
    progress(f"best worst-corner SNDR at 30 MHz: {best[1]:.2f} dB with {best[0] * 1e15:.0f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
