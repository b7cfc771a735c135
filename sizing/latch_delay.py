#!/usr/bin/env python3
"""Latch delay against input overdrive"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
OUTPUT = ROOT / "build" / "sizing"

CORNERS = {
    "tt": ("mos_tt", "res_typ", 1.20, 27),
    "ss_hot": ("mos_ss", "res_wcs", 1.08, 85),
    "ss_cold": ("mos_ss", "res_wcs", 1.08, 0),
    "ff_cold": ("mos_ff", "res_bcs", 1.32, 0),
    "ff_hot": ("mos_ff", "res_bcs", 1.32, 85),
}

# Differential overdrives at the comparator input, volts
OVERDRIVES = [10e-3, 3e-3, 1e-3, 300e-6, 100e-6, 30e-6, 10e-6]

# Overdrives at or below this are taken to be in pure regeneration
FIT_BELOW = 1e-3

PERIOD = 10e-9
COMMON_MODE = 0.9


def input_waveform(sign):
    """Return PWL points: each overdrive twice, with alternating sign, so every sample flips."""
    points = [(0.0, COMMON_MODE)]
    previous = COMMON_MODE

    # Lead with a large negative sample so that the first measured one flips the outputs
    samples = [-OVERDRIVES[0]]
    for overdrive in OVERDRIVES:
        samples += [overdrive, -overdrive]
    for k, difference in enumerate(samples):
        value = COMMON_MODE + sign * difference / 2
        start = k * PERIOD + 0.5e-9
        points += [(start, previous), (start + 0.2e-9, value)]
        previous = value
    return samples, " ".join(f"{t * 1e9:.3f}n {v:.7f}" for t, v in points)


def deck(corner):
    mos, res, vdd, temp = CORNERS[corner]
    samples, positive = input_waveform(+1)
    _, negative = input_waveform(-1)
    stop = (len(samples) + 0.5) * PERIOD
    lines = [
        "* Latch delay sweep",
        f".lib cornerMOSlv.lib {mos}",
        f".lib cornerRES.lib {res}",
        f".include {ROOT / 'spice' / 'bias.spice'}",
        f".include {ROOT / 'spice' / 'comparator.spice'}",
        f".temp {temp}",
        ".options method=gear reltol=1e-5 abstol=1e-13 vntol=1e-8",
        f"vsupply vdd 0 {vdd}",
        "ibias vdd ibias 20u",
        "xbias ibias vbn vdd 0 bias",
        f"vclock clocksource 0 pulse(0 {vdd} 4.975n 50p 50p 4.95n 10n)",
        "rclock clocksource clk 50",
        f"vinp sourcep 0 pwl({positive})",
        f"vinn sourcen 0 pwl({negative})",
    ]
    for name in ("", "left", "right"):
        lines += [
            f"rsourcep{name} sourcep inp{name} 1k",
            f"rsourcen{name} sourcen inn{name} 1k",
            f"x{name or 'dut'} inp{name} inn{name} clk outp{name} outn{name} "
            f"pop{name} pon{name} vbn vdd 0 comparator",
            f"cloadp{name} outp{name} 0 5f",
            f"cloadn{name} outn{name} 0 5f",
        ]
    lines += [
        "xringpl popleft pop 0 rppd w=0.5u l=19u",
        "xringnl ponleft pon 0 rppd w=0.5u l=19u",
        "xringpr pop popright 0 rppd w=0.5u l=19u",
        "xringnr pon ponright 0 rppd w=0.5u l=19u",
        ".control",
        "set num_threads=1",
        "save v(clk) v(outp) v(outn)",
        f"tran 5p {stop * 1e9:.1f}n",
        f"wrdata waveform.txt v(clk) v(outp) v(outn)",
        ".endc",
        ".end",
    ]
    return samples, vdd, "\n".join(lines) + "\n"


def crossing(time, signal, level, start):
    """Return the first time after start at which signal crosses level, or None."""
    index = np.searchsorted(time, start)
    above = signal[index:] > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if len(change) == 0:
        return None
    i = index + change[0]
    return time[i] + (level - signal[i]) * (time[i + 1] - time[i]) / (signal[i + 1] - signal[i])


def delays(time, clock, positive, negative, vdd, samples):
    """Return the clock-to-output delay of each sample, taking the later of the two outputs."""
    result = []
    for k, difference in enumerate(samples):
        if k == 0:
            continue
        edge = crossing(time, clock, vdd / 2, k * PERIOD + 4e-9)
        if edge is None:
            raise RuntimeError(f"no clock edge in sample {k}")
        rising, falling = (positive, negative) if difference > 0 else (negative, positive)
        up = crossing(time, rising, vdd / 2, edge - 0.5e-9)
        down = crossing(time, falling, vdd / 2, edge - 0.5e-9)
        if up is None or down is None or max(up, down) > edge + PERIOD / 2:
            raise RuntimeError(f"sample {k} ({difference * 1e3:+.3f} mV) did not decide")
        result.append(max(up, down) - edge)
    return np.array(result)


def fit_time_constant(overdrive, delay):
    """Fit delay = t0 - tau ln(overdrive) over the regeneration range; return tau."""
    chosen = overdrive <= FIT_BELOW
    if chosen.sum() < 3:
        raise ValueError("fewer than three overdrives in the regeneration range")
    slope, _ = np.polyfit(np.log(overdrive[chosen]), delay[chosen], 1)
    if slope >= 0:
        raise ValueError("delay does not grow as the overdrive falls")
    return -slope


def run_corner(corner):
    folder = OUTPUT / corner
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    samples, vdd, text = deck(corner)
    (folder / "latch_delay.sp").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    run = subprocess.run(["ngspice", "-b", "latch_delay.sp"], cwd=folder,
                         capture_output=True, text=True, env=environment)
    (folder / "ngspice.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not (folder / "waveform.txt").exists():
        raise RuntimeError(f"ngspice failed at {corner}; see {folder / 'ngspice.log'}")
    data = np.loadtxt(folder / "waveform.txt")
    (folder / "waveform.txt").unlink()
    time, clock, positive, negative = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    delay = delays(time, clock, positive, negative, vdd, samples)

    # Pair the two signs of each overdrive
    overdrive = np.array(OVERDRIVES)
    rise = delay[0::2]
    fall = delay[1::2]
    tau = fit_time_constant(overdrive, np.maximum(rise, fall))
    return overdrive, rise, fall, tau


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    arguments = parser.parse_args()
    OUTPUT.mkdir(parents=True, exist_ok=True)

    rows = []
    summary = []
    for corner in arguments.corners:
        print(f"latch delay: running {corner}", flush=True)
        overdrive, rise, fall, tau = run_corner(corner)
        for v, r, f in zip(overdrive, rise, fall):
            rows.append(f"{corner},{v * 1e3:.3f},{r * 1e12:.1f},{f * 1e12:.1f}")
        summary.append((corner, tau))
        print(f"latch delay: {corner} tau = {tau * 1e12:.1f} ps, gm/C = {1 / tau:.3g} /s", flush=True)

    table = OUTPUT / "latch_delay.csv"
    table.write_text("corner,overdrive_mv,delay_positive_ps,delay_negative_ps\n" + "\n".join(rows) + "\n")
    fits = OUTPUT / "latch_regeneration.csv"
    fits.write_text("corner,tau_ps,gm_over_c_per_s\n"
                    + "\n".join(f"{c},{t * 1e12:.2f},{1 / t:.4g}" for c, t in summary) + "\n")

    # Print the table
    print()
    print(f"{'corner':8} {'overdrive mV':>12} {'delay + ps':>10} {'delay - ps':>10}")
    for row in rows:
        corner, v, r, f = row.split(",")
        print(f"{corner:8} {float(v):12.3f} {float(r):10.1f} {float(f):10.1f}")
    print()
    print(f"{'corner':8} {'tau ps':>8} {'gm/C /s':>10}")
    for corner, tau in summary:
        print(f"{corner:8} {tau * 1e12:8.2f} {1 / tau:10.3g}")
    print(f"latch delay: tables in {table} and {fits}")
    return 0 if all(1 / tau > 1e10 for _, tau in summary) else 1


if __name__ == "__main__":
    sys.exit(main())
