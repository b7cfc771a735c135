"""Folding amplifiers"""

import dataclasses

import numpy as np

from model import ladder
from model.parameters import FOLDERS, PAIRS, ParameterError

# A pair whose centre lies this far above VREFP sits on the attenuated VIN
ATTENUATED_ABOVE_LSB = 2.0


@dataclasses.dataclass
class Geometry:
    """The nine pairs of each folder, as arrays of shape (4, 9)."""
    centres_v: np.ndarray
    widths_v: np.ndarray
    signs: np.ndarray
    amplitude_v: float
    output_offset_v: np.ndarray     # (4,)
    tap_profile: np.ndarray         # ladder feedthrough at each pair's reference, middle tap = 1
    vin_factor: np.ndarray          # a gate offset's move in VIN
    tail_current_a: float
    feedforward_vin_v: np.ndarray   # (N,)
    feedforward_f: np.ndarray       # (4, N)
    feedforward2_fs: np.ndarray     # (4, N)
    transimpedance_ohm: np.ndarray  # (4, 4)


def geometry(parameters):
    """Return the pair arrays of a parameter set."""
    folders, corner = parameters.folders, parameters.corner
    centres = np.array(folders.centers_v, dtype=float)
    widths = np.array(folders.widths_v, dtype=float)
    signs = np.array(folders.signs, dtype=float)
    if centres.shape != (FOLDERS, PAIRS):
        raise ParameterError(f"folders hold {centres.shape} pairs, not {(FOLDERS, PAIRS)}")

    # Find each pair's reference tap
    position = (centres - corner.vrefn) / corner.lsb
    attenuated = position > ladder.RANGE_LSB + ATTENUATED_ABOVE_LSB
    tap = ladder.TAP_STEP * np.round(position / ladder.TAP_STEP)
    profile = np.where(attenuated, 0.0, ladder.tap_profile(tap))

    # Scale gate offsets of the attenuated pairs by their wider width
    vin_factor = np.ones_like(widths)
    for j in range(FOLDERS):
        direct = widths[j][~attenuated[j]]
        if direct.size == 0:
            raise ParameterError(f"folder {j} has no pair on the ladder")
        vin_factor[j] = np.where(attenuated[j], widths[j] / np.median(direct), 1.0)

    return Geometry(centres_v=centres, widths_v=widths, signs=signs,
                    amplitude_v=folders.amplitude_v,
                    output_offset_v=np.array(folders.output_offset_v, dtype=float),
                    tap_profile=profile, vin_factor=vin_factor,
                    tail_current_a=folders.tail_current_a,
                    feedforward_vin_v=np.array(folders.feedforward_vin_v, dtype=float),
                    feedforward_f=np.array(folders.feedforward_f, dtype=float),
                    feedforward2_fs=np.array(folders.feedforward2_fs, dtype=float),
                    transimpedance_ohm=np.array(folders.transimpedance_ohm, dtype=float))


def fold(pairs, vin, pair_offset_v=None, tail_error=None, load_error=None,
         tap_shift_v=None, vin_slope=None, vin_acceleration=None, derivative=False):
    """Return the folder outputs F_j, shape (B, 4, P), for inputs vin of shape (B, P).

    Each pair adds A s_k tanh((VIN - c_k) / w_k) (section 3, the currents of figure 6
    through the loads of eq. 3). pair_offset_v (B, 4, 9) moves the centres in VIN terms,
    tail_error (B, 4, 9) scales each pair's current, and load_error (B, 4, 2) scales the
    P and N loads, so that a load error works on its side's whole current.
    tap_shift_v (B or 1, P) is the middle tap's feedthrough, spread over the pairs by
    their tap profile. vin_slope (B or 1, P) adds the folders' capacitive currents, the
    measured feedforward capacitance at each input times dVIN/dt, through the folder
    nodes' transimpedance, the ring's coupling between folders included. That
    table holds each pair's common-source charge, which the pair's VIN device carries into
    its output while it is on (review case R2), the pairs' gate capacitance, the taps'
    motion and the capacitors between VIN and the outputs; it already holds the ladder's
    feedthrough, so a caller passing vin_slope passes no tap_shift_v. vin_acceleration
    (B or 1, P) adds the second-order term, feedforward2_fs times d2VIN/dt2, the same way.
    With derivative, also return dF_j/dVIN (static part).
    """
    vin = np.atleast_2d(np.asarray(vin, dtype=float))
    count = vin.shape[0]
    for errors in (pair_offset_v, tail_error, load_error):
        if errors is not None:
            count = max(count, np.shape(errors)[0])
    offset = np.zeros((count, FOLDERS, PAIRS)) if pair_offset_v is None else pair_offset_v
    tail = np.zeros((count, FOLDERS, PAIRS)) if tail_error is None else tail_error
    load = np.zeros((count, FOLDERS, 2)) if load_error is None else load_error
    width = pairs.widths_v[None, :, :, None]

    # Switch each pair about its centre, moved by its offset and its tap's feedthrough
    shared = vin[:, None, None, :] - pairs.centres_v[None, :, :, None]
    if tap_shift_v is not None:
        tap_shift_v = np.atleast_2d(tap_shift_v)
        shared = shared - pairs.tap_profile[None, :, :, None] * tap_shift_v[:, None, None, :]
    switched = shared / width - (offset / pairs.widths_v[None])[..., None]
    np.tanh(switched, out=switched)

    # Sum the currents through the two loads
    load_p, load_n = load[..., 0], load[..., 1]
    scale = 1 + (load_n + load_p) / 2
    difference = (load_n - load_p) / 2
    signed = pairs.signs[None] * (1 + tail) * scale[..., None]
    output = _weigh(signed, switched)
    output += (difference * (1 + tail).sum(axis=2))[..., None]

    # Add the capacitive current from VIN
    if vin_slope is not None:
        vin_slope = np.atleast_2d(vin_slope)
        feedforward = np.stack([np.interp(vin, pairs.feedforward_vin_v, pairs.feedforward_f[j])
                                for j in range(FOLDERS)], axis=1)
        current = feedforward * vin_slope[:, None, :]
        if vin_acceleration is not None:
            vin_acceleration = np.atleast_2d(vin_acceleration)
            second = np.stack([np.interp(vin, pairs.feedforward_vin_v, pairs.feedforward2_fs[j])
                               for j in range(FOLDERS)], axis=1)
            current = current + second * vin_acceleration[:, None, :]
        volts = np.einsum("ij,bjp->bip", pairs.transimpedance_ohm, current)
        output += volts / pairs.amplitude_v
    output *= pairs.amplitude_v
    output += pairs.output_offset_v[None, :, None]

    if not derivative:
        return output
    gain = signed / pairs.widths_v[None]
    slope = pairs.amplitude_v * _weigh(gain, 1 - switched ** 2)
    return output, slope


def _weigh(weights, values):
    """Return sum_k weights[b, j, k] values[b, j, k, p], shape (B, 4, P)."""
    if values.shape[-1] == 1:
        return (weights * values[..., 0]).sum(axis=2)[..., None]
    return np.matmul(weights[:, :, None, :], values)[:, :, 0, :]


def draw_errors(pairs, mismatch, generator, count):
    """Draw standard normal errors of count instances: pair, tail and load."""
    pair = generator.standard_normal((count, FOLDERS, PAIRS))
    tail = generator.standard_normal((count, FOLDERS, PAIRS))
    load = generator.standard_normal((count, FOLDERS, 2))
    return (pair * mismatch.pair_offset_v * pairs.vin_factor[None],
            tail * mismatch.tail_current_rel,
            load * mismatch.load_rel)


def pole_response(pole_hz, frequency_hz):
    """Return the folder output's one-pole response, eq. 4 of section 3 read as a pole."""
    return 1 / (1 + 1j * np.asarray(frequency_hz) / pole_hz)
