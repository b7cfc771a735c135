#!/usr/bin/env python3
"""Model parameters from block simulations

characterise() runs short decks of benches/characterise/ at the SIGNOFF corner and returns the
model's Parameters; with mismatch it adds the mismatch runs. As the command bench it prints a
few figures; --mismatch adds the mismatch runs and --json writes the parameter set.
"""
import argparse
import math
import os
import re
import resource
import subprocess
import sys

# Keep the linear algebra on one thread: threaded OpenBLAS took 120 CPU seconds for five SVDs
# of the fold fit's size on an eight-core machine under load, against 0.05 s on one thread
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np  # noqa: E402
from scipy.optimize import least_squares  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from benches import bandwidth, measure  # noqa: E402
from model.parameters import (  # noqa: E402
    FOLDERS, PAIRS, SIGNALS, Comparator, Corner, Folders, Ladder, Mismatch, ParameterError,
    Parameters, Ring)

DECKS = os.path.join(ROOT, "benches", "characterise")
FOLDERS_NETLIST = os.path.join(ROOT, "spice", "folders.spice")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")

# Folder sweep in LSB above VREFN, and the step in volts
SWEEP_LOW_LSB = -24
SWEEP_HIGH_LSB = 88
SWEEP_STEP_V = 2e-3

# Operating point of the model's single-pair figures: folder 3's pair on T28
BIAS_LSB = 28
TAIL_NODE = "f3k1s"
PAIR_DEVICE = "xf3k1in"
PAIR_REFERENCE = "xf3k1ref"
TAIL_CASCODE = "xf3k1tc"
TAIL_BOTTOM = "xf3k1tb"
LOAD_DEVICE = "xload3p"

# Tanh fit: each centre may move this far from its tap, and a pair whose centre lies further
# than HOLD_LSB beyond the sweep is held at its tap. Widths start at 2 n UT of a pair in weak
# inversion, with n about 1.3.
FIT_MOVE_LSB = 8.0
HOLD_LSB = 6.0
SLOPE_FACTOR = 1.3
THERMAL_VOLTS_PER_KELVIN = 8.617e-5

# Crossing check of the fit, within the band in which the codes hold (0.60 V to 1.10 V)
CHECK_BAND_LSB = (-8.0, 72.0)
CHECK_TARGET_LSB = 0.05
CHECK_LIMIT_LSB = 0.1
MATCH_LSB = 1.0

# Feedforward table: VIN grid, frequency and the outputs' holding point
FEEDFORWARD_START_V = 0.60
FEEDFORWARD_STOP_V = 1.10
FEEDFORWARD_STEP_V = 5e-3
FEEDFORWARD_FREQUENCY = 30e6
FEEDFORWARD_LOW_FREQUENCY = 1e6
HOLD_AT_LSB = 32

# Slope check of the table: its real part through the folder nodes' DC impedance matrix
# against the fitted fold's slope, relative to the fold's peak slope. R_L alone is not
# enough: the ring takes about a third of each folder's current at ss_hot. Above 48 LSB the
# attenuator's RC lowers the 30 MHz transconductance of the pairs above the range.
SLOPE_CHECK_BAND_LSB = (0.0, 48.0)
SLOPE_CHECK_LIMIT = 0.10
FEEDFORWARD_NAMES = ["frequency", "vin_dc"] + [
    f"output{j}_{part}" for j in range(FOLDERS) for part in ("real", "imag")]

# Folder AC sweep and the paper's feedthrough frequency
AC_START = 1e7
AC_STOP = 1e10
FEED_FREQUENCY = 30e6

# Ring delays: group delay over the fold's frequencies
RING_DELAY_BAND = (100e6, 300e6)

# Comparator small signals
INPUT_STEP_V = 1e-3
PREAMP_AC = (1e6, 1e10)
NOISE_BAND = (1e6, 1e10)
POLE_FIT_SPAN = 3.0
POLE_SPLIT = 20.0

# Clock: the converter's rate, the buffer's noise band and its DC sweep step
CLOCK_HZ = 100e6
CLOCK_NOISE_BAND = (1e6, 1e11)
SWITCH_STEP_V = 2e-3

# Clock transient: first edge, constant input and ramp for the latch's sampling instant
EDGE_S = 1e-9
LATCH_STEP_V = 1e-3
LATCH_RAMP_V_PER_S = 1e7
RAMP_CENTRE_S = 0.2e-9
CLOCK_STOP_S = 2e-9
CLOCK_TIME_STEP = 2e-12

# Latch growth: fit between these fractions of VDD; read ratios at the upper one
GROWTH_LOW = 0.005
GROWTH_HIGH = 0.1

# Mismatch runs
PAIR_INSTANCES = 100
PREAMP_INSTANCES = 100
LATCH_INSTANCES = 40
LATCH_LEVELS_V = (-45e-3, -27e-3, -15e-3, -5e-3, 5e-3, 15e-3, 27e-3, 45e-3)
LATCH_PERIOD_S = 4e-9
LATCH_HIGH_S = 1e-9
LATCH_TIME_STEP = 50e-12
MISMATCH_LIBRARIES = ("cornermoslv.lib", "cornermoshv.lib", "cornerres.lib")
REQUIRED_LIBRARIES = ("cornermoslv.lib", "cornerres.lib")

FAULT = re.compile(r"\berror\b|aborted|timestep too small|transient op", re.IGNORECASE)
PLACEHOLDER = re.compile(r"@([A-Z][A-Z0-9_]*)@")
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class CharacteriseError(Exception):
    """A deck, a simulation or its output cannot give a parameter"""


def progress(text):
    """Report progress; figures are parsed from the same log, so never ' = '"""
    print(f"characterise: {text}", file=sys.stderr)


# Decks and simulation runs

def fill(template, values):
    """Return the template with every @NAME@ replaced; fail on a gap or an unused value"""
    used = set()

    def replace(match):
        name = match.group(1)
        if name not in values:
            raise CharacteriseError(f"deck value {name} is not given")
        used.add(name)
        return str(values[name])

    text = PLACEHOLDER.sub(replace, template)
    unused = set(values) - used
    if unused:
        raise CharacteriseError(f"deck values {sorted(unused)} have no place")
    return text


def deck_text(template_path, header_path, netlist_path, values):
    """Return title, both includes, then the template's body filled in"""
    with open(template_path) as handle:
        template = handle.read()
    title, body = template.split("\n", 1)
    return f"{title}\n.include {header_path}\n.include {netlist_path}\n{fill(body, values)}"


def check_log(log, name):
    """Raise on any simulator error line"""
    for line in log.splitlines():
        if FAULT.search(line):
            raise CharacteriseError(f"{name}: ngspice reported '{line.strip()}'")


class Simulator:
    """Writes and runs the block decks of one corner in one folder"""

    def __init__(self, folder, header_path, netlist_path):
        self.folder = os.path.abspath(folder)
        self.header_path = os.path.abspath(header_path)
        self.netlist_path = os.path.abspath(netlist_path)
        os.makedirs(self.folder, exist_ok=True)
        self.environment = dict(os.environ)

        # Load the kit's compiled models where signoff has not set an init folder
        if not self.environment.get("SPICE_USERINIT_DIR"):
            lines = ["set num_threads=1"]
            lines += [f"osdi {os.path.join(KIT, 'osdi', name)}" for name in OSDI_MODELS]
            with open(os.path.join(self.folder, ".spiceinit"), "w") as handle:
                handle.write("\n".join(lines) + "\n")

    def run(self, name, values, header_path=None):
        """Write deck NAME from its template and run it; raise on any failure"""
        text = deck_text(os.path.join(DECKS, f"{name}.sp"), header_path or self.header_path,
                         self.netlist_path, values)
        deck_path = os.path.join(self.folder, f"{name}.sp")
        log_path = os.path.join(self.folder, f"{name}.log")
        with open(deck_path, "w") as handle:
            handle.write(text)
        before = child_seconds()
        result = subprocess.run(["ngspice", "-b", deck_path], cwd=self.folder,
                                capture_output=True, text=True, env=self.environment)
        log = result.stdout + result.stderr
        with open(log_path, "w") as handle:
            handle.write(log)
        if result.returncode != 0:
            raise CharacteriseError(f"{name}: ngspice exited with {result.returncode}, "
                                    f"see {log_path}")
        check_log(log, name)
        progress(f"{name}: {child_seconds() - before:.1f} s CPU")

    def table(self, file_name, columns):
        """Read one wrdata file of the folder with the project's reader"""
        try:
            return measure.read_table(os.path.join(self.folder, file_name), columns)
        except measure.MeasurementError as error:
            raise CharacteriseError(str(error)) from None


def child_seconds():
    """CPU seconds of every finished child process"""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# Netlists and headers

def device_sizes(text, names):
    """Return 'model parameters' of the named instances of a netlist"""
    found = {}
    for line in text.splitlines():
        tokens = line.split()
        if not tokens or tokens[0].lower() not in names:
            continue
        plain = [token for token in tokens[1:] if "=" not in token]
        settings = [token for token in tokens[1:] if "=" in token]
        if len(plain) < 2 or not settings:
            raise CharacteriseError(f"instance {tokens[0]} has no model or no sizes")
        found[tokens[0].lower()] = " ".join([plain[-1]] + settings)
    missing = [name for name in names if name not in found]
    if missing:
        raise CharacteriseError(f"instances {missing} are not in the folders' netlist")
    return found


def check_netlist(text):
    """Raise unless the netlist defines the cells and keeps the pair's common-source net"""
    defined = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.I)}
    needed = {"ladder", "folders", "compensation", "interp", "comparator", "avgring", "clkbuf",
              "bias"}
    missing = needed - defined
    if missing:
        raise CharacteriseError(f"cells {sorted(missing)} are not in the netlist")
    if not re.search(rf"\b{TAIL_NODE}\b", text, re.IGNORECASE):
        raise CharacteriseError(f"the folders' netlist does not keep net {TAIL_NODE} by name")


def library_sections(path):
    """Return the lower-case section names of a model library"""
    if not os.path.isfile(path):
        raise CharacteriseError(f"model library {path} does not exist")
    with open(path) as handle:
        text = handle.read()
    names = re.findall(r"^\s*\.lib\s+(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    return {name.lower() for name in names}


def mismatch_header(text):
    """Return the header with every MOS and RES section swapped for its _mismatch twin"""
    lines = []
    swapped = set()
    for line in text.splitlines():
        tokens = line.split()
        if len(tokens) == 3 and tokens[0].lower() == ".lib":
            path = tokens[1].strip("'\"")
            section = tokens[2]
            library = os.path.basename(path).lower()
            if library in MISMATCH_LIBRARIES:
                twin = section if section.lower().endswith("_mismatch") else f"{section}_mismatch"
                if twin.lower() not in library_sections(path):
                    raise CharacteriseError(f"section {section} of {path} has no twin {twin}")
                line = f".lib {path} {twin}"
                swapped.add(library)
        lines.append(line)
    missing = [library for library in REQUIRED_LIBRARIES if library not in swapped]
    if missing:
        raise CharacteriseError(f"the header loads no section of {', '.join(missing)}")
    return "\n".join(lines) + "\n"


# Folds

def pair_map(folder):
    """Return (n, sign) of the nine pairs of a folder from the conversion map"""
    first = -2 if folder == 0 else -3
    pairs = []
    for index in range(PAIRS):
        step = first + index
        pairs.append((16 * step + 4 * folder, 1 if step % 2 == 0 else -1))
    return pairs


def fold_model(vin, centers, widths, signs, amplitude, offsets):
    """Return the four folds, shape (4, len(vin)), of the tanh sums"""
    argument = (np.asarray(vin)[None, None, :] - centers[:, :, None]) / widths[:, :, None]
    return amplitude * np.sum(signs[:, :, None] * np.tanh(argument), axis=1) + offsets[:, None]


def fit_folds(vin, folds, starts, signs, free, scales, width_guess, move):
    """Fit the tanh sums of the four folds together.

    starts are the starting centres in VIN (held pairs stay there), scales each pair's width
    factor (1/alpha on the attenuated VIN), width_guess one pair's width on VIN and move how
    far a centre may go. Held pairs take the median fitted width. Returns a dict with
    centers, widths, amplitude, offsets and rms (per fold).
    """
    vin = np.asarray(vin, dtype=float)
    folds = np.asarray(folds, dtype=float)
    starts = np.asarray(starts, dtype=float)
    signs = np.asarray(signs, dtype=float)
    free = np.asarray(free, dtype=bool)
    scales = np.asarray(scales, dtype=float)
    if folds.shape != (FOLDERS, vin.size) or starts.shape != (FOLDERS, PAIRS):
        raise CharacteriseError("fold fit: shapes of the sweep and the pairs do not match")
    if not free.any():
        raise CharacteriseError("fold fit: every pair is held")
    count = int(free.sum())
    rows = np.repeat(np.arange(FOLDERS)[:, None], PAIRS, axis=1)[free]

    def unpack(parameters, held_widths):
        centers = starts.copy()
        widths = held_widths.copy()
        centers[free] = parameters[:count]
        widths[free] = parameters[count:2 * count]
        return centers, widths, parameters[2 * count], parameters[2 * count + 1:]

    def solve(start, held_widths):
        def residual(parameters):
            centers, widths, amplitude, offsets = unpack(parameters, held_widths)
            return (fold_model(vin, centers, widths, signs, amplitude, offsets) - folds).ravel()

        def jacobian(parameters):
            centers, widths, amplitude, offsets = unpack(parameters, held_widths)
            argument = (vin[None, None, :] - centers[:, :, None]) / widths[:, :, None]
            slope = 1.0 / np.cosh(argument) ** 2
            matrix = np.zeros((FOLDERS, vin.size, parameters.size))
            pair_slope = -amplitude * signs[:, :, None] * slope / widths[:, :, None]
            matrix[rows, :, np.arange(count)] = pair_slope[free]
            matrix[rows, :, count + np.arange(count)] = (pair_slope * argument)[free]
            matrix[:, :, 2 * count] = np.sum(signs[:, :, None] * np.tanh(argument), axis=1)
            for folder in range(FOLDERS):
                matrix[folder, :, 2 * count + 1 + folder] = 1.0
            return matrix.reshape(FOLDERS * vin.size, parameters.size)

        lower = np.concatenate([starts[free] - move, 0.25 * width_guess * scales[free],
                                [1e-6], [-1.0] * FOLDERS])
        upper = np.concatenate([starts[free] + move, 4.0 * width_guess * scales[free],
                                [1.0], [1.0] * FOLDERS])
        start = np.clip(start, lower, upper)
        result = least_squares(residual, start, jac=jacobian, bounds=(lower, upper),
                               x_scale="jac", max_nfev=200)
        if result.status <= 0:
            raise CharacteriseError(f"fold fit did not converge: {result.message}")
        return result.x

    # Start from the taps, with amplitude and offsets by linear least squares
    held_widths = width_guess * scales
    widths = width_guess * scales
    argument = (vin[None, None, :] - starts[:, :, None]) / widths[:, :, None]
    shape = np.sum(signs[:, :, None] * np.tanh(argument), axis=1)
    design = np.zeros((FOLDERS * vin.size, 1 + FOLDERS))
    design[:, 0] = shape.ravel()
    for folder in range(FOLDERS):
        design[folder * vin.size:(folder + 1) * vin.size, 1 + folder] = 1.0
    linear = np.linalg.lstsq(design, folds.ravel(), rcond=None)[0]
    amplitude = abs(linear[0]) if linear[0] != 0 else 1e-3
    start = np.concatenate([starts[free], widths[free], [amplitude], linear[1:]])

    # Fit twice: the held pairs take the first pass's median width
    parameters = solve(start, held_widths)
    _, fitted, _, _ = unpack(parameters, held_widths)
    held_widths = float(np.median(fitted[free] / scales[free])) * scales
    parameters = solve(parameters, held_widths)
    centers, widths, amplitude, offsets = unpack(parameters, held_widths)
    model = fold_model(vin, centers, widths, signs, amplitude, offsets)
    rms = np.sqrt(np.mean((model - folds) ** 2, axis=1))
    return {"centers": centers, "widths": widths, "amplitude": float(amplitude),
            "offsets": offsets.copy(), "rms": rms}


def zero_crossings(position, values):
    """Return positions and directions (+1 rising) of the zero crossings, interpolated"""
    position = np.asarray(position, dtype=float)
    values = np.asarray(values, dtype=float)
    above = values > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    step = values[index + 1] - values[index]
    located = position[index] - values[index] * (position[index + 1] - position[index]) / step
    return located, np.where(above[index + 1], 1, -1)


def crossing_error(position, simulated, fitted, band):
    """Largest distance between the simulated and fitted crossings inside band.

    Every simulated crossing inside the band must have a fitted one of the same direction
    within MATCH_LSB, and every fitted crossing clear of the band's ends a simulated one;
    otherwise the two sets differ and this raises.
    """
    low, high = band
    simulated_at, simulated_way = zero_crossings(position, simulated)
    fitted_at, fitted_way = zero_crossings(position, fitted)
    worst = 0.0
    for at, way in zip(simulated_at, simulated_way):
        if not low <= at <= high:
            continue
        same = fitted_at[fitted_way == way]
        if same.size == 0 or np.min(np.abs(same - at)) > MATCH_LSB:
            raise CharacteriseError(f"the fit misses the crossing at n {at:.2f}")
        worst = max(worst, float(np.min(np.abs(same - at))))
    for at, way in zip(fitted_at, fitted_way):
        if not low + MATCH_LSB <= at <= high - MATCH_LSB:
            continue
        same = simulated_at[simulated_way == way]
        if same.size == 0 or np.min(np.abs(same - at)) > MATCH_LSB:
            raise CharacteriseError(f"the fit adds a crossing at n {at:.2f}")
    return worst


def worst_of(values):
    """Return the largest of a list of finite values"""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise CharacteriseError("no finite values to take the worst of")
    return max(values)


# Frequency and time measures

def group_delay(frequency, response, low, high):
    """Mean group delay between low and high from the unwrapped phase, in seconds"""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise CharacteriseError("group delay: frequency must rise")
    if not frequency[0] <= low < high <= frequency[-1]:
        raise CharacteriseError(f"group delay: {low:.3g} to {high:.3g} Hz is outside the sweep")
    if np.any(response == 0) or not np.all(np.isfinite(response)):
        raise CharacteriseError("group delay: response is zero or not finite")
    phase = np.unwrap(np.angle(response / response[0]))
    change = np.interp(high, frequency, phase) - np.interp(low, frequency, phase)
    return float(-change / (2 * math.pi * (high - low)))


def fit_poles(frequency, response, span=POLE_FIT_SPAN, split=POLE_SPLIT):
    """Return DC gain and one or two poles (Hz) of a low-pass response.

    Two real poles are fitted to the complex response up to span times its -3 dB frequency;
    a second pole beyond split times the first is dropped and one pole refitted.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    magnitude = np.abs(response)
    try:
        corner = bandwidth.corner_frequency(frequency, magnitude)
    except bandwidth.BandwidthError as error:
        raise CharacteriseError(f"pole fit: {error}") from None
    chosen = frequency <= span * corner
    if chosen.sum() < 4:
        raise CharacteriseError("pole fit: too few points below the fit's top")
    f = frequency[chosen]
    target = np.log(response[chosen])

    def model(parameters, poles):
        value = parameters[0] * np.ones_like(f, dtype=complex)
        for index in range(poles):
            value -= np.log(1 + 1j * f / math.exp(parameters[1 + index]))
        return value

    def residual(parameters, poles):
        difference = model(parameters, poles) - target
        # Compare phases modulo one turn
        return np.concatenate([difference.real, np.angle(np.exp(1j * difference.imag))])

    gain = math.log(magnitude[0])
    two = least_squares(residual, [gain, math.log(corner), math.log(3 * corner)], args=(2,))
    poles = sorted(math.exp(value) for value in two.x[1:])
    if poles[1] <= split * poles[0]:
        return math.exp(two.x[0]), poles
    one = least_squares(residual, [gain, math.log(corner)], args=(1,))
    return math.exp(one.x[0]), [math.exp(one.x[1])]


def noise_rms(frequency, density, low, high):
    """RMS of a noise density (V/sqrt(Hz)) between low and high, trapezoids in frequency"""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise CharacteriseError("noise: frequency must rise and density be positive")
    if not frequency[0] <= low < high <= frequency[-1] * (1 + 1e-9):
        raise CharacteriseError(f"noise: {low:.3g} to {high:.3g} Hz is outside the sweep")
    grid = np.unique(np.concatenate([[low, min(high, frequency[-1])],
                                     frequency[(frequency > low) & (frequency < high)]]))
    power = np.interp(grid, frequency, density ** 2)
    return float(math.sqrt(np.sum(np.diff(grid) * (power[1:] + power[:-1]) / 2)))


def crossing_time(time, values, level, rising=True, after=0.0):
    """First time after 'after' that values cross level, interpolated, and the slope there"""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float) - level
    above = values > 0
    index = np.nonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (time[1:] > after))[0]
    if index.size == 0:
        raise CharacteriseError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g}")
    i = index[0]
    slope = (values[i + 1] - values[i]) / (time[i + 1] - time[i])
    return float(time[i] - values[i] / slope), float(slope)


def growth_window(time, difference, low, high):
    """Indices where |difference| first rises from low to high, in one stretch"""
    size = np.abs(np.asarray(difference, dtype=float))
    start = np.nonzero(size >= low)[0]
    if start.size == 0:
        raise CharacteriseError(f"latch output never reaches {low:.3g} V")
    start = start[0]
    stop = np.nonzero(size[start:] >= high)[0]
    if stop.size == 0:
        raise CharacteriseError(f"latch output never reaches {high:.3g} V")
    stop = start + stop[0]
    if stop - start < 3:
        raise CharacteriseError("latch growth has too few points to fit")
    return start, stop


def regeneration_rate(time, difference, low, high):
    """Exponential growth rate (1/s) of |difference| while it rises from low to high"""
    time = np.asarray(time, dtype=float)
    start, stop = growth_window(time, difference, low, high)
    logarithm = np.log(np.abs(np.asarray(difference, dtype=float)[start:stop + 1]))
    rate, _ = np.polyfit(time[start:stop + 1], logarithm, 1)
    if not rate > 0:
        raise CharacteriseError(f"latch output does not grow ({rate:.3g} /s)")
    return float(rate)


def sampling_instant(time, constant, ramp, step, rate, centre, level):
    """Effective sampling instant from a constant input and a ramp through zero at centre.

    Both latches are linear while small, so at the moment the constant one reaches level the
    ratio of the two outputs is the ramp's value at the sampling instant over the step.
    """
    time = np.asarray(time, dtype=float)
    constant = np.asarray(constant, dtype=float)
    ramp = np.asarray(ramp, dtype=float)
    moment, _ = crossing_time(time, np.abs(constant), level)
    ratio = np.interp(moment, time, ramp) / np.interp(moment, time, constant)
    if not abs(ratio) < 3:
        raise CharacteriseError(f"ramp latch left its linear range (ratio {ratio:.3g})")
    return float(centre + ratio * step / rate)


def flip_points(time, differences, levels, edges, decide, level):
    """Each latch's flip point on a staircase, one level a clock edge.

    differences holds each latch's OA - OB (latches by samples). A latch's decision is the
    sign at edge + decide; it must change exactly once along the staircase. The flip point
    lies between the two levels whose decisions differ, interpolated from the two outputs at
    the first moment after the edge that either reaches level.
    """
    time = np.asarray(time, dtype=float)
    differences = np.atleast_2d(np.asarray(differences, dtype=float))
    levels = np.asarray(levels, dtype=float)
    if len(edges) != levels.size:
        raise CharacteriseError("one staircase level is needed for each clock edge")
    grid = np.linspace(0.0, decide, 401)
    points = []
    for number, difference in enumerate(differences):
        final = np.array([np.interp(edge + decide, time, difference) for edge in edges])
        if np.any(np.abs(final) < 4 * level):
            raise CharacteriseError(f"latch {number} is still undecided at the end of a phase")
        negative = final < 0
        change = np.nonzero(negative[1:] != negative[:-1])[0]
        if change.size == 0:
            raise CharacteriseError(f"latch {number} flips outside the staircase "
                                    f"{levels[0] * 1e3:.0f} to {levels[-1] * 1e3:.0f} mV")
        if change.size > 1:
            raise CharacteriseError(f"latch {number} flips {change.size} times on the staircase")
        index = change[0]
        before = np.interp(edges[index] + grid, time, difference)
        after = np.interp(edges[index + 1] + grid, time, difference)
        reached = np.nonzero(np.maximum(np.abs(before), np.abs(after)) >= level)[0]
        if reached.size == 0:
            raise CharacteriseError(f"latch {number} never leaves its small-signal range")
        moment = reached[0]
        fraction = before[moment] / (before[moment] - after[moment])
        points.append(levels[index] + (levels[index + 1] - levels[index]) * fraction)
    return np.array(points)


def spread(values, name):
    """Sample sigma of separate instances, after checking that they differ"""
    values = np.asarray(values, dtype=float)
    if values.size < 3 or not np.all(np.isfinite(values)):
        raise CharacteriseError(f"{name}: too few or unfinished instances")
    distinct = np.unique(np.round(values / (np.max(np.abs(values)) or 1.0), 9)).size
    if distinct < values.size:
        raise CharacteriseError(f"{name}: {values.size - distinct + 1} instances share one value, "
                                "so their mismatch draws are not separate")
    return float(np.std(values, ddof=1))


# Block simulations

def corner_from_environment():
    """Return the corner from the SIGNOFF variables"""
    names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VREFN", "SIGNOFF_VREFP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CharacteriseError(f"{', '.join(missing)} not set")
    try:
        return Corner(name=os.environ["SIGNOFF_CORNER"], vdd=float(os.environ["SIGNOFF_VDD"]),
                      temp=float(os.environ["SIGNOFF_TEMP"]),
                      vrefn=float(os.environ["SIGNOFF_VREFN"]),
                      vrefp=float(os.environ["SIGNOFF_VREFP"]))
    except ValueError as error:
        raise CharacteriseError(f"corner variable is not a number: {error}") from None


def folder_columns():
    """Vector names of the folder sweep, after its scale"""
    taps = [f"T{n}" for n in range(0, 65, 4)] + [f"B{n}" for n in range(4, 45, 4)]
    attenuator = [f"xfolders.a{n}" for n in range(4, 33, 4)]
    folds = [f"F{j}{side}" for j in range(FOLDERS) for side in "PN"]
    ring = [f"S{s}{side}" for s in range(SIGNALS) if s % 4 for side in "PN"]
    bias = [f"xfolders.{TAIL_NODE}", "xfolders.vbc", "VBN"]
    currents = ["etail#branch", "eload#branch", "vrefp#branch"]
    return ["VIN"] + taps + attenuator + folds + ring + bias + currents


def at_point(columns, position, point):
    """Each column interpolated at one position of the sweep"""
    return {name: float(np.interp(point, position, values)) for name, values in columns.items()}


def simulate_folders(simulator, corner, sizes):
    """DC sweep of the folders: the sweep, its positions in LSB, the values at n = 28 and
    the folder nodes' impedance matrix at mid-range"""
    lsb = corner.lsb
    names = folder_columns()
    values = {
        "VIN_MID": f"{corner.vrefn + BIAS_LSB * lsb:.6g}",
        "TAIL_NODE": TAIL_NODE,
        "TAIL_CASCODE": sizes[TAIL_CASCODE],
        "TAIL_BOTTOM": sizes[TAIL_BOTTOM],
        "LOAD": sizes[LOAD_DEVICE],
        "SAVE": " ".join(names),
        "SWEEP_START": f"{corner.vrefn + SWEEP_LOW_LSB * lsb:.6g}",
        "SWEEP_STOP": f"{corner.vrefn + SWEEP_HIGH_LSB * lsb:.6g}",
        "SWEEP_STEP": f"{SWEEP_STEP_V:g}",
        "COLUMNS": " ".join(names),
        "VIN_HOLD": f"{corner.vrefn + HOLD_AT_LSB * lsb:.6g}",
    }
    simulator.run("folders_dc", values)
    table = simulator.table("folders_dc.txt", 1 + len(names))
    columns = {name.lower(): table[:, 1 + index] for index, name in enumerate(names)}
    position = (columns["vin"] - columns["t0"]) / ((columns["t64"] - columns["t0"]) / 64)
    if np.any(np.diff(position) <= 0):
        raise CharacteriseError("folder sweep is not monotonic in VIN")

    # Take the single-pair figures at n = 28
    point = at_point(columns, position, BIAS_LSB)
    impedance = impedance_matrix([simulator.table(f"impedance{j}.txt", 1 + FOLDERS)
                                  for j in range(FOLDERS)])
    return columns, position, point, impedance


def impedance_matrix(tables):
    """Folder nodes' DC impedance against d(I_jN - I_jP), [4][4] ohm.

    tables[j] holds the four F_k for a unit current into F_jP out of F_jN, first row at
    0 Hz. That current lowers I_jP and raises I_jN, so it is 2 A of I_jN - I_jP.
    """
    if len(tables) != FOLDERS:
        raise CharacteriseError(f"impedance matrix needs {FOLDERS} driven folders")
    columns = []
    for j, table in enumerate(tables):
        if table.shape[0] != 3 or table[0, 0] != 0:
            raise CharacteriseError(f"impedance of folder {j} does not start at 0 Hz")
        columns.append(table[0, 1:] / 2)
    matrix = np.array(columns).T
    if np.any(np.diag(matrix) <= 0) or np.any(np.abs(matrix) > np.diag(matrix)[:, None]):
        raise CharacteriseError("folder impedance matrix is not led by its positive diagonal")
    return matrix


def fold_starts(columns, position, corner):
    """Starting centres, held flags, width scales and signs of the 36 pairs"""
    lsb = corner.lsb
    middle = int(np.argmin(np.abs(position - BIAS_LSB)))
    vin = columns["vin"][middle]
    starts = np.zeros((FOLDERS, PAIRS))
    free = np.zeros((FOLDERS, PAIRS), dtype=bool)
    scales = np.ones((FOLDERS, PAIRS))
    signs = np.zeros((FOLDERS, PAIRS), dtype=int)
    for folder in range(FOLDERS):
        for index, (n, sign) in enumerate(pair_map(folder)):
            signs[folder, index] = sign
            if n > 64:
                # A pair above the range compares alpha VIN with T64
                scales[folder, index] = vin / columns[f"xfolders.a{n - 64}"][middle]
            if SWEEP_LOW_LSB - HOLD_LSB <= n <= SWEEP_HIGH_LSB + HOLD_LSB:
                starts[folder, index] = corner.vrefn + n * lsb
                free[folder, index] = True
            elif n < 0:
                starts[folder, index] = columns[f"b{-n}"][middle]
            elif n > 64:
                starts[folder, index] = columns["t64"][middle] * scales[folder, index]
            else:
                raise CharacteriseError(f"pair at n {n} lies inside the range but outside "
                                        "the sweep")
    return starts, free, scales, signs


def check_signs(text, signs):
    """Raise unless the schematic's VIN-side drains give the map's signs.

    The schematic lists each folder's pairs from the lowest tap up, as the map does.
    """
    for folder in range(FOLDERS):
        found = []
        for line in text.splitlines():
            tokens = line.split()
            if len(tokens) > 4 and re.fullmatch(rf"xf{folder}[abk]\d+in", tokens[0], re.I):
                found.append(1 if tokens[1].upper() == f"F{folder}N" else -1)
        if found != signs[folder].tolist():
            raise CharacteriseError(f"folder {folder}: the schematic's pair signs {found} differ "
                                    "from the conversion map's")


def ring_signals(columns):
    """Differential ring signals of the folder sweep; S_4j is F_j"""
    signals = []
    for index in range(SIGNALS):
        folder, weight = divmod(index, 4)
        name = f"f{folder}" if weight == 0 else f"s{index}"
        signals.append(columns[f"{name}p"] - columns[f"{name}n"])
    return np.array(signals)


def simulate_preamp(simulator, corner, common):
    """Lone comparator: gain, poles, noise, output common mode; clock buffer switching point"""
    values = {
        "CM": f"{common:.6g}", "DELTA": f"{INPUT_STEP_V:g}",
        "NOISE_START": f"{NOISE_BAND[0]:g}", "NOISE_STOP": f"{NOISE_BAND[1]:g}",
        "AC_START": f"{PREAMP_AC[0]:g}", "AC_STOP": f"{PREAMP_AC[1]:g}",
        "VDD": f"{corner.vdd:g}", "SWITCH_STEP": f"{SWITCH_STEP_V:g}",
    }
    simulator.run("preamp", values)
    direct = simulator.table("preamp_dc.txt", 3)
    if direct.shape[0] != 3:
        raise CharacteriseError(f"preamp DC holds {direct.shape[0]} rows, not 3")
    output = direct[:, 1] - direct[:, 2]
    gain = (output[2] - output[0]) / (direct[2, 0] - direct[0, 0])
    preamp_common = (direct[1, 1] + direct[1, 2]) / 2
    response = simulator.table("preamp_ac.txt", 3)
    dc_gain, poles = fit_poles(response[:, 0], response[:, 1] + 1j * response[:, 2])
    if abs(dc_gain / gain - 1) > 0.05:
        raise CharacteriseError(f"preamp gain {dc_gain:.3f} from the AC fit against "
                                f"{gain:.3f} at DC")
    noise = simulator.table("preamp_noise.txt", 2)
    output_noise = noise_rms(noise[:, 0], noise[:, 1], *NOISE_BAND)
    sweep = simulator.table("clock_dc.txt", 2)
    switch, _ = crossing_time(sweep[:, 0], sweep[:, 1], corner.vdd / 2)
    return {"gain": float(gain), "poles": poles,
            "output_noise": output_noise, "common": float(preamp_common), "switch": switch}


def simulate_clock_noise(simulator, corner, switch):
    """Output noise of the clock buffer copy at its switching point, from the clock rate up.

    At the switching point the buffer's small-signal gain is far above what a 50 ps edge
    sees, and below the clock rate the output noise grows with that gain and with flicker
    noise, so the band starts at the clock rate. The figure is an estimate.
    """
    values = {"SWITCH": f"{switch:.6g}", "SWITCH_NEXT": f"{switch + 1e-6:.6g}",
              "SWITCH_STEP": "1e-06", "NOISE_START": f"{CLOCK_NOISE_BAND[0]:g}",
              "NOISE_STOP": f"{CLOCK_NOISE_BAND[1]:g}"}
    simulator.run("clock_noise", values)
    bias = simulator.table("clock_bias.txt", 2)
    if abs(bias[0, 1] - corner.vdd / 2) > 0.1 * corner.vdd:
        raise CharacteriseError(f"clock buffer copy sits at {bias[0, 1]:.3f} V, not mid-supply")
    noise = simulator.table("clock_noise.txt", 2)
    return noise_rms(noise[:, 0], noise[:, 1], CLOCK_HZ, CLOCK_NOISE_BAND[1])


def nodeset(preamp_common):
    """Nodeset of the 16 fine preamp outputs at their common mode"""
    return " ".join(f"v(p{s})={preamp_common:.6g} v(n{s})={preamp_common:.6g}"
                    for s in range(SIGNALS))


def simulate_averaging(simulator, common, preamp_common):
    """POP - PON of each fine comparator per volt at comparator 0's input"""
    values = {"CM": f"{common:.6g}", "DELTA": f"{INPUT_STEP_V:g}",
              "NODESET": nodeset(preamp_common)}
    simulator.run("averaging", values)
    table = simulator.table("averaging.txt", 1 + 2 * SIGNALS)
    if table.shape[0] != 3:
        raise CharacteriseError(f"averaging DC holds {table.shape[0]} rows, not 3")
    difference = table[:, 1::2] - table[:, 2::2]
    return ((difference[2] - difference[0]) / (table[2, 0] - table[0, 0])).tolist()


def simulate_ring(simulator, common, preamp_common):
    """Ring DC weights [16][4] and group delays [16][4]"""
    lets = []
    columns = []
    for index in range(SIGNALS):
        folder, weight = divmod(index, 4)
        name = f"F{folder}" if weight == 0 else f"S{index}"
        lets.append(f"let s{index}_real = real(v({name}P) - v({name}N))")
        lets.append(f"let s{index}_imag = imag(v({name}P) - v({name}N))")
        columns += [f"s{index}_real", f"s{index}_imag"]
    values = {"CM": f"{common:.6g}", "NODESET": nodeset(preamp_common),
              "TOP": f"{RING_DELAY_BAND[1]:g}", "SIGNALS": "\n".join(lets),
              "COLUMNS": " ".join(columns)}
    simulator.run("ring", values)
    runs = {}
    for parity, file_name in ((0, "ring_even.txt"), (1, "ring_odd.txt")):
        table = simulator.table(file_name, 1 + 2 * SIGNALS)
        expected = np.linspace(0, RING_DELAY_BAND[1], 4)
        if table.shape[0] != 4 or np.any(np.abs(table[:, 0] - expected) > 1.0):
            raise CharacteriseError(f"{file_name} does not hold 0 to "
                                    f"{RING_DELAY_BAND[1]:.3g} Hz in four points")
        runs[parity] = (table[:, 0], table[:, 1::2] + 1j * table[:, 2::2])

    # Take each node's two neighbouring folders from the run that drives each
    weights = np.zeros((SIGNALS, FOLDERS))
    delays = np.zeros((SIGNALS, FOLDERS))
    for index in range(SIGNALS):
        folder, step = divmod(index, 4)
        neighbours = [folder] if step == 0 else [folder, (folder + 1) % FOLDERS]
        for neighbour in neighbours:
            frequency, response = runs[neighbour % 2]
            weights[index, neighbour] = response[0, index].real
            if step:
                delays[index, neighbour] = group_delay(frequency, response[:, index],
                                                       *RING_DELAY_BAND)
    return weights, delays


def node_pole(frequency, real, imag):
    """-3 dB frequency of an impedance against its lowest-frequency value.

    The impedance must start real and positive, which a current into the wrong output
    would turn negative.
    """
    impedance = np.asarray(real, dtype=float) + 1j * np.asarray(imag, dtype=float)
    if impedance.size < 2 or not np.all(np.isfinite(impedance)):
        raise CharacteriseError("node impedance: too few or unfinished points")
    if not impedance[0].real > 0 or abs(np.angle(impedance[0])) > math.radians(10):
        raise CharacteriseError(f"node impedance starts at {impedance[0]:.4g} ohm, not real "
                                "and positive")
    try:
        return bandwidth.corner_frequency(frequency, np.abs(impedance))
    except bandwidth.BandwidthError as error:
        raise CharacteriseError(f"node impedance: {error}") from None


def simulate_folder_ac(simulator, corner, ladder_ohm):
    """Folder node pole and impedance, input pole, ladder coupling and feedthrough"""
    values = {"ROOT": ROOT, "VIN_MID": f"{corner.vrefn + BIAS_LSB * corner.lsb:.6g}",
              "START": f"{AC_START:g}", "STOP": f"{AC_STOP:g}"}
    simulator.run("folder_ac", values)
    table = simulator.table("folder_ac.txt", 3)
    frequency = table[:, 0]
    input_gain = float(table[0, 1])
    if not 0.9 < input_gain <= 1:
        raise CharacteriseError(f"folder AC: VIN over the source reads {input_gain:.4f} at "
                                f"{frequency[0]:g} Hz")
    try:
        input_pole = bandwidth.corner_frequency(frequency, table[:, 1])
        ratio = bandwidth.value_at(frequency, table[:, 2], FEED_FREQUENCY)
    except bandwidth.BandwidthError as error:
        raise CharacteriseError(f"folder AC: {error}") from None

    # Coupling from the ladder model of Low Power Folding A/D Converters, section 6.1,
    # eq. 14: Vmid / Vin = (pi / 4) f R C
    coupling = 4 * ratio / (math.pi * FEED_FREQUENCY * ladder_ohm)
    impedance = simulator.table("node_impedance.txt", 3)
    if (impedance.shape[0] != frequency.size
            or np.any(np.abs(impedance[:, 0] / frequency - 1) > 1e-6)):
        raise CharacteriseError("node impedance and folder AC sweeps differ")
    pole = node_pole(impedance[:, 0], impedance[:, 1], impedance[:, 2])
    return {"pole": pole, "node_ohm": float(abs(impedance[0, 1] + 1j * impedance[0, 2])),
            "input": input_pole, "input_gain": input_gain, "coupling": coupling,
            "feedthrough": ratio}


def feedforward_grid(start=FEEDFORWARD_START_V, stop=FEEDFORWARD_STOP_V,
                     step=FEEDFORWARD_STEP_V):
    """VIN values of the feedforward table, start to stop inclusive"""
    if not step > 0 or not stop > start:
        raise CharacteriseError(f"feedforward grid {start:g} to {stop:g} V in {step:g} V "
                                "does not rise")
    count = int(round((stop - start) / step))
    if abs(start + count * step - stop) > 1e-6 * step:
        raise CharacteriseError(f"feedforward grid: {step:g} V does not divide "
                                f"{start:g} to {stop:g} V")
    return np.round(start + step * np.arange(count + 1), 9)


def check_rising(vin, name):
    """Raise unless vin holds two or more finite values, each above the last"""
    vin = np.asarray(vin, dtype=float)
    if vin.ndim != 1 or vin.size < 2 or not np.all(np.isfinite(vin)):
        raise CharacteriseError(f"{name}: VIN grid holds fewer than two finite values")
    if np.any(np.diff(vin) <= 0):
        raise CharacteriseError(f"{name}: VIN grid does not rise")


def read_feedforward_rows(path):
    """Return the rows of a feedforward record, each a list of FEEDFORWARD_NAMES' values."""
    if not os.path.isfile(path):
        raise CharacteriseError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if fields == FEEDFORWARD_NAMES:
                continue
            if len(fields) != len(FEEDFORWARD_NAMES):
                raise CharacteriseError(f"{path}:{number}: garbled, {len(fields)} columns, "
                                        f"expected {len(FEEDFORWARD_NAMES)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise CharacteriseError(f"{path}:{number}: garbled, not a number in "
                                        f"'{line.strip()}'") from None
            if not all(math.isfinite(value) for value in values):
                raise CharacteriseError(f"{path}:{number}: value is not finite")
            rows.append(values)
    return rows


def feedforward_table(rows, path, vin, frequency):
    """Return the real part (A/V) and capacitance (F), both [4][len(vin)], of rows at one
    frequency, whose VIN must be the grid vin, in its order."""
    check_rising(vin, "feedforward table")
    vin = np.asarray(vin, dtype=float)
    if len(rows) != vin.size:
        raise CharacteriseError(f"{path}: {len(rows)} rows for {vin.size} VIN values")
    table = np.array(rows)
    if np.any(np.abs(table[:, 0] / frequency - 1) > 1e-6):
        raise CharacteriseError(f"{path}: a row is not at {frequency:.4g} Hz")
    if np.any(np.abs(table[:, 1] - vin) > 1e-6):
        raise CharacteriseError(f"{path}: the rows' VIN is not the grid's")
    response = table[:, 2::2] + 1j * table[:, 3::2]
    omega = 2 * math.pi * frequency
    return response.real.T.copy(), (response.imag / omega).T.copy()


def read_feedforward(path, vin, frequency):
    """Return the real part (A/V) and capacitance (F), both [4][len(vin)], of a record.

    The record holds one row of FEEDFORWARD_NAMES for each VIN, each under its own line of
    names, output j being d(I_jN - I_jP)/dVIN. Every row must sit at frequency and the rows'
    VIN must be the grid vin, in its order.
    """
    return feedforward_table(read_feedforward_rows(path), path, vin, frequency)


def read_feedforward_pair(path, vin, low_frequency, frequency):
    """Return read_feedforward's two tables, at low_frequency and at frequency, of a record
    that holds for each VIN three rows: at low_frequency, at their mean and at frequency."""
    rows = read_feedforward_rows(path)
    if len(rows) % 3:
        raise CharacteriseError(f"{path}: {len(rows)} rows, not three for each VIN")
    low = feedforward_table(rows[0::3], path, vin, low_frequency)
    feedforward_table(rows[1::3], path, vin, (low_frequency + frequency) / 2)
    high = feedforward_table(rows[2::3], path, vin, frequency)
    return low, high


def fold_slope(vin, centers, widths, signs, amplitude):
    """dF_j/dVIN of the tanh sums, shape (4, len(vin))"""
    argument = (np.asarray(vin)[None, None, :] - centers[:, :, None]) / widths[:, :, None]
    slope = signs[:, :, None] / widths[:, :, None] / np.cosh(argument) ** 2
    return amplitude * np.sum(slope, axis=1)


def slope_mismatch(position, table_slope, fitted_slope, band):
    """Worst |table - fitted| inside band over each folder's largest fitted slope there"""
    position = np.asarray(position, dtype=float)
    chosen = (position >= band[0]) & (position <= band[1])
    if chosen.sum() < 2:
        raise CharacteriseError("slope check: too few table points inside the band")
    worst = []
    for table_row, fitted_row in zip(table_slope, fitted_slope):
        scale = np.max(np.abs(fitted_row[chosen]))
        if not scale > 0:
            raise CharacteriseError("slope check: the fitted fold is flat inside the band")
        worst.append(float(np.max(np.abs(table_row[chosen] - fitted_row[chosen]))) / scale)
    return worst_of(worst)


def simulate_feedforward(simulator, corner, columns, position):
    """Feedforward tables: VIN grid [N], real part [4][N] (A/V), capacitance [4][N] (F) and
    second-order term [4][N] (F s)

    The second-order term C2 is the fall of the real part from the low frequency to the
    table's, over the difference of omega squared: a current C2 d2VIN/dt2 reads -omega^2 C2 in
    the real part of the admittance. It carries, among others, the RC lag of the attenuator's
    taps beyond its first order.
    """
    vin = feedforward_grid()
    hold = at_point(columns, position, HOLD_AT_LSB)
    holds = [f"vhold{j}{side} F{j}{side.upper()} 0 {hold[f'f{j}{side}']:.6g}"
             for j in range(FOLDERS) for side in "pn"]
    differences = []
    for j in range(FOLDERS):
        difference = f"i(vhold{j}p) - i(vhold{j}n)"
        differences += [f"let output{j}_real = real({difference})",
                        f"let output{j}_imag = imag({difference})"]
    values = {
        "FREQUENCY": f"{FEEDFORWARD_FREQUENCY:g}",
        "LOW_FREQUENCY": f"{FEEDFORWARD_LOW_FREQUENCY:g}",
        "VIN_START": f"{vin[0]:.6g}",
        "HOLDS": "\n".join(holds),
        "NODESET": f"v(VBN)={hold['vbn']:.6g} v(xfolders.vbc)={hold['xfolders.vbc']:.6g}",
        "SAVE": " ".join(f"vhold{j}{side}#branch" for j in range(FOLDERS) for side in "pn"),
        "VIN_VALUES": "\n+ ".join(" ".join(f"{value:.6g}" for value in vin[index:index + 12])
                                  for index in range(0, vin.size, 12)),
        "DIFFERENCES": "\n".join(differences),
        "COLUMNS": " ".join(FEEDFORWARD_NAMES[1:]),
    }

    # Remove the old record: each VIN appends its rows
    record = os.path.join(simulator.folder, "feedforward.txt")
    if os.path.exists(record):
        os.remove(record)
    simulator.run("feedforward", values)
    (low_real, _), (real, capacitance) = read_feedforward_pair(
        record, vin, FEEDFORWARD_LOW_FREQUENCY, FEEDFORWARD_FREQUENCY)
    second = second_order(low_real, real, FEEDFORWARD_LOW_FREQUENCY, FEEDFORWARD_FREQUENCY)
    return vin, real, capacitance, second


def second_order(low_real, real, low_frequency, frequency):
    """Return C2 = (Re Y(low) - Re Y(f)) / (omega^2 - omega_low^2), [4][N] in F s"""
    if not 0 < low_frequency < frequency:
        raise CharacteriseError(f"second-order term needs 0 < {low_frequency:g} Hz < "
                                f"{frequency:g} Hz")
    span = (2 * math.pi * frequency) ** 2 - (2 * math.pi * low_frequency) ** 2
    return (np.asarray(low_real) - np.asarray(real)) / span


def simulate_clock(simulator, corner, common, preamp_common):
    """Clock edge and latch: aperture delay, CLK slope, gm/C and the split of the delay"""
    values = {"EDGE": f"{EDGE_S:g}", "CM": f"{common:.6g}", "POP_CM": f"{preamp_common:.6g}",
              "STEP": f"{LATCH_STEP_V:g}", "RATE": f"{LATCH_RAMP_V_PER_S:g}",
              "CENTRE": f"{EDGE_S + RAMP_CENTRE_S:g}", "TIME_STEP": f"{CLOCK_TIME_STEP:g}",
              "STOP": f"{EDGE_S + CLOCK_STOP_S:g}"}
    simulator.run("clock", values)
    table = simulator.table("clock.txt", 7)
    time = table[:, 0]
    half = corner.vdd / 2
    clock_input, _ = crossing_time(time, table[:, 1], half)
    clock, slope = crossing_time(time, table[:, 2], half)
    constant = table[:, 3] - table[:, 4]
    ramp = table[:, 5] - table[:, 6]
    rate = regeneration_rate(time, constant, GROWTH_LOW * corner.vdd, GROWTH_HIGH * corner.vdd)
    instant = sampling_instant(time, constant, ramp, LATCH_STEP_V, LATCH_RAMP_V_PER_S,
                               EDGE_S + RAMP_CENTRE_S, GROWTH_HIGH * corner.vdd)
    return {"aperture": instant - clock_input, "buffer": clock - clock_input,
            "latch": instant - clock, "slope": slope, "rate": rate}


# Mismatch runs

def simulate_mismatch(simulator, corner, sizes, operating, preamp, mismatch_path):
    """Sigmas of the folder pair, tail and load, the preamp and the latch"""
    pair = sizes[PAIR_DEVICE]
    if sizes[PAIR_REFERENCE] != pair:
        raise CharacteriseError("the two devices of pair f3k1 differ in size")

    # Folder pairs, tails and loads
    lines, currents = [], []
    for k in range(PAIR_INSTANCES):
        lines += [f"vpaira{k} drain draina{k} 0", f"vpairb{k} drain drainb{k} 0",
                  f"xpaira{k} draina{k} gatea source{k} 0 {pair}",
                  f"xpairb{k} drainb{k} gateb source{k} 0 {pair}",
                  f"ipair{k} source{k} 0 {operating['tail_current']:.6g}",
                  f"vtail{k} taildrain tail{k} 0",
                  f"xcascode{k} tail{k} vbc middle{k} 0 {sizes[TAIL_CASCODE]}",
                  f"xbottom{k} middle{k} vbn 0 0 {sizes[TAIL_BOTTOM]}",
                  f"vload{k} loadend load{k} 0",
                  f"xload{k} vdd load{k} 0 {sizes[LOAD_DEVICE]}"]
        currents += [f"vpaira{k}#branch", f"vpairb{k}#branch", f"vtail{k}#branch",
                     f"vload{k}#branch"]
    values = {"COUNT": PAIR_INSTANCES, "TAP": f"{operating['tap']:.6g}",
              "DRAIN": f"{operating['common']:.6g}", "VBC": f"{operating['vbc']:.6g}",
              "VBN": f"{operating['vbn']:.6g}", "TAIL_DRAIN": f"{operating['tail_node']:.6g}",
              "LOAD_END": f"{operating['load_end']:.6g}", "INSTANCES": "\n".join(lines),
              "SAVE": " ".join(currents), "DELTA": f"{INPUT_STEP_V:g}",
              "COLUMNS": " ".join(currents)}
    simulator.run("mismatch_folders", values, mismatch_path)
    table = simulator.table("mismatch_folders.txt", 1 + len(currents))
    if table.shape[0] != 2:
        raise CharacteriseError(f"folder mismatch holds {table.shape[0]} rows, not 2")
    data = table[:, 1:].reshape(2, PAIR_INSTANCES, 4)
    difference = data[:, :, 0] - data[:, :, 1]
    step = table[1, 0] - table[0, 0]
    slope = (difference[1] - difference[0]) / step
    if np.any(slope >= 0):
        raise CharacteriseError("a pair's current difference does not fall with its second gate")
    pair_offset = spread(-difference[0] / slope, "folder pairs")
    tail = np.abs(data[0, :, 2])
    tail_rel = spread(tail, "folder tails") / float(np.mean(tail))
    load = (corner.vdd - operating["load_end"]) / np.abs(data[0, :, 3])
    load_rel = spread(load, "folder loads") / float(np.mean(load))
    progress(f"folder pair {pair_offset * 1e3:.3f} mV, tail {tail_rel * 100:.3f} %, "
             f"load {load_rel * 100:.3f} % ({PAIR_INSTANCES} each)")

    # Comparator preamps in tracking
    lines, outputs = [], []
    for k in range(PREAMP_INSTANCES):
        lines.append(f"xcomparator{k} inp inn clk outp{k} outn{k} pop{k} pon{k} vbn vdd 0 "
                     "comparator")
        outputs += [f"pop{k}", f"pon{k}"]
    values = {"COUNT": PREAMP_INSTANCES, "VBN": f"{operating['vbn']:.6g}",
              "CM": f"{operating['common']:.6g}", "INSTANCES": "\n".join(lines),
              "SAVE": " ".join(outputs), "DELTA": f"{INPUT_STEP_V:g}",
              "COLUMNS": " ".join(outputs)}
    simulator.run("mismatch_preamp", values, mismatch_path)
    table = simulator.table("mismatch_preamp.txt", 1 + len(outputs))
    if table.shape[0] != 2:
        raise CharacteriseError(f"preamp mismatch holds {table.shape[0]} rows, not 2")
    output = table[:, 1::2] - table[:, 2::2]
    gain = (output[1] - output[0]) / (table[1, 0] - table[0, 0])
    if np.any(gain < 0.5 * preamp["gain"]):
        raise CharacteriseError("a preamp's gain is under half the nominal one")
    preamp_offset = spread(-output[0] / gain, "comparator preamps")
    progress(f"preamp {preamp_offset * 1e3:.3f} mV ({PREAMP_INSTANCES} instances)")

    # Latches on a staircase
    levels = np.array(LATCH_LEVELS_V)
    edges = [EDGE_S + index * LATCH_PERIOD_S for index in range(levels.size)]
    points = [f"0 {levels[0]:g}"]
    for index in range(1, levels.size):
        change = edges[index - 1] + LATCH_HIGH_S + (LATCH_PERIOD_S - LATCH_HIGH_S) / 2
        points.append(f"{change:.6g} {levels[index - 1]:g} {change + 20e-12:.6g} {levels[index]:g}")
    lines, outputs = [], []
    for k in range(LATCH_INSTANCES):
        lines.append(f"xcomparator{k} cm cm clk outp{k} outn{k} pop pon vbn vdd 0 comparator")
        outputs += [f"xcomparator{k}.oa", f"xcomparator{k}.ob"]
    values = {"COUNT": LATCH_INSTANCES, "LOW_MV": f"{levels[0] * 1e3:g}",
              "HIGH_MV": f"{levels[-1] * 1e3:g}", "VBN": f"{operating['vbn']:.6g}",
              "EDGE": f"{EDGE_S:g}", "HIGH": f"{LATCH_HIGH_S - 50e-12:g}",
              "PERIOD": f"{LATCH_PERIOD_S:g}", "CM": f"{operating['common']:.6g}",
              "POP_CM": f"{preamp['common']:.6g}", "STAIRCASE": " ".join(points),
              "INSTANCES": "\n".join(lines), "SAVE": "staircase " + " ".join(outputs),
              "TIME_STEP": f"{LATCH_TIME_STEP:g}",
              "STOP": f"{edges[-1] + LATCH_HIGH_S + 0.2e-9:g}",
              "COLUMNS": "staircase " + " ".join(outputs)}
    simulator.run("mismatch_latch", values, mismatch_path)
    table = simulator.table("mismatch_latch.txt", 2 + len(outputs))
    time = table[:, 0]
    for edge, level in zip(edges, levels):
        if abs(np.interp(edge, time, table[:, 1]) - level) > 1e-6:
            raise CharacteriseError(f"staircase is not at {level * 1e3:g} mV at {edge:.3g} s")
    differences = (table[:, 2::2] - table[:, 3::2]).T
    flips = flip_points(time, differences, levels, edges, LATCH_HIGH_S - 0.1e-9,
                        GROWTH_HIGH * corner.vdd)
    latch_offset = spread(flips, "latches")
    progress(f"latch {latch_offset * 1e3:.3f} mV at POP - PON ({LATCH_INSTANCES} instances)")
    return Mismatch(pair_offset_v=pair_offset, tail_current_rel=tail_rel, load_rel=load_rel,
                    preamp_offset_v=preamp_offset, latch_offset_v=latch_offset,
                    samples=min(PAIR_INSTANCES, PREAMP_INSTANCES, LATCH_INSTANCES))


# The interface

def run_blocks(header_path, netlist_path, folder, mismatch=False):
    """Return the parameters and the bench figures of one corner"""
    corner = corner_from_environment()
    simulator = Simulator(folder, header_path, netlist_path)
    with open(netlist_path) as handle:
        netlist = handle.read()
    check_netlist(netlist)
    with open(FOLDERS_NETLIST) as handle:
        schematic = handle.read()
    sizes = device_sizes(schematic, [PAIR_DEVICE, PAIR_REFERENCE, TAIL_CASCODE, TAIL_BOTTOM,
                                     LOAD_DEVICE])
    start = child_seconds()
    progress(f"corner {corner.name}, {corner.vdd:g} V, {corner.temp:g} C, folder {folder}")

    # Folders at DC
    columns, position, point, impedance = simulate_folders(simulator, corner, sizes)
    common = float(np.mean([point[f"f{j}{side}"] for j in range(FOLDERS) for side in "pn"]))
    tail_current = abs(point["etail#branch"])
    load_ohm = (corner.vdd - point["f3p"]) / abs(point["eload#branch"])
    ladder_current = abs(point["vrefp#branch"])
    ladder_ohm = (point["t64"] - point["t0"]) / ladder_current
    operating = {"tail_current": tail_current, "tap": point["t28"], "common": common,
                 "vbc": point["xfolders.vbc"], "vbn": point["vbn"],
                 "tail_node": point[f"xfolders.{TAIL_NODE}"], "load_end": point["f3p"]}
    progress(f"tail {tail_current * 1e6:.2f} uA, load {load_ohm:.1f} ohm, folder outputs at "
             f"{common:.4f} V, ladder {ladder_ohm:.1f} ohm")
    node_ohm = float(np.mean(np.diag(impedance)))
    neighbour_ohm = float(np.mean(np.abs(np.diag(np.roll(impedance, 1, axis=1)))))
    progress(f"folder node impedance {node_ohm:.1f} ohm, {neighbour_ohm:.1f} ohm to each "
             "neighbour, with the ring")

    # Comparator and ring blocks
    preamp = simulate_preamp(simulator, corner, common)
    progress(f"preamp gain {preamp['gain']:.3f}, poles "
             f"{', '.join(f'{pole / 1e6:.0f}' for pole in preamp['poles'])} MHz")
    clock_noise = simulate_clock_noise(simulator, corner, preamp["switch"])
    averaging = simulate_averaging(simulator, common, preamp["common"])
    weights, delays = simulate_ring(simulator, common, preamp["common"])

    # Fit the folds and check their crossings and the ring's
    starts, free, scales, signs = fold_starts(columns, position, corner)
    check_signs(schematic, signs)
    folds = np.array([columns[f"f{j}p"] - columns[f"f{j}n"] for j in range(FOLDERS)])
    width_guess = 2 * SLOPE_FACTOR * THERMAL_VOLTS_PER_KELVIN * (corner.temp + 273.15)
    fit = fit_folds(columns["vin"], folds, starts, signs, free, scales, width_guess,
                    FIT_MOVE_LSB * corner.lsb)
    fitted = fold_model(columns["vin"], fit["centers"], fit["widths"], signs, fit["amplitude"],
                        fit["offsets"])
    errors = [crossing_error(position, folds[j], fitted[j], CHECK_BAND_LSB)
              for j in range(FOLDERS)]
    simulated_ring = ring_signals(columns)
    fitted_ring = weights @ fitted
    errors += [crossing_error(position, simulated_ring[s], fitted_ring[s], CHECK_BAND_LSB)
               for s in range(SIGNALS)]
    fit_worst = worst_of(errors)
    progress(f"fit worst crossing {fit_worst:.4f} LSB (target {CHECK_TARGET_LSB} LSB), "
             f"rms {np.max(fit['rms']) * 1e6:.2f} uV")
    if fit_worst > CHECK_LIMIT_LSB:
        raise CharacteriseError(f"the tanh fit misplaces a crossing by {fit_worst:.3f} LSB, "
                                f"over {CHECK_LIMIT_LSB} LSB")
    moved = (fit["centers"] - starts) / corner.lsb
    for j, k in zip(*np.nonzero(np.abs(moved) > 2)):
        progress(f"folder {j} pair at n {pair_map(j)[k][0]} sits {moved[j, k]:+.2f} LSB "
                 "from its tap")

    # Feedforward table; its real part through the folder nodes must give the fold's slope
    vin, table_real, capacitance, second = simulate_feedforward(simulator, corner, columns,
                                                                position)
    fitted_slope = fold_slope(vin, fit["centers"], fit["widths"], signs, fit["amplitude"])
    slope_worst = slope_mismatch((vin - corner.vrefn) / corner.lsb, impedance @ table_real,
                                 fitted_slope, SLOPE_CHECK_BAND_LSB)
    for j in range(FOLDERS):
        progress(f"folder {j} feedforward {np.min(capacitance[j]) * 1e15:+.1f} to "
                 f"{np.max(capacitance[j]) * 1e15:+.1f} fF")
    progress(f"table slope against the fitted fold: worst {slope_worst * 100:.2f} % of the "
             f"peak slope (limit {SLOPE_CHECK_LIMIT * 100:.0f} %)")
    if slope_worst > SLOPE_CHECK_LIMIT:
        raise CharacteriseError(f"the feedforward table's real part misses the fitted fold's "
                                f"slope by {slope_worst * 100:.1f} % of its peak, over "
                                f"{SLOPE_CHECK_LIMIT * 100:.0f} %")

    # Folder dynamics and the clock
    folder_ac = simulate_folder_ac(simulator, corner, ladder_ohm)
    progress(f"folder 3 node {folder_ac['node_ohm']:.1f} ohm differential, pole "
             f"{folder_ac['pole'] / 1e6:.1f} MHz")
    clock = simulate_clock(simulator, corner, common, preamp["common"])
    jitter = clock_noise / clock["slope"]
    input_noise = preamp["output_noise"] / preamp["gain"]
    nominal_seconds = child_seconds() - start
    progress(f"clock buffer {clock['buffer'] * 1e12:.1f} ps and latch "
             f"{clock['latch'] * 1e12:.1f} ps to the sampling instant")
    progress(f"nominal block simulations: {nominal_seconds:.1f} s CPU")

    parameters = Parameters(
        corner=corner,
        ladder=Ladder(resistance_ohm=ladder_ohm, coupling_f=folder_ac["coupling"],
                      # Count the ladder's current at VDD, as the supply row counts it
                      power_w=corner.vdd * ladder_current),
        folders=Folders(centers_v=fit["centers"].tolist(), widths_v=fit["widths"].tolist(),
                        signs=signs.tolist(), amplitude_v=fit["amplitude"],
                        output_offset_v=fit["offsets"].tolist(), tail_current_a=tail_current,
                        load_ohm=load_ohm, pole_hz=folder_ac["pole"],
                        input_pole_hz=folder_ac["input"], input_gain=folder_ac["input_gain"],
                        fit_rms_v=fit["rms"].tolist(),
                        feedforward_vin_v=vin.tolist(),
                        feedforward_f=capacitance.tolist(),
                        feedforward2_fs=second.tolist(),
                        transimpedance_ohm=impedance.tolist()),
        ring=Ring(weights=weights.tolist(), delays_s=delays.tolist()),
        comparator=Comparator(averaging_response=averaging, preamp_gain=preamp["gain"],
                              preamp_poles_hz=preamp["poles"], input_noise_v=input_noise,
                              gm_over_c=clock["rate"], aperture_delay_s=clock["aperture"],
                              jitter_s=jitter))
    figures = [
        ("fit_worst_lsb", fit_worst),
        ("fit_rms_uv", float(np.max(fit["rms"])) * 1e6),
        ("amplitude_mv", fit["amplitude"] * 1e3),
        ("pair_width_mv", float(np.median(fit["widths"][free & (scales == 1)])) * 1e3),
        ("tail_current_ua", tail_current * 1e6),
        ("load_ohm", load_ohm),
        ("ladder_ohm", ladder_ohm),
        ("ladder_power_mw", parameters.ladder.power_w * 1e3),
        ("coupling_pf", folder_ac["coupling"] * 1e12),
        ("feedthrough_lsb", folder_ac["feedthrough"] * 64),
        ("node_pole_mhz", folder_ac["pole"] / 1e6),
        ("input_pole_mhz", folder_ac["input"] / 1e6),
        ("input_gain", folder_ac["input_gain"]),
        ("feedforward_min_ff", float(np.min(capacitance)) * 1e15),
        ("feedforward_max_ff", float(np.max(capacitance)) * 1e15),
        ("feedforward_slope_pct", slope_worst * 100),
        ("folder_node_ohm", node_ohm),
        ("ring_delay_ps", float(np.max(delays)) * 1e12),
        ("preamp_gain", preamp["gain"]),
        ("preamp_pole_mhz", preamp["poles"][0] / 1e6),
        ("averaging_own", averaging[0]),
        ("input_noise_uv", input_noise * 1e6),
        ("gm_over_c_per_ns", clock["rate"] * 1e-9),
        ("aperture_ps", clock["aperture"] * 1e12),
        ("clock_buffer_ps", clock["buffer"] * 1e12),
        ("jitter_fs", jitter * 1e15),
        ("nominal_cpu_s", nominal_seconds),
    ]

    # Mismatch runs on the twin sections of the corner
    if mismatch:
        start = child_seconds()
        with open(header_path) as handle:
            twin = mismatch_header(handle.read())
        mismatch_path = os.path.join(simulator.folder, "header_mismatch.spice")
        with open(mismatch_path, "w") as handle:
            handle.write(twin)
        parameters.mismatch = simulate_mismatch(simulator, corner, sizes, operating, preamp,
                                                mismatch_path)
        mismatch_seconds = child_seconds() - start
        progress(f"mismatch runs: {mismatch_seconds:.1f} s CPU")
        figures += [
            ("pair_offset_mv", parameters.mismatch.pair_offset_v * 1e3),
            ("tail_current_pct", parameters.mismatch.tail_current_rel * 100),
            ("load_pct", parameters.mismatch.load_rel * 100),
            ("preamp_offset_mv", parameters.mismatch.preamp_offset_v * 1e3),
            ("latch_offset_mv", parameters.mismatch.latch_offset_v * 1e3),
            ("mismatch_cpu_s", mismatch_seconds),
        ]
    parameters.check()
    return parameters, figures


def characterise(header_path, netlist_path, folder, mismatch=False):
    """Return the model's Parameters of the SIGNOFF corner from its block simulations"""
    parameters, _ = run_blocks(header_path, netlist_path, folder, mismatch)
    return parameters


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mismatch", action="store_true", help="add the mismatch runs")
    parser.add_argument("--json", help="write the parameters to this file")
    arguments = parser.parse_args(argv[1:])
    folder = os.environ.get("SIGNOFF_DIR")
    header_path = os.environ.get("SIGNOFF_HEADER")
    netlist_path = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header_path and netlist_path):
        print("error: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    try:
        parameters, figures = run_blocks(header_path, netlist_path, folder, arguments.mismatch)
    except (CharacteriseError, ParameterError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if arguments.json:
        os.makedirs(os.path.dirname(os.path.abspath(arguments.json)), exist_ok=True)
        with open(arguments.json, "w") as handle:
            handle.write(parameters.to_json() + "\n")
        progress(f"wrote {arguments.json}")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
