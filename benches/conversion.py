#!/usr/bin/env python3
"""Conversion ramp with the model agreement"""

import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import agreement  # noqa: E402
import command_deck  # noqa: E402
import decode_conversion  # noqa: E402
import measure  # noqa: E402

DECK = ROOT / "benches" / "conversion.sp"

# Sample k is taken at the clock input's rising edge FIRST_EDGE + k PERIOD
FIRST_EDGE = 25e-9
PERIOD = 10e-9


def progress(text):
    command_deck.progress("conversion", text)


def model_latch_inputs(header_path, netlist_path, folder, vin, slope):
    """Return the nominal model's latch inputs (16 rows) at the sampled inputs.

    The model takes its parameters from its own block simulations at the corner
    (benches/characterise.py), run in folder.
    """
    from benches.characterise import characterise
    from model.converter import latch_inputs, nominal_instance

    parameters = characterise(header_path, netlist_path, str(folder))
    instance = nominal_instance(parameters)
    return latch_inputs(instance, vin, slope)


def transistor_side(folder, vdd, vrefn, lsb):
    """Return the codes, figures, sampled VIN and transitions of the ramp run in folder."""
    decoded = decode_conversion.decode(folder, vdd, FIRST_EDGE, PERIOD)
    samples = decoded["samples"]

    # Sample VIN and the latch inputs just before each decision
    time, vin, clock, latch = agreement.read_latch_record(pathlib.Path(folder) / agreement.LATCH_FILE)
    instants = agreement.sampling_instants(time, clock, vdd, FIRST_EDGE, PERIOD, len(samples))
    delays = instants - (FIRST_EDGE + PERIOD * np.arange(len(samples)))
    progress(f"sampling {delays.min() * 1e12:.0f} to {delays.max() * 1e12:.0f} ps after the "
             "clock input's edges")
    vin, latch = agreement.sample_record(time, vin, latch, instants)
    transitions = agreement.locate_transitions(vin, latch, vrefn, lsb)
    for n, found in zip(agreement.TRANSITIONS, transitions):
        progress(f"transition {n:2d} on transistors at {found:7.3f} LSB, {found - n:+.3f} LSB off")

    # Compare each code with the code that the transitions imply
    position = (vin - vrefn) / lsb
    wrong = agreement.code_mismatches(samples, position, transitions)
    implied = agreement.implied_codes(position, transitions)
    for k in wrong:
        progress(f"sample {k} at {position[k]:.3f} LSB reads code {samples[k]}, "
                 f"its transitions imply {implied[k]}")
    return decoded, vin, instants, transitions, wrong


def analyse(folder, vdd, vrefn, vrefp, model):
    """Print the figures of the ramp run in folder; model(vin, slope) gives the model's latch inputs."""
    lsb = (vrefp - vrefn) / 64
    decoded, vin, instants, transistors, wrong = transistor_side(folder, vdd, vrefn, lsb)
    print(f"missing_codes = {decoded['missing_codes']}")
    print(f"max_error_lsb = {decoded['max_error_lsb']}")
    print(f"power_mw = {decoded['power_mw']:.6g}")
    print(f"code_mismatches = {len(wrong)}")
    sys.stdout.flush()

    # Run the model on the same samples, delayed as the ramp's slope delays them
    slope = float((vin[-1] - vin[0]) / (instants[-1] - instants[0]))
    progress(f"model on {vin.size} samples, ramp slope {slope:.4g} V/s")
    model_latch = model(vin, slope)
    model_transitions = agreement.locate_transitions(vin, model_latch, vrefn, lsb)
    for n, ours, theirs in zip(agreement.TRANSITIONS, transistors, model_transitions):
        progress(f"transition {n:2d} on the model {theirs - ours:+.3f} LSB from the transistors'")
    print(f"rms_lsb = {agreement.rms_lsb(model_transitions, transistors):.4f}")


def main():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
             "SIGNOFF_VREFN", "SIGNOFF_VREFP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        progress(f"error: {', '.join(missing)} not set")
        return 2
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vrefn = float(os.environ["SIGNOFF_VREFN"])
    vrefp = float(os.environ["SIGNOFF_VREFP"])

    def model(vin, slope):
        model_folder = folder / "model"
        model_folder.mkdir(exist_ok=True)
        return model_latch_inputs(header, netlist, model_folder, vin, slope)

    try:
        # Run the ramp on transistors
        deck = folder / "conversion.sp"
        command_deck.write_deck(DECK, header, netlist, deck)
        progress(f"running {deck}")
        command_deck.run_deck(deck, folder, folder / "conversion.log")
        analyse(folder, vdd, vrefn, vrefp, model)
    except measure.MeasurementError as error:
        progress(f"error: {error}")
        return 1
    except Exception as error:
        # Fail on anything the model side raises, a missing module included
        progress(f"error: {type(error).__name__}: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
