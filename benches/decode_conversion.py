#!/usr/bin/env python3
"""Conversion ramp decoder"""

import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import measure  # noqa: E402

SAMPLES = 128
LATENCY_CYCLES = 1


def progress(text):
    print(f"decode_conversion: {text}", file=sys.stderr, flush=True)


def parse_arguments():
    parser = argparse.ArgumentParser(description="Decode the conversion ramp in $SIGNOFF_DIR.")
    parser.add_argument("--first-edge", type=float, default=5e-9,
                        help="time of the rising edge that takes sample 0, in s (default 5e-9, "
                             "half a period after a ramp that starts at 0)")
    parser.add_argument("--period", type=float, default=10e-9, help="clock period in s")
    parser.add_argument("--vdd", type=float, default=None, help="supply in V (default $SIGNOFF_VDD)")
    return parser.parse_args()


def decode(folder, vdd, first_edge, period=10e-9):
    """Return the sample codes, missing_codes, max_error_lsb and power_mw of a ramp run.

    Reads codes.txt and supply.txt in folder; sample k is taken at the rising
    edge first_edge + k period.
    """
    folder = pathlib.Path(folder)

    # Read one code after every rising edge
    codes = measure.read_codes(folder / "codes.txt", period, first_edge=first_edge, vdd=vdd)
    needed = SAMPLES + LATENCY_CYCLES
    if len(codes) < needed:
        raise measure.MeasurementError(f"codes.txt covers {len(codes)} edges, {needed} needed")
    progress(f"read {len(codes)} edges")

    # Sample k is taken at edge k and shows after edge k + 1
    samples = codes[LATENCY_CYCLES:LATENCY_CYCLES + SAMPLES]
    ideal = [k // 2 for k in range(SAMPLES)]
    figures = measure.conversion_figures(samples, ideal)
    wrong = [k for k in range(SAMPLES) if samples[k] != ideal[k]]
    progress(f"{len(wrong)} samples off their ideal code" + (f", first at sample {wrong[0]}" if wrong else ""))

    # Average the supply over the ramp
    supply = measure.read_table(folder / "supply.txt", 4)
    ramp_start = first_edge - period / 2
    ramp_end = ramp_start + SAMPLES * period
    power = measure.power_mw(supply[:, 0], supply[:, 1:], vdd, ramp_start, ramp_end)
    progress(f"power over {ramp_start:g} s to {ramp_end:g} s")
    return {"samples": samples, "missing_codes": figures["missing_codes"],
            "max_error_lsb": figures["max_error_lsb"], "power_mw": power}


def main():
    arguments = parse_arguments()

    # Find the run folder and the supply
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasurementError("SIGNOFF_DIR is not set")
    folder = pathlib.Path(folder)
    vdd = arguments.vdd
    if vdd is None:
        if not os.environ.get("SIGNOFF_VDD"):
            raise measure.MeasurementError("SIGNOFF_VDD is not set and --vdd is not given")
        vdd = float(os.environ["SIGNOFF_VDD"])
    progress(f"reading {folder} at vdd {vdd} V, first edge {arguments.first_edge:g} s")

    result = decode(folder, vdd, arguments.first_edge, arguments.period)
    print(f"missing_codes = {result['missing_codes']}")
    print(f"max_error_lsb = {result['max_error_lsb']}")
    print(f"power_mw = {result['power_mw']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasurementError as error:
        progress(f"error: {error}")
        sys.exit(1)
