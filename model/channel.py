"""Behavioural model of the skin impedance channel."""

import json
import math
from dataclasses import dataclass

CHOP_PERIOD_S = 200e-6
MODES = ("tissue", "load")
CODES = range(8)
GAIN_STEPS = range(5)


class ParamError(ValueError):
    """A parameter file that is missing, garbled or incomplete."""


# NOMINAL DESIGN
def nominal_gain(step):
    return 10 ** (0.4 * step)


def nominal_current_a(mode, code):
    return (5e-6 + 15e-6 * mode) * (1 + code)


# BENCH SKIN MODEL
# Rs = 0.2 R in series with 0.8 R across a capacitor of 10 us / (0.8 R).
# Under a square current the parallel part charges with tau = 10 us, so the
# demodulated mean over a half period h = T / (2 tau) is
#   Z = Rs + Rp * (1 - (2 / h) * tanh(h / 2)).
def skin_demodulated_ohm(load_ohm, period_s=CHOP_PERIOD_S):
    series = 0.2 * load_ohm
    parallel = 0.8 * load_ohm
    tau = 10e-6
    h = period_s / (2 * tau)
    return series + parallel * (1 - (2 / h) * math.tanh(h / 2))


@dataclass(frozen=True)
class Comparator:
    offset_mv: float
    noise_mv_rms: float


@dataclass(frozen=True)
class Params:
    corner: str
    vdd_v: float
    gain: tuple                 # V/V at steps 0 to 4
    current_ua: dict            # peak skin current per mode and code
    demodulator_gain: float     # V/V
    demodulator_tau_us: float
    comparator_vl: Comparator
    comparator_vh: Comparator

    @property
    def vl_v(self):
        return self.vdd_v / 20

    @property
    def vh_v(self):
        return self.vdd_v / 5


def nominal_params(vdd_v=1.8):
    return Params(
        corner="nominal",
        vdd_v=vdd_v,
        gain=tuple(nominal_gain(step) for step in GAIN_STEPS),
        current_ua={name: tuple(1e6 * nominal_current_a(mode, code) for code in CODES)
                    for mode, name in enumerate(MODES)},
        demodulator_gain=1.0,
        demodulator_tau_us=120.0,
        comparator_vl=Comparator(0.0, 0.0),
        comparator_vh=Comparator(0.0, 0.0),
    )


# PARAMETER FILE
def _number(data, *keys):
    value = data
    path = ".".join(keys)
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise ParamError(f"parameter {path} is missing")
        value = value[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParamError(f"parameter {path} is not a finite number: {value!r}")
    return float(value)


def _numbers(data, count, *keys):
    values = data
    path = ".".join(keys)
    for key in keys:
        if not isinstance(values, dict) or key not in values:
            raise ParamError(f"parameter {path} is missing")
        values = values[key]
    if not isinstance(values, list) or len(values) != count:
        raise ParamError(f"parameter {path} must be a list of {count} numbers")
    for index, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParamError(f"parameter {path}[{index}] is not a finite number: {value!r}")
    return tuple(float(value) for value in values)


def params_from_dict(data):
    if not isinstance(data, dict):
        raise ParamError("the parameter file must hold one JSON object")
    corner = data.get("corner")
    if not isinstance(corner, str):
        raise ParamError("parameter corner is missing")
    return Params(
        corner=corner,
        vdd_v=_number(data, "vdd_v"),
        gain=_numbers(data, 5, "gain"),
        current_ua={name: _numbers(data, 8, "current_ua", name) for name in MODES},
        demodulator_gain=_number(data, "demodulator_gain"),
        demodulator_tau_us=_number(data, "demodulator_tau_us"),
        comparator_vl=Comparator(_number(data, "comparator", "vl", "offset_mv"),
                                 _number(data, "comparator", "vl", "noise_mv_rms")),
        comparator_vh=Comparator(_number(data, "comparator", "vh", "offset_mv"),
                                 _number(data, "comparator", "vh", "noise_mv_rms")),
    )


def load_params(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except FileNotFoundError:
        raise ParamError(f"parameter file {path} does not exist") from None
    except json.JSONDecodeError as error:
        raise ParamError(f"parameter file {path} is not valid JSON: {error}") from None
    return params_from_dict(data)


# CHANNEL
class Channel:
    def __init__(self, params):
        self.params = params

    def current_a(self, mode, code):
        return 1e-6 * self.params.current_ua[MODES[mode]][code]

    def output_v(self, load_ohm, mode, code, step):
        """Mean demodulated differential output over whole chopping cycles."""
        p = self.params
        return (p.demodulator_gain * p.gain[step] * self.current_a(mode, code)
                * skin_demodulated_ohm(load_ohm))

    def reading_ohm(self, output_v, mode, code, step):
        return output_v / (nominal_gain(step) * nominal_current_a(mode, code))

    def readout_error_pct(self, load_ohm, mode, code, step):
        reading = self.reading_ohm(self.output_v(load_ohm, mode, code, step), mode, code, step)
        return 100 * (reading / skin_demodulated_ohm(load_ohm) - 1)

    def middle_load_ohm(self, mode, code, step):
        """Load whose nominal output sits halfway between VL and VH."""
        target = (self.params.vl_v + self.params.vh_v) / 2
        per_ohm = nominal_gain(step) * nominal_current_a(mode, code) * skin_demodulated_ohm(1.0)
        return target / per_ohm

    def decide(self, output_v, rng=None):
        """Comparator outputs (hi, lo_ok) at one strobe."""
        p = self.params
        low = p.comparator_vl
        high = p.comparator_vh
        low_noise = rng.gauss(0, low.noise_mv_rms) if rng else 0.0
        high_noise = rng.gauss(0, high.noise_mv_rms) if rng else 0.0
        lo_ok = output_v > p.vl_v + 1e-3 * (low.offset_mv + low_noise)
        hi = output_v > p.vh_v + 1e-3 * (high.offset_mv + high_noise)
        return hi, lo_ok

    def settle(self, start_v, target_v, time_s):
        """Demodulator output after time_s of a step from start_v to target_v."""
        tau = 1e-6 * self.params.demodulator_tau_us
        return target_v + (start_v - target_v) * math.exp(-time_s / tau)
