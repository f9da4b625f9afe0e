"""Behavioural model of the skin impedance channel."""

import json
import math
from dataclasses import dataclass

CHOP_PERIOD_S = 200e-6
MODES = ("tissue", "load")
CODES = range(8)
GAIN_STEPS = range(5)

# WINDOW
# The comparator thresholds as shares of VDD, set by the reference string.
VL_SHARE = 0.05
VH_SHARE = 0.2


class ParamError(ValueError):
    """A parameter file that is missing, garbled or incomplete."""


# NOMINAL DESIGN
def nominal_gain(step):
    return 10 ** (0.4 * step)


def nominal_current_a(mode, code):
    return (5e-6 + 15e-6 * mode) * (1 + code)


# BENCH SKIN MODEL
# Rs = 0.2 R in series with 0.8 R across a capacitor of 10 us / (0.8 R).
# A square wave through one pole of time constant tau keeps, in its
# demodulated mean over a half period h = T / 2, the share
#   D(tau) = 1 - tanh(x) / x,  x = h / (2 tau),
# so the skin alone reads Z = Rs + Rp D(10 us).
SKIN_TAU_S = 10e-6


def demodulated_share(tau_s, period_s=CHOP_PERIOD_S):
    if tau_s <= 0:
        return 1.0
    x = period_s / (4 * tau_s)
    return 1 - math.tanh(x) / x


# The amplifier is taken as one pole whose time constant is its delay at
# low frequency, which sets the area that each edge loses. Behind it the
# parallel part sees two poles, whose share follows from partial fractions.
def skin_demodulated_ohm(load_ohm, period_s=CHOP_PERIOD_S, amplifier_delay_s=0.0):
    series = 0.2 * load_ohm
    parallel = 0.8 * load_ohm
    skin_share = demodulated_share(SKIN_TAU_S, period_s)
    if amplifier_delay_s <= 0:
        return series + parallel * skin_share
    amplifier_share = demodulated_share(amplifier_delay_s, period_s)
    both = ((SKIN_TAU_S * skin_share - amplifier_delay_s * amplifier_share)
            / (SKIN_TAU_S - amplifier_delay_s))
    return series * amplifier_share + parallel * both


@dataclass(frozen=True)
class Comparator:
    offset_mv: float
    noise_mv_rms: float


@dataclass(frozen=True)
class Params:
    corner: str
    vdd_v: float
    gain: tuple                 # V/V at steps 0 to 4
    current_ua: dict            # peak skin current per mode and code, at 0 V across the skin
    demodulator_gain: float     # V/V
    demodulator_tau_us: float
    comparator_vl: Comparator
    comparator_vh: Comparator
    current_slope_ua_per_v: dict = None     # change of the skin current with the skin voltage
    amplifier_delay_us: tuple = None        # low-frequency group delay at steps 0 to 4

    def delay_s(self, step):
        if self.amplifier_delay_us is None:
            return 0.0
        return 1e-6 * self.amplifier_delay_us[step]

    def slope_ua_per_v(self, mode, code):
        if self.current_slope_ua_per_v is None:
            return 0.0
        return self.current_slope_ua_per_v[MODES[mode]][code]

    @property
    def vl_v(self):
        return VL_SHARE * self.vdd_v

    @property
    def vh_v(self):
        return VH_SHARE * self.vdd_v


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
def _lookup(data, keys):
    value = data
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise ParamError(f"parameter {'.'.join(keys)} is missing")
        value = value[key]
    return value


def _finite(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParamError(f"parameter {name} is not a finite number: {value!r}")
    return float(value)


def _number(data, *keys):
    return _finite(_lookup(data, keys), ".".join(keys))


def _numbers(data, count, *keys):
    values = _lookup(data, keys)
    path = ".".join(keys)
    if not isinstance(values, list) or len(values) != count:
        raise ParamError(f"parameter {path} must be a list of {count} numbers")
    return tuple(_finite(value, f"{path}[{index}]") for index, value in enumerate(values))


def params_to_dict(params):
    data = {
        "corner": params.corner,
        "vdd_v": params.vdd_v,
        "gain": list(params.gain),
        "current_ua": {name: list(params.current_ua[name]) for name in MODES},
        "demodulator_gain": params.demodulator_gain,
        "demodulator_tau_us": params.demodulator_tau_us,
        "comparator": {
            "vl": {"offset_mv": params.comparator_vl.offset_mv,
                   "noise_mv_rms": params.comparator_vl.noise_mv_rms},
            "vh": {"offset_mv": params.comparator_vh.offset_mv,
                   "noise_mv_rms": params.comparator_vh.noise_mv_rms},
        },
    }
    if params.current_slope_ua_per_v is not None:
        data["current_slope_ua_per_v"] = {name: list(params.current_slope_ua_per_v[name])
                                          for name in MODES}
    if params.amplifier_delay_us is not None:
        data["amplifier_delay_us"] = list(params.amplifier_delay_us)
    return data


def params_from_dict(data):
    if not isinstance(data, dict):
        raise ParamError("the parameter file must hold one JSON object")
    corner = data.get("corner")
    if not isinstance(corner, str):
        raise ParamError("parameter corner is missing")

    # The slope and the delay are optional, because ideal blocks have none.
    slope = None
    if "current_slope_ua_per_v" in data:
        slope = {name: _numbers(data, 8, "current_slope_ua_per_v", name) for name in MODES}
    delay = None
    if "amplifier_delay_us" in data:
        delay = _numbers(data, 5, "amplifier_delay_us")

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
        current_slope_ua_per_v=slope,
        amplifier_delay_us=delay,
    )


def read_json_file(path, kind, parse):
    """parse() of a JSON file, every failure a ParamError that names the file."""
    try:
        with open(path) as handle:
            data = json.load(handle)
    except FileNotFoundError:
        raise ParamError(f"{kind} file {path} does not exist") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParamError(f"{kind} file {path} is not valid JSON: {error}") from None
    try:
        return parse(data)
    except ParamError as error:
        raise ParamError(f"{kind} file {path}: {error}") from None


def load_params(path):
    return read_json_file(path, "parameter", params_from_dict)


def save_params(params, path):
    with open(path, "w") as handle:
        json.dump(params_to_dict(params), handle, indent=2)
        handle.write("\n")


# CHANNEL
class Channel:
    def __init__(self, params):
        self.params = params

    def current_a(self, mode, code, load_ohm=0.0):
        """Skin current, with the source's own slope against the mean skin voltage."""
        current = 1e-6 * self.params.current_ua[MODES[mode]][code]
        slope = 1e-6 * self.params.slope_ua_per_v(mode, code)
        return current / (1 - slope * skin_demodulated_ohm(load_ohm))

    def output_v(self, load_ohm, mode, code, step):
        """Mean demodulated differential output over whole chopping cycles."""
        p = self.params
        return (p.demodulator_gain * p.gain[step] * self.current_a(mode, code, load_ohm)
                * skin_demodulated_ohm(load_ohm, amplifier_delay_s=p.delay_s(step)))

    def reading_ohm(self, output_v, mode, code, step):
        return output_v / (nominal_gain(step) * nominal_current_a(mode, code))

    def readout_error_pct(self, load_ohm, mode, code, step):
        reading = self.reading_ohm(self.output_v(load_ohm, mode, code, step), mode, code, step)
        return 100 * (reading / skin_demodulated_ohm(load_ohm) - 1)

    def worst_state(self):
        """Largest absolute readout error over every state, each read at its middle load."""
        worst = None
        for mode in range(len(MODES)):
            for code in CODES:
                for step in GAIN_STEPS:
                    load = self.middle_load_ohm(mode, code, step)
                    error = self.readout_error_pct(load, mode, code, step)
                    if worst is None or abs(error) > abs(worst[0]):
                        worst = (error, mode, code, step)
        return worst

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
