#!/usr/bin/env python3
"""Ring crossings of a sine, model against transistors"""

import math
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import agreement  # noqa: E402
import command_deck  # noqa: E402
import measure  # noqa: E402

DECK = ROOT / "benches" / "sine_crossings.sp"

# The sine of benches/sine_crossings.sp: 30 MHz, 31.5 LSB about mid-range, minima
# at 5 ns and every period after. One period more of lead-in lets the run settle
# from its operating point; two periods are compared.
FREQUENCY = 30e6
AMPLITUDE_LSB = 31.5
FIRST_MINIMUM = 5e-9
PHASE = -math.pi / 2 - 2 * math.pi * FREQUENCY * FIRST_MINIMUM
LEAD_IN = FIRST_MINIMUM + 1 / FREQUENCY
PERIODS = 2

# The recorded source must follow the sine above within this
SOURCE_TOLERANCE = 20e-6

# Sample the model's response every 2 ps
MODEL_STEP = 2e-12


def progress(text):
    command_deck.progress("sine_crossings", text)


def sine(vrefn, vrefp):
    """Return the offset and amplitude of the sine, in V."""
    lsb = (vrefp - vrefn) / 64
    return (vrefn + vrefp) / 2, AMPLITUDE_LSB * lsb


def window():
    """Return the start and end of the compared two periods."""
    return LEAD_IN, LEAD_IN + PERIODS / FREQUENCY


def model_ring_signals(header_path, netlist_path, folder, offset, amplitude, times):
    """Return the nominal model's ring signals S_s (16 rows) at times for the sine.

    The model takes its parameters from its own block simulations at the corner
    (benches/characterise.py), run in folder.
    """
    from benches.characterise import characterise
    from model.converter import nominal_instance, sine_response

    parameters = characterise(header_path, netlist_path, str(folder))
    instance = nominal_instance(parameters)
    return sine_response(instance, FREQUENCY, amplitude, offset, PHASE, times, stage="ring")


def transistor_crossings(folder, vrefn, vrefp):
    """Return the labelled ring crossings of the sine run in folder."""
    offset, amplitude = sine(vrefn, vrefp)
    time, source, ring = agreement.read_ring_record(pathlib.Path(folder) / agreement.RING_FILE)

    # Check that the deck's source is the sine that labels the crossings
    expected, _ = agreement.sine_input(time, offset, amplitude, FREQUENCY, PHASE)
    deviation = float(np.max(np.abs(source - expected)))
    if deviation > SOURCE_TOLERANCE:
        raise agreement.AgreementError(f"the deck's source departs from the bench's sine by "
                                       f"{deviation * 1e3:.3f} mV")
    lsb = (vrefp - vrefn) / 64
    return agreement.label_crossings(time, ring, window(), offset, amplitude, FREQUENCY, PHASE,
                                     vrefn, lsb)


def analyse(folder, vrefn, vrefp, model):
    """Print rms_lsb of the sine run in folder; model(offset, amplitude, times) gives S_s."""
    offset, amplitude = sine(vrefn, vrefp)
    lsb = (vrefp - vrefn) / 64
    transistors = transistor_crossings(folder, vrefn, vrefp)
    progress(f"{len(transistors)} crossings on transistors")

    # Sample the model over the same two periods and the margins for its lag
    start, stop = window()
    first, last = start - agreement.LAG_LIMIT, stop + agreement.LAG_LIMIT
    times = np.linspace(first, last, int(round((last - first) / MODEL_STEP)) + 1)
    ring = np.asarray(model(offset, amplitude, times), dtype=float)
    model_crossings = agreement.label_crossings(times, ring, (start, stop), offset, amplitude,
                                                FREQUENCY, PHASE, vrefn, lsb)
    progress(f"{len(model_crossings)} crossings on the model")

    # Compare the transitions that the sine passes at speed
    # Near its extremes the sine grazes transitions 1 and 63 and the range ends (agreement.COMPARED).
    transistors, beyond_transistors = agreement.keep_transitions(transistors)
    model_crossings, beyond_model = agreement.keep_transitions(model_crossings)
    for name, beyond in (("transistors", beyond_transistors), ("model", beyond_model)):
        if beyond:
            progress(f"{len(beyond)} crossings beyond transitions {agreement.COMPARED[0]} to "
                     f"{agreement.COMPARED[1]} left out on the {name}: {beyond[:8]}")
    for label in sorted(set(transistors) & set(model_crossings)):
        n, direction, turn, occurrence = label
        difference = model_crossings[label] - transistors[label]
        progress(f"n {n:2d} {direction:4s} half period {turn} crossing {occurrence}  transistors "
                 f"{transistors[label] * 1e9:8.4f} ns  model {difference * 1e12:+7.1f} ps")
    rms = agreement.compare_crossings(model_crossings, transistors, offset, amplitude,
                                      FREQUENCY, PHASE, lsb)
    print(f"rms_lsb = {rms:.4f}")


def main():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VREFN", "SIGNOFF_VREFP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        progress(f"error: {', '.join(missing)} not set")
        return 2
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vrefn = float(os.environ["SIGNOFF_VREFN"])
    vrefp = float(os.environ["SIGNOFF_VREFP"])

    def model(offset, amplitude, times):
        model_folder = folder / "model"
        model_folder.mkdir(exist_ok=True)
        return model_ring_signals(header, netlist, model_folder, offset, amplitude, times)

    try:
        # Run the sine on transistors
        deck = folder / "sine_crossings.sp"
        command_deck.write_deck(DECK, header, netlist, deck)
        progress(f"running {deck}")
        command_deck.run_deck(deck, folder, folder / "sine_crossings.log")
        analyse(folder, vrefn, vrefp, model)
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
