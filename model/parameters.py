"""Model parameters of one corner"""

import dataclasses
import json
import math

FOLDERS = 4
PAIRS = 9
SIGNALS = 16


class ParameterError(Exception):
    """A parameter set is incomplete, garbled or out of its physical range."""


@dataclasses.dataclass
class Corner:
    name: str
    vdd: float              # V
    temp: float             # C
    vrefn: float            # V
    vrefp: float            # V

    @property
    def lsb(self):
        return (self.vrefp - self.vrefn) / 64


@dataclasses.dataclass
class Ladder:
    resistance_ohm: float   # VREFP to VREFN, DC
    coupling_f: float       # VIN to the ladder through the pairs' gates (AC, folder 3 at n = 28)
    power_w: float          # drawn from VREFP, the string below VREFN included


@dataclasses.dataclass
class Folders:
    # Fold of folder j, DC, ring attached:
    #   F_j = amplitude_v * sum_k signs[j][k] * tanh((VIN - centers_v[j][k]) / widths_v[j][k])
    #         + output_offset_v[j]
    # A sign of +1 means that the pair's VIN-side device drains from F_jN, so F_j rises with VIN
    # through that pair. Pairs on the attenuated VIN have their centre and width in VIN.
    centers_v: list         # [4][9] V
    widths_v: list          # [4][9] V
    signs: list             # [4][9] +1 or -1
    amplitude_v: float      # I_t R_L of one pair, V
    output_offset_v: list   # [4] V
    tail_current_a: float   # one pair's tail, A
    load_ohm: float         # one load, ohm
    pole_hz: float          # folder output node, one pole: F3's differential impedance with the
                            # ring and comparators attached, from a current into the node
    input_pole_hz: float    # VIN node behind the 75 ohm source
    input_gain: float       # VIN node over that source at low frequency: the attenuator's
                            # current drops a share of VIN across the 75 ohm
    fit_rms_v: list         # [4] RMS residual of each folder's fit over the sweep
    # Capacitive part of each folder's output current against VIN: with F_jP and F_jN held at
    # their DC voltages, I_jP and I_jN are the currents the folder draws from them (a
    # capacitor from VIN into a node draws a negative current), so that F_j = R_L (I_jN - I_jP)
    # at DC. feedforward_f[j][i] is Im(d(I_jN - I_jP)/dVIN) / omega at 30 MHz with VIN at
    # feedforward_vin_v[i]; the model adds transimpedance_ohm times feedforward_f dVIN/dt to
    # the folds before the node pole.
    # It holds the pairs' tail-node charge, their gate capacitance and any capacitor between
    # VIN and the outputs.
    feedforward_vin_v: list  # [N] V, rising
    feedforward_f: list      # [4][N] F
    # Second-order term on the same grid: (Re Y(1 MHz) - Re Y(30 MHz)) / (omega^2 - omega_1^2)
    # of the same admittance, so that the folder draws feedforward2_fs d2VIN/dt2 besides
    feedforward2_fs: list    # [4][N] F s
    # DC change of F_i per unit of (I_jN - I_jP) drawn at folder j, the ring attached
    transimpedance_ohm: list  # [4][4] ohm


@dataclasses.dataclass
class Ring:
    # S_s = sum_j weights[s][j] * F_j(t - delays_s[s][j]), F_j differential; S_4j is F_j itself
    weights: list           # [16][4]
    delays_s: list          # [16][4] s


@dataclasses.dataclass
class Comparator:
    # Latch input of fine comparator s (POP - PON after the averaging ring) for a preamp input
    # u_r at comparator r, DC: sum over r of averaging_response[(s - r) mod 16] * u_r, with the
    # sign turned where the path crosses the ring's inverted closure (S_16 is -S_0)
    averaging_response: list  # [16] V/V
    preamp_gain: float        # lone comparator (coarse), POP - PON over INP - INN, DC
    preamp_poles_hz: list     # one or two poles of the preamp in tracking
    input_noise_v: float      # rms at INP - INN for one decision (.noise, an estimate)
    gm_over_c: float          # latch regeneration rate, 1/s
    aperture_delay_s: float   # sampling instant after the clock input's mid-swing
    jitter_s: float           # rms sampling-time uncertainty (clkbuf .noise, an estimate)


@dataclasses.dataclass
class Mismatch:
    pair_offset_v: float      # sigma of one folder pair's input-referred offset
    tail_current_rel: float   # sigma of one folder tail's current, relative
    load_rel: float           # sigma of one folder load, relative
    preamp_offset_v: float    # sigma of one comparator's preamp offset at INP - INN
    latch_offset_v: float     # sigma of one latch's offset at POP - PON
    samples: int              # instances behind each sigma


@dataclasses.dataclass
class Parameters:
    corner: Corner
    ladder: Ladder
    folders: Folders
    ring: Ring
    comparator: Comparator
    mismatch: Mismatch = None  # None for the nominal block simulations alone

    def to_json(self):
        return json.dumps(dataclasses.asdict(self), indent=1)

    @classmethod
    def from_dict(cls, data):
        try:
            parameters = cls(
                corner=Corner(**data["corner"]),
                ladder=Ladder(**data["ladder"]),
                folders=Folders(**data["folders"]),
                ring=Ring(**data["ring"]),
                comparator=Comparator(**data["comparator"]),
                mismatch=Mismatch(**data["mismatch"]) if data.get("mismatch") else None,
            )
        except (KeyError, TypeError) as error:
            raise ParameterError(f"parameter set incomplete or garbled: {error}") from None
        parameters.check()
        return parameters

    @classmethod
    def from_json(cls, text):
        try:
            data = json.loads(text)
        except json.JSONDecodeError as error:
            raise ParameterError(f"parameter file is not JSON: {error}") from None
        return cls.from_dict(data)

    def check(self):
        """Raise ParameterError where a value is missing, not finite or out of range."""
        folders, ring, comparator = self.folders, self.ring, self.comparator
        _shape(folders.centers_v, (FOLDERS, PAIRS), "folders.centers_v")
        _shape(folders.widths_v, (FOLDERS, PAIRS), "folders.widths_v")
        _shape(folders.signs, (FOLDERS, PAIRS), "folders.signs")
        _shape(folders.output_offset_v, (FOLDERS,), "folders.output_offset_v")
        _shape(folders.fit_rms_v, (FOLDERS,), "folders.fit_rms_v")
        _shape(ring.weights, (SIGNALS, FOLDERS), "ring.weights")
        _shape(ring.delays_s, (SIGNALS, FOLDERS), "ring.delays_s")
        _shape(comparator.averaging_response, (SIGNALS,), "comparator.averaging_response")
        points = len(folders.feedforward_vin_v) if isinstance(folders.feedforward_vin_v, list) else 0
        if points < 2:
            raise ParameterError("folders.feedforward_vin_v must hold two or more inputs")
        _shape(folders.feedforward_vin_v, (points,), "folders.feedforward_vin_v")
        _shape(folders.feedforward_f, (FOLDERS, points), "folders.feedforward_f")
        _shape(folders.feedforward2_fs, (FOLDERS, points), "folders.feedforward2_fs")
        _shape(folders.transimpedance_ohm, (FOLDERS, FOLDERS), "folders.transimpedance_ohm")
        if any(folders.transimpedance_ohm[j][j] <= 0 for j in range(FOLDERS)):
            raise ParameterError("folders.transimpedance_ohm must have a positive diagonal")
        if any(b <= a for a, b in zip(folders.feedforward_vin_v, folders.feedforward_vin_v[1:])):
            raise ParameterError("folders.feedforward_vin_v must rise")
        if any(sign not in (-1, 1) for row in folders.signs for sign in row):
            raise ParameterError("folders.signs must be +1 or -1")
        if not 1 <= len(comparator.preamp_poles_hz) <= 2:
            raise ParameterError("comparator.preamp_poles_hz holds one or two poles")

        # Check the scalars that must be positive
        positive = {
            "corner.vdd": self.corner.vdd,
            "ladder.resistance_ohm": self.ladder.resistance_ohm,
            "ladder.coupling_f": self.ladder.coupling_f,
            "ladder.power_w": self.ladder.power_w,
            "folders.amplitude_v": folders.amplitude_v,
            "folders.tail_current_a": folders.tail_current_a,
            "folders.load_ohm": folders.load_ohm,
            "folders.pole_hz": folders.pole_hz,
            "folders.input_pole_hz": folders.input_pole_hz,
            "comparator.preamp_gain": comparator.preamp_gain,
            "comparator.input_noise_v": comparator.input_noise_v,
            "comparator.gm_over_c": comparator.gm_over_c,
            "comparator.jitter_s": comparator.jitter_s,
        }
        positive.update({f"folders.widths_v[{j}][{k}]": folders.widths_v[j][k]
                         for j in range(FOLDERS) for k in range(PAIRS)})
        positive.update({f"comparator.preamp_poles_hz[{i}]": pole
                         for i, pole in enumerate(comparator.preamp_poles_hz)})
        if self.mismatch is not None:
            for field in dataclasses.fields(Mismatch):
                positive[f"mismatch.{field.name}"] = getattr(self.mismatch, field.name)
        for name, value in positive.items():
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ParameterError(f"{name} must be a positive number, not {value!r}")
        if not 0.9 < folders.input_gain <= 1:
            raise ParameterError(f"folders.input_gain must lie in (0.9, 1], not {folders.input_gain!r}")
        if not self.corner.vrefp > self.corner.vrefn > 0:
            raise ParameterError("corner references must satisfy vrefp > vrefn > 0")


def _shape(value, shape, name):
    """Raise unless value is a nested list of finite numbers of the given shape."""
    if len(shape) == 1:
        if not isinstance(value, list) or len(value) != shape[0]:
            raise ParameterError(f"{name} must hold {shape[0]} values")
        for item in value:
            if not isinstance(item, (int, float)) or not math.isfinite(item):
                raise ParameterError(f"{name} holds {item!r}, not a finite number")
        return
    if not isinstance(value, list) or len(value) != shape[0]:
        raise ParameterError(f"{name} must hold {shape[0]} rows")
    for index, row in enumerate(value):
        _shape(row, shape[1:], f"{name}[{index}]")
