#!/usr/bin/env python3
"""Cascode tail current against its VDS at the corners"""
import os
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN = os.path.join(ROOT, "build", "sizing", "tail")
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
CORNERS = {"tt": ("mos_tt", 27), "ss_hot": ("mos_ss", 85), "ss_cold": ("mos_ss", 0),
           "ff_cold": ("mos_ff", 0), "ff_hot": ("mos_ff", 85)}


def sweep(corner, diode, cascode):
    section, temp = CORNERS[corner]
    deck = f"""* tail sweep
.lib cornerMOSlv.lib {section}
.temp {temp}
ib 0 vbn 20u
xd vbn vbn 0 0 sg13_lv_nmos w=8u l=2u ng=2
ic 0 vbc 10u
xdc vbc vbc 0 0 sg13_lv_nmos {diode}
vd d 0 0.5
xb x vbn 0 0 sg13_lv_nmos w=32u l=2u ng=4
xc d vbc x 0 sg13_lv_nmos {cascode}
.control
set num_threads=1
dc vd 0.05 0.95 0.005
wrdata {corner}.txt -i(vd) v(x) v(vbc) v(vbn)
quit
.endc
.end
"""
    with open(os.path.join(RUN, corner + ".sp"), "w") as handle:
        handle.write(deck)
    subprocess.run(["ngspice", "-b", corner + ".sp"], cwd=RUN, env=dict(os.environ, PDK="ihp-sg13g2"),
                   check=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    data = np.loadtxt(os.path.join(RUN, corner + ".txt"))
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7]


def main():
    os.makedirs(RUN, exist_ok=True)
    shutil.copy(os.path.join(PDK, "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), RUN)
    diode = sys.argv[1] if len(sys.argv) > 1 else "w=1u l=2u"
    cascode = sys.argv[2] if len(sys.argv) > 2 else "w=16u l=0.5u ng=2"
    print(f"vbc diode {diode}, cascode {cascode}, bottom w=32u l=2u")
    print("corner   vbn    vbc    vx(0.5)  i(0.9)uA  change 0.20-0.9  0.25-0.9  0.30-0.9")
    for corner in CORNERS:
        vds, current, node, vbc, vbn = sweep(corner, diode, cascode)
        at = lambda v: current[np.argmin(np.abs(vds - v))]
        changes = [100 * (at(0.9) - at(v)) / at(0.9) for v in (0.2, 0.25, 0.3)]
        print(f"{corner:8s} {vbn[0]:.3f}  {vbc[0]:.3f}  {node[np.argmin(np.abs(vds - 0.5))]:.3f}    "
              f"{1e6 * at(0.9):6.2f}   " + "  ".join(f"{c:7.2f}%" for c in changes))


if __name__ == "__main__":
    main()
