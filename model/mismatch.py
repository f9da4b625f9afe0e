"""Block mismatch from fixed-seed samples at the corner, and parts drawn from it."""

import json
import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .channel import (CHOP_PERIOD_S, MODES, Channel, Comparator, ParamError, nominal_current_a,
                      read_json_file)

SAMPLES = 30
GAIN_STEPS = 5

# DAC BIT CELLS
# The base cell is on at CODE 0, and bit k adds the cell of weight 2^k. A
# cell's current is read as the current at its code less the CODE 0 current.
CELLS = ("base", "bit0", "bit1", "bit2")
CELL_CODES = (0, 1, 2, 4)


def cell_currents_ua(currents):
    """Currents of the four cells of one mode from its currents at CELL_CODES."""
    base = currents[0]
    return [base] + [current - base for current in currents[1:]]


def cells_on(code):
    """The cells that a code enables, as indices into CELLS."""
    return [0] + [1 + bit for bit in range(3) if (code >> bit) & 1]


# SAMPLE HEADER
# A sample is the corner's header with the kit's mismatch switched on and
# its own seed, as a mismatch sample of the sign-off is.
MISMATCH_SWITCH = re.compile(r"^\.param MC_MM_SWITCH=0\s*$", re.MULTILINE)
SEED_OPTION = re.compile(r"^(\.option[^\n]*\bseed=)\d+", re.MULTILINE)


def sample_header(text, seed):
    switched, switches = MISMATCH_SWITCH.subn(".param MC_MM_SWITCH=1", text)
    seeded, seeds = SEED_OPTION.subn(rf"\g<1>{seed}", switched)
    if switches != 1 or seeds != 1:
        raise ParamError("the corner's header has no single mismatch switch and seed option "
                         f"({switches} switches, {seeds} seeds)")
    return seeded


# SAMPLE RECORD
@dataclass(frozen=True)
class Samples:
    corner: str
    gain: np.ndarray            # (samples, 5) amplifier gain at each step, V/V
    current_ua: np.ndarray      # (samples, 2, 4) source current per mode at CELL_CODES
    offset_mv: np.ndarray       # (samples, 2) preamplifier offset of the VL and VH comparators
    output_offset_mv: np.ndarray    # (samples,) amplifier output offset at 32 dB, inputs shorted

    def gain_deviation(self):
        """Each sample's gain at each step against the samples' mean, as a ratio less one."""
        return self.gain / self.gain.mean(axis=0) - 1

    def cell_deviation_ua(self):
        """(samples, 8) deviation of every cell's current from its mean, mode by mode."""
        cells = np.array([[cell_currents_ua(list(mode)) for mode in sample] for sample in self.current_ua])
        flat = cells.reshape(len(cells), -1)
        return flat - flat.mean(axis=0)

    def offset_sigma_mv(self):
        return self.offset_mv.std(axis=0, ddof=1)

    def base_sigma_pct(self, mode):
        """Sigma of the CODE 0 current of one mode, the injector_mismatch figure's spread."""
        currents = self.current_ua[:, mode, 0]
        return 100 * currents.std(ddof=1) / currents.mean()

    def gain_sigma_pct(self, step):
        return 100 * self.gain_deviation()[:, step].std(ddof=1)


def samples_to_dict(samples):
    return {"corner": samples.corner,
            "gain": samples.gain.tolist(),
            "current_ua": samples.current_ua.tolist(),
            "offset_mv": samples.offset_mv.tolist(),
            "output_offset_mv": samples.output_offset_mv.tolist()}


def _array(data, key, shape):
    try:
        values = np.array(data[key], dtype=float)
    except (KeyError, TypeError, ValueError):
        raise ParamError(f"samples {key} are missing or not numbers") from None
    if values.ndim != len(shape) or values.shape[1:] != shape[1:] or len(values) < 3:
        raise ParamError(f"samples {key} have the shape {values.shape}, not (N, {', '.join(map(str, shape[1:]))})")
    if not np.isfinite(values).all():
        raise ParamError(f"samples {key} hold a value that is not finite")
    return values


def samples_from_dict(data):
    if not isinstance(data, dict) or not isinstance(data.get("corner"), str):
        raise ParamError("the sample file must hold one JSON object with its corner")
    gain = _array(data, "gain", (None, GAIN_STEPS))
    current = _array(data, "current_ua", (None, len(MODES), len(CELL_CODES)))
    offset = _array(data, "offset_mv", (None, 2))
    output_offset = _array(data, "output_offset_mv", (None,))
    if not len(gain) == len(current) == len(offset) == len(output_offset):
        raise ParamError("the sample file's lists have different lengths")
    return Samples(data["corner"], gain, current, offset, output_offset)


def save_samples(samples, path):
    Path(path).write_text(json.dumps(samples_to_dict(samples), indent=1) + "\n")


def load_samples(path):
    return read_json_file(path, "sample", samples_from_dict)


# PARTS
# A part draws the amplifier's five gains, the DAC's eight cell currents
# and the two comparator offsets from normal distributions with the spread
# of the samples. The gains and cells keep the samples' covariance, so the
# bias chain that every cell shares moves them together, while each cell
# also keeps its own spread. A part reads
#   gain(step) = gain_corner(step) (1 + g_step)
#   I(mode, code) = I_corner(mode, code) + sum of d_cell over the cells the code enables
#   offset = offset_corner + o
@dataclass(frozen=True)
class Spread:
    gain_covariance: np.ndarray
    cell_covariance_ua2: np.ndarray
    offset_sigma_mv: np.ndarray


def spread_of(samples):
    return Spread(np.cov(samples.gain_deviation(), rowvar=False),
                  np.cov(samples.cell_deviation_ua(), rowvar=False),
                  samples.offset_sigma_mv())


def quiet_spread():
    return Spread(np.zeros((GAIN_STEPS, GAIN_STEPS)),
                  np.zeros((2 * len(CELLS), 2 * len(CELLS))),
                  np.zeros(2))


def draw_part(params, spread, rng):
    gain = rng.multivariate_normal(np.zeros(GAIN_STEPS), spread.gain_covariance)
    cells = rng.multivariate_normal(np.zeros(2 * len(CELLS)), spread.cell_covariance_ua2)
    cells = cells.reshape(len(MODES), len(CELLS))
    offsets = spread.offset_sigma_mv * rng.standard_normal(2)
    low = params.comparator_vl
    high = params.comparator_vh
    return replace(
        params,
        gain=tuple(value * (1 + share) for value, share in zip(params.gain, gain)),
        current_ua={name: tuple(value + cells[mode, cells_on(code)].sum()
                                for code, value in enumerate(params.current_ua[name]))
                    for mode, name in enumerate(MODES)},
        comparator_vl=Comparator(low.offset_mv + offsets[0], low.noise_mv_rms),
        comparator_vh=Comparator(high.offset_mv + offsets[1], high.noise_mv_rms),
    )


def readout_yield_pct(params, spread, parts, seed, limit_pct=5.0):
    """Share of parts whose worst state reads within limit_pct, and the worst part's error."""
    rng = np.random.default_rng(seed)
    good = 0
    worst_seen = 0.0
    for _ in range(parts):
        error = abs(Channel(draw_part(params, spread, rng)).worst_state()[0])
        worst_seen = max(worst_seen, error)
        good += error <= limit_pct
    return 100 * good / parts, worst_seen


# RIPPLE
# The amplifier's output offset Vo is chopped by the demodulator into a
# square of +-Vo at 5 kHz, which the filter leaves as a ripple of
# +-Vo tanh(h / (2 tau)) about the mean, h the half period. Against a reading
# at VL it is the largest share of any held reading.
def offset_ripple_pct(output_offset_v, tau_s, reading_v, period_s=CHOP_PERIOD_S):
    return 100 * abs(output_offset_v) * math.tanh(period_s / 2 / (2 * tau_s)) / reading_v


# NOMINAL CELL CURRENTS
def nominal_cell_ua(mode, cell):
    weight = 1 if cell == 0 else 1 << (cell - 1)
    return 1e6 * nominal_current_a(mode, 0) * weight


def cell_sigma_pct(spread):
    """Sigma of each cell's current against its nominal, mode by mode."""
    sigma = np.sqrt(np.diag(spread.cell_covariance_ua2)).reshape(len(MODES), len(CELLS))
    return {(MODES[mode], CELLS[cell]): 100 * sigma[mode, cell] / nominal_cell_ua(mode, cell)
            for mode in range(len(MODES)) for cell in range(len(CELLS))}
