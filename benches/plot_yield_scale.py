#!/usr/bin/env python3
"""Yield against offset scale plot

Runs the model bench's 1,000 instances at each of the five corners from the
parameters kept in their run folders, with every drawn offset and error
multiplied by a common factor from 0 to 1.5, and draws the share of instances
with every code (static codes, noise included, as the yield row).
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

SCRIPT = "plot_yield_scale"
SCALES = np.round(np.arange(0.0, 1.5001, 0.05), 2)
TARGET_PERCENT = 97.0
COLOURS = dict(zip(datasheet.CORNERS, ("black", "tab:red", "tab:blue", "tab:cyan", "tab:orange")))


def yield_curve(run, corner):
    """Return the model yield at each scale of the corner's instances."""
    parameters = datasheet.load_parameters(run, "model", corner)
    chain, instances = datasheet.model_instances(parameters)
    curve = []
    for scale in SCALES:
        batch = converter.stack([instance.scaled(scale) for instance in instances], chain)
        curve.append(converter.yield_percent(batch))
    return np.array(curve)


def main():
    parser = argparse.ArgumentParser(description="Plot the model's yield against the offset scale.")
    parser.add_argument("run", type=pathlib.Path, help="run folder of signoff/ditvane.toml")
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--run-label", required=True, help="commit of the run")
    arguments = parser.parse_args()
    start = time.process_time()
    title = datasheet.title_source("model", arguments.run_label)

    # Sweep the scale at each corner
    figure, axis = plt.subplots(figsize=datasheet.FIGURE_SIZE)
    for corner in datasheet.CORNERS:
        datasheet.progress(SCRIPT, f"{corner}: yield at {SCALES.size} scales")
        curve = yield_curve(arguments.run, corner)
        below = np.flatnonzero(curve < TARGET_PERCENT)
        held = SCALES[below[0] - 1] if below.size and below[0] > 0 else None
        reach = (f"{TARGET_PERCENT:.0f}% held up to {held:.2f}" if held is not None
                 else f"{TARGET_PERCENT:.0f}% not held at scale 0")
        datasheet.progress(SCRIPT, f"{corner}: {curve[SCALES == 1.0][0]:.1f}% at scale 1, {reach}; "
                           + ", ".join(f"{s:.2f} {y:.1f}%" for s, y in zip(SCALES, curve)))
        axis.plot(SCALES, curve, "o-", color=COLOURS[corner], markersize=2.5, linewidth=1.2,
                  label=corner)

    # Draw the target and the drawn sigma
    axis.axhline(TARGET_PERCENT, color="0.4", linewidth=0.8, linestyle=":")
    axis.text(1.02, TARGET_PERCENT - 5, f"{TARGET_PERCENT:.0f}%", fontsize=7, color="0.3")
    axis.axvline(1.0, color="0.6", linewidth=0.6)
    axis.set_xlim(SCALES[0], SCALES[-1])
    axis.set_ylim(-2, 102)
    axis.set_xlabel("factor on every drawn offset and error (1: the sigmas of the mismatch runs)")
    axis.set_ylabel("instances with every code (%)")
    axis.set_title(f"Yield against the offset scale, 1,000 instances a corner\n{title}",
                   fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    datasheet.save(figure, arguments.png, SCRIPT)
    datasheet.progress(SCRIPT, f"took {time.process_time() - start:.1f} CPU seconds")


if __name__ == "__main__":
    try:
        main()
    except datasheet.ERRORS as error:
        sys.exit(f"{SCRIPT}: error: {error}")
