"""Datasheet plot measurements

Shared by the plot scripts of the datasheet: the run folder of a finished
signoff run of signoff/ditvane.toml, the model's instances as the model bench
draws them, and the static measurements of those instances (transitions, DNL,
INL, the median instance).
"""

import io
import math
import pathlib
import re
import sys

import numpy as np
from PIL import Image, PngImagePlugin

BENCHES = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES.parent))
sys.path.insert(1, str(BENCHES))

from model import converter, encoder  # noqa: E402
from model.parameters import ParameterError  # noqa: E402
from model_parameters import load  # noqa: E402
import model_monte_carlo  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
SLOW_CORNERS = ("ss_hot", "ss_cold")
TRANSITIONS = encoder.TOP_CODE          # transitions 1 to 63
GRID_CODES = encoder.TOP_CODE + 2       # the static grid spans 66 LSB
PNG_LIMIT_BYTES = 80_000
FIGURE_SIZE = (6.0, 4.5)                # inches at 100 dpi: 600 px wide
DPI = 100
PALETTE_COLOURS = 128


class DatasheetError(Exception):
    """A run folder, a figure or an input cannot give a trustworthy plot."""


# Errors that end a plot script with one line
ERRORS = (DatasheetError, converter.ModelError, ParameterError)


def progress(script, text):
    """Print a progress line on stderr; it never holds ' = '."""
    print(f"{script}: {text}".replace(" = ", " is "), file=sys.stderr, flush=True)


# Run folder

def bench_folder(run, bench, corner):
    """Return the folder of one bench at one corner of a finished run."""
    folder = pathlib.Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such run folder")
    return folder


def run_figure(run, bench, corner, name):
    """Return a figure that a command bench printed as 'name = number' in its log."""
    path = bench_folder(run, bench, corner) / "command.log"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such log")
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", path.read_text(), flags=re.MULTILINE)
    if len(found) != 1:
        raise DatasheetError(f"{path}: {len(found)} lines of {name}, one expected")
    try:
        value = float(found[0])
    except ValueError:
        raise DatasheetError(f"{path}: {name} reads {found[0]!r}, not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{path}: {name} is not finite")
    return value


def worst_slow_corner(run):
    """Return the slow corner whose model yield is least in the run."""
    yields = {corner: run_figure(run, "model", corner, "yield_pct") for corner in SLOW_CORNERS}
    return min(SLOW_CORNERS, key=lambda corner: yields[corner])


def load_parameters(run, bench, corner):
    """Return the model parameters that a model bench kept in its run folder."""
    path = bench_folder(run, bench, corner) / "parameters.json"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such parameter file")
    return load(str(path), mismatch=(bench == "model"))


# Model instances

def model_instances(parameters):
    """Return the chain and the instances of the model bench: its count and seed."""
    chain = converter.Chain(parameters)
    instances = converter.draw_instances(parameters, model_monte_carlo.INSTANCES,
                                         model_monte_carlo.SEED)
    return chain, instances


def median_instance(values):
    """Return the index of the instance whose value is the median.

    With an even count, the lower of the two middle values is taken, so the
    instance is one of the two whose mean the model bench prints. Equal values
    keep their order.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 1:
        raise DatasheetError("the median instance needs a list of one value or more")
    if not np.all(np.isfinite(values)):
        raise DatasheetError("a value is not finite")
    order = np.argsort(values, kind="stable")
    return int(order[(values.size - 1) // 2])


def coherent_bin(frequency_hz, record=converter.RECORD, sample_rate_hz=converter.SAMPLE_RATE_HZ):
    """Return the odd FFT bin nearest frequency_hz, below Nyquist.

    An odd bin is prime to a record of a power of two, so the record visits every
    phase of the sine once.
    """
    if not record > 4 or record % 2:
        raise DatasheetError(f"record {record} must be even and above 4")
    exact = frequency_hz * record / sample_rate_hz
    if not 0 < exact <= record / 2:
        raise DatasheetError(f"{frequency_hz} Hz lies outside 0 to Nyquist")

    # Round to the nearest odd bin, upwards on a tie, and stay below Nyquist
    sine_bin = 2 * math.floor((exact - 1) / 2 + 0.5) + 1
    return min(sine_bin, record // 2 - 1)


# Static linearity

def transitions_from_codes(codes, points_per_code):
    """Return the code transitions 1 to 63 of each instance, LSB above VREFN, shape (B, 63).

    codes (B, G) are static codes on the model's grid (converter.code_grid): G points
    from VREFN - 0.5 LSB to VREFP + 0.5 LSB, points_per_code points an LSB. Transition n
    lies where the count of points below code n ends, half a step back: the code
    density method, so a missing code gives two equal transitions.
    """
    codes = np.asarray(codes)
    if points_per_code < 1 or int(points_per_code) != points_per_code:
        raise DatasheetError(f"points_per_code must be a whole number of at least 1, not {points_per_code}")
    if codes.ndim != 2 or codes.shape[1] != GRID_CODES * points_per_code + 1:
        raise DatasheetError(f"codes of shape {codes.shape} do not fit a grid of "
                             f"{GRID_CODES * points_per_code + 1} points")
    if not np.issubdtype(codes.dtype, np.integer):
        raise DatasheetError("codes must be integers")
    if codes.min() < 0 or codes.max() > encoder.TOP_CODE:
        raise DatasheetError(f"codes run from {codes.min()} to {codes.max()}, outside 0 to 63")

    # Count the points below each code
    counts = np.stack([(codes < n).sum(axis=1) for n in range(1, TRANSITIONS + 1)], axis=1)
    return -0.5 + (counts - 0.5) / points_per_code


def dnl_inl(transitions):
    """Return DNL of codes 1 to 62 (B, 62) and INL at transitions 1 to 63 (B, 63), LSB.

    transitions (B, 63) are in LSB above VREFN. INL is a transition's distance from
    its ideal place n LSB above VREFN, positive above it; DNL is a code's width less
    one LSB, -1 for a missing code.
    """
    transitions = np.atleast_2d(np.asarray(transitions, dtype=float))
    if transitions.ndim != 2 or transitions.shape[1] != TRANSITIONS:
        raise DatasheetError(f"transitions of shape {transitions.shape}, {TRANSITIONS} a row expected")
    if not np.all(np.isfinite(transitions)):
        raise DatasheetError("a transition is not finite")
    dnl = np.diff(transitions, axis=1) - 1.0
    inl = transitions - np.arange(1, TRANSITIONS + 1)
    return dnl, inl


def worst(values):
    """Return the value of greatest magnitude, with its sign; the first on a tie."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size < 1:
        raise DatasheetError("worst needs a value")
    if not np.all(np.isfinite(values)):
        raise DatasheetError("a value is not finite")
    return float(values[np.argmax(np.abs(values))])


# Figures

def title_source(source, run_label):
    """Return the title line that names a plot's source and its run's commit."""
    if not run_label or not run_label.strip():
        raise DatasheetError("a run label (the run's commit) is needed")
    return f"{source}, run of commit {run_label.strip()}"


def save(figure, png, script):
    """Write a figure as a PNG of a 128-colour palette, naming its generator in a text
    chunk; a PNG larger than the datasheet allows is not written.

    Antialiased lines give a full-colour PNG several times the limit; a palette
    keeps the lines and text as they look at 600 px.
    """
    drawn = io.BytesIO()
    figure.savefig(drawn, dpi=DPI, format="png")
    image = Image.open(drawn).convert("RGB").quantize(colors=PALETTE_COLOURS)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", f"benches/{script}.py (make datasheet-plots)")
    packed = io.BytesIO()
    image.save(packed, format="png", optimize=True, pnginfo=info)
    size = packed.tell()
    if size > PNG_LIMIT_BYTES:
        raise DatasheetError(f"{png} would hold {size} bytes, more than {PNG_LIMIT_BYTES}")
    png = pathlib.Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    png.write_bytes(packed.getvalue())
    progress(script, f"wrote {png}, {size / 1000:.1f} kB")
