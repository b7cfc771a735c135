#!/usr/bin/env python3
# gm/ID tables of the thin-oxide devices
"""Sweeps sg13_lv_nmos and sg13_lv_pmos in ngspice at every corner and writes
gm/ID, current density, threshold, saturation voltage and capacitances per um
of width to build/sizing/gmid_CORNER.csv, then prints the design points."""
import argparse
import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

LENGTHS_UM = [0.13, 0.25, 0.5, 1.0, 2.0, 4.0]
WIDTH_UM = 10.0
VDS = 0.4
QUANTITIES = ["id", "gm", "gds", "cgg", "cdd", "cjd", "cgdol", "vth", "vdss"]


def sweep(corner, device, length):
    """One VGS sweep of one device; returns rows of per-um figures."""
    sign = 1 if device == "nmos" else -1
    name = f"n.xm.nsg13_lv_{device}"

    # Bias the drain at VDS, source and bulk at ground
    deck = f"""gmid {device} l={length}u
{kit.header(corner)}
vd d 0 {sign * VDS}
vg g 0 0
xm d g 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length}u ng=1
.control
set num_threads=1
save {' '.join(f'@{name}[{q}]' for q in QUANTITIES if q != 'id')} i(vd) v(g)
dc vg 0 {sign * 1.0} {sign * 0.01}
let idrain = abs(i(vd))
set wr_singlescale
set wr_vecnames
wrdata table.txt v(g) idrain {' '.join(f'@{name}[{q}]' for q in QUANTITIES if q != 'id')}
.endc
.end
"""
    folder = Path("build/sizing/run") / f"{corner}_{device}_{length}"
    kit.run(deck, folder)
    text = (folder / "table.txt").read_text()
    rows = kit.columns(text, 2 + len(QUANTITIES))
    rows = [row[1:] for row in rows]
    table = []
    for vgs, ident, gm, gds, cgg, cdd, cjd, cgdol, vth, vdss in rows:
        if ident <= 0:
            continue
        table.append({
            "corner": corner, "device": device, "l_um": length,
            "vgs": abs(vgs), "id_per_um": ident / WIDTH_UM, "gm_id": gm / ident,
            "gds_id": gds / ident, "cgg_per_um": cgg / WIDTH_UM,
            "cdrain_per_um": (abs(cdd) + cjd + cgdol) / WIDTH_UM,
            "vth": abs(vth), "vdsat": abs(vdss),
            "ft_ghz": gm / (2 * np.pi * cgg) / 1e9 if cgg > 0 else 0.0,
        })
    return table


def design_point(table, target):
    """Interpolate the row where gm/ID falls to the target."""
    rows = [r for r in table if r["vgs"] > 0.05]
    gm_id = np.array([r["gm_id"] for r in rows])
    if gm_id.max() < target:
        return None
    # gm/ID falls with VGS above weak inversion
    peak = int(np.argmax(gm_id))
    above = [r for r in rows[peak:]]
    for first, second in zip(above, above[1:]):
        if first["gm_id"] >= target > second["gm_id"]:
            share = (first["gm_id"] - target) / (first["gm_id"] - second["gm_id"])
            return {key: first[key] + share * (second[key] - first[key])
                    for key in ("vgs", "id_per_um", "cgg_per_um", "cdrain_per_um", "vdsat", "ft_ghz")}
    return None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="*", default=list(kit.CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    Path("build/sizing").mkdir(parents=True, exist_ok=True)

    # Sweep every corner, device and length
    jobs = [(c, d, l) for c in args.corners for d in ("nmos", "pmos") for l in LENGTHS_UM]
    print(f"gmid: {len(jobs)} sweeps on {args.jobs} threads", file=sys.stderr)
    with ThreadPoolExecutor(args.jobs) as pool:
        tables = list(pool.map(lambda job: sweep(*job), jobs))

    # Write one table a corner
    for corner in args.corners:
        rows = [r for t in tables for r in t if r["corner"] == corner]
        path = Path(f"build/sizing/gmid_{corner}.csv")
        with path.open("w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
            writer.writeheader()
            writer.writerows(rows)
        print(f"gmid: wrote {path}", file=sys.stderr)

    # Print the design points
    print("corner   dev  l_um  gm/ID  vgs_V  uA/um   cgg_fF/um  cdrain_fF/um  vdsat_V  fT_GHz")
    for (corner, device, length), table in zip(jobs, tables):
        for target in (24, 20, 15, 10):
            point = design_point(table, target)
            if point is None:
                continue
            print(f"{corner:8s} {device:4s} {length:5.2f} {target:5d}  {point['vgs']:.3f}  "
                  f"{point['id_per_um'] * 1e6:7.3f}  {point['cgg_per_um'] * 1e15:8.3f}  "
                  f"{point['cdrain_per_um'] * 1e15:10.3f}  {point['vdsat']:.3f}  {point['ft_ghz']:7.2f}")


if __name__ == "__main__":
    main()
