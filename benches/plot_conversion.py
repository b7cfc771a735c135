#!/usr/bin/env python3
"""Conversion ramp plot"""
import argparse
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

SAMPLES = 128
FIRST_EDGE = 25e-9
VREFN, VREFP = 0.65, 1.05


def main():
    parser = argparse.ArgumentParser(description="Plot the codes of a conversion run against the input.")
    parser.add_argument("run", type=pathlib.Path, help="run folder holding codes.txt")
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--bench", default="conversion", help="bench that made the run")
    parser.add_argument("--corner", required=True, help="corner of the run, as signoff names it")
    arguments = parser.parse_args()
    title = (f"Conversion ramp, bench {arguments.bench} at {arguments.corner}\n"
             "folders extracted from layout, every other block its schematic")

    # Read sample k after edge k + 1
    codes = measure.read_codes(arguments.run / "codes.txt", first_edge=FIRST_EDGE, vdd=arguments.vdd)
    if len(codes) < SAMPLES + 1:
        raise SystemExit(f"plot_conversion: {len(codes)} edges read, {SAMPLES + 1} needed")
    samples = codes[1:SAMPLES + 1]
    lsb = (VREFP - VREFN) / 64
    vin = [VREFN + (k + 0.5) * lsb / 2 for k in range(SAMPLES)]
    print(f"plot_conversion: {len(set(samples))} distinct codes", file=sys.stderr)

    # Draw codes and the ideal staircase
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    axis.step(vin, [k // 2 for k in range(SAMPLES)], where="mid", color="0.7", label="ideal")
    axis.plot(vin, samples, ".", markersize=4, label="transistors")
    axis.set_xlabel("VIN at the sampling edge (V)")
    axis.set_ylabel("output code")
    axis.set_title(title, fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(loc="upper left")
    figure.tight_layout()
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.png)
    print(f"plot_conversion: wrote {arguments.png}", file=sys.stderr)


if __name__ == "__main__":
    main()
