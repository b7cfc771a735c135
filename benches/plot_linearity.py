#!/usr/bin/env python3
"""DNL and INL plot of the median instance

Runs the model's 1,000 instances of one corner from the parameters that the
model bench kept in its run folder, picks the instance whose SNDR at 30 MHz is
the median, and draws its DNL and INL from its static codes (bit-true encoder,
128 points a code, no noise) with the spread of every transition over the
instances.
"""
import argparse
import pathlib
import sys
import time

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import datasheet  # noqa: E402
from datasheet import converter  # noqa: E402

SCRIPT = "plot_linearity"
MEDIAN_BIN = converter.BINS["30mhz"]


def main():
    parser = argparse.ArgumentParser(description="Plot DNL and INL of the model's median instance.")
    parser.add_argument("run", type=pathlib.Path, help="run folder of signoff/ditvane.toml")
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--corner", required=True,
                        help="corner, or worst-slow for the slow corner of least model yield in the run")
    parser.add_argument("--run-label", required=True, help="commit of the run")
    arguments = parser.parse_args()
    start = time.process_time()
    title = datasheet.title_source("model", arguments.run_label)
    corner = arguments.corner
    if corner == "worst-slow":
        corner = datasheet.worst_slow_corner(arguments.run)
        datasheet.progress(SCRIPT, f"{corner} is the slow corner of least model yield")

    # Draw the model bench's instances
    parameters = datasheet.load_parameters(arguments.run, "model", corner)
    chain, instances = datasheet.model_instances(parameters)
    batch = converter.stack(instances, chain)

    # Pick the median instance at 30 MHz
    datasheet.progress(SCRIPT, f"SNDR of {batch.count} instances in bin {MEDIAN_BIN} at {corner}")
    sndr = converter.sndr(batch, MEDIAN_BIN)
    median = datasheet.median_instance(sndr)
    datasheet.progress(SCRIPT, f"instance {median} at {sndr[median]:.2f} dB "
                       f"(median of all {converter.median(sndr):.2f} dB)")

    # Find every instance's transitions from its static codes
    codes, _ = converter.grid_codes(batch)
    transitions = datasheet.transitions_from_codes(codes, converter.POINTS_PER_CODE)
    dnl, inl = datasheet.dnl_inl(transitions[median])
    dnl, inl = dnl[0], inl[0]
    spread = np.array([converter.sigma(transitions[:, n]) for n in range(datasheet.TRANSITIONS)])
    missing = int((~converter.present_codes(codes[median])).sum())
    datasheet.progress(SCRIPT, f"median instance: worst DNL {datasheet.worst(dnl):+.2f} LSB, "
                       f"worst INL {datasheet.worst(inl):+.2f} LSB, {missing} missing codes")
    datasheet.progress(SCRIPT, f"transition sigma {spread.min():.2f} to {spread.max():.2f} LSB, "
                       f"{spread[27]:.2f} LSB at n 28 ({spread[27] * parameters.corner.lsb * 1e3:.2f} mV)")

    # Draw DNL above, INL and the spread below
    figure, (top, bottom) = plt.subplots(2, 1, figsize=datasheet.FIGURE_SIZE, sharex=True)
    codes_axis = np.arange(1, datasheet.TRANSITIONS)
    top.bar(codes_axis, dnl, width=0.7, color="tab:blue")
    top.axhline(-1, color="tab:red", linewidth=0.6, linestyle=":")
    top.set_ylabel("DNL (LSB)")
    top.set_title(f"DNL and INL of the median instance at {corner}, static\n{title}", fontsize=10)
    n = np.arange(1, datasheet.TRANSITIONS + 1)
    bottom.fill_between(n, -spread, spread, color="0.8", step="mid",
                        label=f"\u00b11 sigma of each transition, {batch.count} instances")
    bottom.plot(n, inl, ".-", color="tab:blue", markersize=3, linewidth=0.8,
                label=f"median instance at 30 MHz ({sndr[median]:.1f} dB)")
    bottom.set_xlabel("code (DNL) or transition n (INL)")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlim(0, datasheet.TRANSITIONS + 1)
    bottom.set_xticks(range(0, 65, 8))
    low, high = min(-spread.max(), inl.min()), max(spread.max(), inl.max())
    bottom.set_ylim(low - 0.3, high + 0.45 * (high - low))
    bottom.legend(loc="upper center", fontsize=7, ncol=2)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    datasheet.save(figure, arguments.png, SCRIPT)
    datasheet.progress(SCRIPT, f"took {time.process_time() - start:.1f} CPU seconds")


if __name__ == "__main__":
    try:
        main()
    except datasheet.ERRORS as error:
        sys.exit(f"{SCRIPT}: error: {error}")
