#!/usr/bin/env python3
"""Model instance without mismatch at one corner"""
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

from model import converter  # noqa: E402
from model_parameters import load, progress  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", help="a saved parameter file in place of the simulations")
    arguments = parser.parse_args()
    try:
        parameters = load(arguments.parameters, mismatch=False)
        start = time.process_time()
        batch = converter.stack([converter.nominal_instance(parameters)])
        figures = {}
        for name, sine_bin in converter.BINS.items():
            frequency = sine_bin * converter.SAMPLE_RATE_HZ / converter.RECORD
            progress(f"SNDR at {frequency / 1e6:.2f} MHz without mismatch, "
                     "noise, jitter and metastability kept")
            figures[f"sndr_{name}_nominal_db"] = float(converter.sndr(batch, sine_bin)[0])
            progress(f"{figures[f'sndr_{name}_nominal_db']:.2f} dB")
        progress(f"model took {time.process_time() - start:.1f} CPU seconds")
    except Exception as error:
        # Fail the bench on any error, simulation or model, with one line
        print(f"error: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
