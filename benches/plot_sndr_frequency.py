#!/usr/bin/env python3
"""SNDR against input frequency plot

Runs the model at each of the five corners from the parameters that the model
benches kept in their run folders: the median instance of the model bench's
1,000 (by SNDR at 30 MHz) and the instance without mismatch (model_nominal's
parameters), on coherent sines at -0.5 dBFS from 2 MHz to Nyquist.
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

SCRIPT = "plot_sndr_frequency"
MEDIAN_BIN = converter.BINS["30mhz"]
FREQUENCIES_MHZ = (2, 5, 10, 15, 20, 25, 30, 35, 40, 45, 49, 50)
LIMIT_DB = 33.0
COLOURS = dict(zip(datasheet.CORNERS, ("black", "tab:red", "tab:blue", "tab:cyan", "tab:orange")))


def corner_curves(run, corner, bins):
    """Return the SNDR of the median instance and of the instance without mismatch at bins."""
    parameters = datasheet.load_parameters(run, "model", corner)
    chain, instances = datasheet.model_instances(parameters)
    sndr = converter.sndr(converter.stack(instances, chain), MEDIAN_BIN)
    median = datasheet.median_instance(sndr)
    datasheet.progress(SCRIPT, f"{corner}: instance {median} at {sndr[median]:.2f} dB in bin {MEDIAN_BIN}")
    median_batch = converter.stack([instances[median]], chain)
    nominal = datasheet.load_parameters(run, "model_nominal", corner)
    nominal_batch = converter.stack([converter.nominal_instance(nominal)])
    curves = np.array([[converter.sndr(batch, sine_bin)[0] for sine_bin in bins]
                       for batch in (median_batch, nominal_batch)])
    return curves


def main():
    parser = argparse.ArgumentParser(description="Plot the model's SNDR against input frequency.")
    parser.add_argument("run", type=pathlib.Path, help="run folder of signoff/ditvane.toml")
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--run-label", required=True, help="commit of the run")
    arguments = parser.parse_args()
    start = time.process_time()
    title = datasheet.title_source("model", arguments.run_label)

    # Place each sine in an odd bin of the record
    bins = [datasheet.coherent_bin(f * 1e6) for f in FREQUENCIES_MHZ]
    frequencies = np.array(bins) * converter.SAMPLE_RATE_HZ / converter.RECORD / 1e6

    # Run both instances at each corner
    figure, axis = plt.subplots(figsize=datasheet.FIGURE_SIZE)
    least = LIMIT_DB
    for corner in datasheet.CORNERS:
        median, nominal = corner_curves(arguments.run, corner, bins)
        datasheet.progress(SCRIPT, f"{corner}: median instance " + ", ".join(
            f"{f:.1f} MHz {v:.1f} dB" for f, v in zip(frequencies, median)))
        datasheet.progress(SCRIPT, f"{corner}: without mismatch " + ", ".join(
            f"{f:.1f} MHz {v:.1f} dB" for f, v in zip(frequencies, nominal)))
        axis.plot(frequencies, median, "o-", color=COLOURS[corner], markersize=3, linewidth=1.2,
                  label=corner)
        axis.plot(frequencies, nominal, "--", color=COLOURS[corner], linewidth=1.0)
        least = min(least, median.min())

    # Draw the limit and the axes
    axis.axhline(LIMIT_DB, color="0.4", linewidth=0.8, linestyle=":")
    axis.text(1, LIMIT_DB + 0.3, f"{LIMIT_DB:.0f} dB", fontsize=7, color="0.3")
    axis.set_xlim(0, 51)
    axis.set_xlabel(f"input frequency (MHz), {converter.RECORD} samples at 100 MS/s, "
                    f"{converter.LEVEL_DBFS} dBFS")
    axis.set_ylabel("SNDR (dB)")
    axis.set_title(f"SNDR against input frequency at the five corners\n{title}", fontsize=10)
    axis.grid(alpha=0.3)
    axis.plot([], [], "o-", color="0.5", markersize=3, label="median instance")
    axis.plot([], [], "--", color="0.5", label="without mismatch")
    axis.set_ylim(least - 6, None)
    axis.legend(loc="lower left", fontsize=7, ncol=4)
    figure.tight_layout()
    datasheet.save(figure, arguments.png, SCRIPT)
    datasheet.progress(SCRIPT, f"took {time.process_time() - start:.1f} CPU seconds")


if __name__ == "__main__":
    try:
        main()
    except datasheet.ERRORS as error:
        sys.exit(f"{SCRIPT}: error: {error}")
