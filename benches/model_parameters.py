"""Model parameters for the model benches"""
import os
import pathlib
import sys

from model.parameters import ParameterError, Parameters


def progress(text):
    """Print a progress line; it never holds ' = ', which signoff reads as a figure."""
    print(f"model: {text}".replace(" = ", " is "), file=sys.stderr, flush=True)


def load(saved, mismatch):
    """Return the corner's parameters, from the block simulations or from a saved file.

    The block simulations run in $SIGNOFF_DIR on $SIGNOFF_HEADER and $SIGNOFF_NETLIST,
    and their parameters are kept there as parameters.json.
    """
    if saved:
        progress(f"reading the parameters from {saved}")
        parameters = Parameters.from_json(pathlib.Path(saved).read_text())
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not (folder and header and netlist):
            raise ParameterError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        from characterise import characterise
        corner = os.environ.get("SIGNOFF_CORNER", "the corner")
        progress(f"simulating the blocks at {corner}"
                 + (", mismatch runs included" if mismatch else ""))
        parameters = characterise(header, netlist, folder, mismatch=mismatch)
        pathlib.Path(folder, "parameters.json").write_text(parameters.to_json())
    parameters.check()
    if mismatch and parameters.mismatch is None:
        raise ParameterError("the parameter set holds no mismatch sigmas")
    return parameters
