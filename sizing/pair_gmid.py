#!/usr/bin/env python3
"""NMOS gm/ID table at the folder pair's source potentials"""
import os
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN = os.path.join(ROOT, "build", "sizing", "gmid")
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
CORNERS = {"tt": ("mos_tt", 27), "ss_hot": ("mos_ss", 85), "ss_cold": ("mos_ss", 0),
           "ff_cold": ("mos_ff", 0), "ff_hot": ("mos_ff", 85)}


def run_sweep(corner, width, length, source, drain_source=0.3):
    """Return (vgs, id) at one source potential, bulk at 0 V"""
    section, temp = CORNERS[corner]
    tag = f"{corner}_{width}_{length}_{source}"
    deck = f"""* gm/ID sweep
.lib cornerMOSlv.lib {section}
.temp {temp}
vg g 0 0.5
vs s 0 {source}
vd d 0 {source + drain_source}
x1 d g s 0 sg13_lv_nmos w={width}u l={length}u ng=1
.control
set num_threads=1
dc vg {source + 0.05} {source + 0.8} 0.002
wrdata {tag}.txt -i(vd)
quit
.endc
.end
"""
    path = os.path.join(RUN, tag + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    env = dict(os.environ, PDK="ihp-sg13g2")
    subprocess.run(["ngspice", "-b", tag + ".sp"], cwd=RUN, env=env, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    data = np.loadtxt(os.path.join(RUN, tag + ".txt"))
    return data[:, 0] - source, data[:, 1]


def main():
    os.makedirs(RUN, exist_ok=True)
    shutil.copy(os.path.join(PDK, "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), RUN)
    width = float(sys.argv[1]) if len(sys.argv) > 1 else 10.0
    lengths = [float(x) for x in sys.argv[2].split(",")] if len(sys.argv) > 2 else [0.5, 1.0]
    current = float(sys.argv[3]) if len(sys.argv) > 3 else 40e-6
    print(f"width {width} um, drain current {current * 1e6:.0f} uA")
    print("corner   l_um  vs_V  vgs_V  gm_id  vt_ish")
    for corner in CORNERS:
        for length in lengths:
            for source in (0.2, 0.45, 0.7):
                vgs, drain = run_sweep(corner, width, length, source)
                gm = np.gradient(drain, vgs)
                index = np.argmin(np.abs(drain - current))
                peak = np.argmax(gm)
                vt_ish = vgs[peak] - drain[peak] / gm[peak]
                print(f"{corner:8s} {length:4.2f}  {source:4.2f}  {vgs[index]:.3f}  "
                      f"{gm[index] / drain[index]:5.1f}  {vt_ish:.3f}")


if __name__ == "__main__":
    main()
