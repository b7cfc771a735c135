#!/usr/bin/env python3
"""Folding signals plot

Draws the sixteen ring signals S_0 to S_15 at the fine comparators' inputs
against VIN from the DC sweep of the folders_dc bench (transistors: the
folders extracted from layout, ladder and ring from their schematics).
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
import crossings  # noqa: E402
import datasheet  # noqa: E402

SCRIPT = "plot_folding"


def main():
    parser = argparse.ArgumentParser(description="Plot the folding signals of a folders_dc run.")
    parser.add_argument("run", type=pathlib.Path, help="run folder of signoff/ditvane.toml")
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--run-label", required=True, help="commit of the run")
    arguments = parser.parse_args()
    start = time.process_time()
    title = datasheet.title_source("extracted folders, ladder and ring schematics", arguments.run_label)

    # Read the sweep and find every ring crossing as the bench does
    folder = datasheet.bench_folder(arguments.run, "folders_dc", arguments.corner)
    datasheet.progress(SCRIPT, f"reading {folder / crossings.DATA_FILE}")
    columns = crossings.read_sweep(folder / crossings.DATA_FILE)
    position = crossings.tap_position(columns)
    _, ring_rows = crossings.measure(columns)
    missing = [n for _, n, shift in ring_rows if shift is None]
    if missing:
        raise datasheet.DatasheetError(f"ring crossings missing at n {missing}")
    shift = datasheet.worst([shift for _, _, shift in ring_rows])
    signals = np.array([crossings.ring_signal(columns, s) for s in range(crossings.SIGNALS)])
    inside = (position >= 0) & (position <= 64)
    peak = np.abs(signals[:, inside]).max() * 1e3
    datasheet.progress(SCRIPT, f"signals peak at {peak:.1f} mV inside the range, "
                       f"worst ring crossing {shift:+.3f} LSB from its transition")

    # Draw the folder nodes in colour, the interpolated signals in grey
    figure, axis = plt.subplots(figsize=datasheet.FIGURE_SIZE)
    colours = ("tab:blue", "tab:orange", "tab:green", "tab:red")
    for s in range(crossings.SIGNALS):
        if s % 4:
            axis.plot(position, signals[s] * 1e3, color="0.65", linewidth=0.7,
                      label="other S_s, interpolated" if s == 1 else None)
    for j, colour in enumerate(colours):
        axis.plot(position, signals[4 * j] * 1e3, color=colour, linewidth=1.6,
                  label=f"S{4 * j}, folder {j}")
    axis.axhline(0, color="0.3", linewidth=0.6)
    axis.axvspan(position[0], 0, color="0.9")
    axis.axvspan(64, position[-1], color="0.9")
    axis.set_xlim(position[0], position[-1])
    axis.set_xticks(range(0, 65, 8))
    axis.set_xlabel("VIN in LSB above VREFN (grey: outside the range)")
    axis.set_ylabel("S_s at the comparator input (mV)")
    axis.set_title(f"Folding signals at the comparators, DC sweep at {arguments.corner}\n{title}",
                   fontsize=10)
    axis.grid(alpha=0.3)
    axis.set_ylim(-1.15 * peak, 1.5 * peak)
    axis.legend(loc="upper center", fontsize=7, ncol=3)
    figure.tight_layout()
    datasheet.save(figure, arguments.png, SCRIPT)
    datasheet.progress(SCRIPT, f"took {time.process_time() - start:.1f} CPU seconds")


if __name__ == "__main__":
    try:
        main()
    except datasheet.ERRORS + (crossings.CrossingError,) as error:
        sys.exit(f"{SCRIPT}: error: {error}")
