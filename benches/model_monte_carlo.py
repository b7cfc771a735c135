#!/usr/bin/env python3
"""Model Monte Carlo at one corner"""
import argparse
import os
import pathlib
import sys
import time

# Keep numpy's libraries on one thread: corners run side by side
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from model import converter  # noqa: E402
from model_parameters import load, progress  # noqa: E402

INSTANCES = 1000
SEED = 20261220
YIELD_TARGET_PERCENT = 97.0
SCALE_RESOLUTION = 0.01
OFFSET_TRANSITION = 28
OFFSET_BRACKET_LSB = 8.0


def monte_carlo(parameters):
    """Return the model's figures of 1,000 instances at the corner."""
    chain = converter.Chain(parameters)
    instances = converter.draw_instances(parameters, INSTANCES, SEED)
    batch = converter.stack(instances, chain)
    figures = {}

    # Yield from the static transitions, noise included
    progress(f"yield of {INSTANCES} instances at {converter.POINTS_PER_CODE} points a code")
    figures["yield_pct"] = converter.yield_percent(batch)
    progress(f"yield {figures['yield_pct']:.1f}%")

    # SNDR of each coherent sine
    for name, sine_bin in converter.BINS.items():
        frequency = sine_bin * converter.SAMPLE_RATE_HZ / converter.RECORD
        progress(f"SNDR at {frequency / 1e6:.2f} MHz, bin {sine_bin} of {converter.RECORD}")
        values = converter.sndr(batch, sine_bin)
        figures[f"sndr_{name}_db"] = converter.median(values)
        progress(f"median {figures[f'sndr_{name}_db']:.2f} dB, least {values.min():.2f} dB")

    # Spread of one transition, to set beside the transistor offset row
    # Where comparator 12 does not cross within the offset bench's bracket of +-8 LSB, that
    # bench gives no figure, so such instances are counted and left out here as well.
    progress(f"transition {OFFSET_TRANSITION} of every instance, without noise")
    positions = converter.transition(batch, OFFSET_TRANSITION, OFFSET_BRACKET_LSB)
    found = np.isfinite(positions)
    if not found.all():
        progress(f"{INSTANCES - found.sum()} instances have no crossing within "
                 f"{OFFSET_BRACKET_LSB:.0f} LSB of it and are left out")
    figures["offset_n28_mv"] = converter.sigma(positions[found]) * 1e3
    progress(f"sigma {figures['offset_n28_mv']:.2f} mV over {found.sum()} instances")

    # Scale the same draws until the yield holds
    progress(f"factor on every offset and error for {YIELD_TARGET_PERCENT:.0f}% yield")
    scale = converter.sigma_scale(instances, YIELD_TARGET_PERCENT, SCALE_RESOLUTION, chain)
    figures["sigma_scale_97"] = round(scale, 2)
    if figures["sigma_scale_97"] == 0:
        progress("the instances without mismatch already miss that yield")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", help="a saved parameter file in place of the simulations")
    arguments = parser.parse_args()
    try:
        parameters = load(arguments.parameters, mismatch=True)
        start = time.process_time()
        figures = monte_carlo(parameters)
        progress(f"Monte Carlo took {time.process_time() - start:.1f} CPU seconds")
    except Exception as error:
        # Fail the bench on any error, simulation or model, with one line
        print(f"error: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
