"""Long decision records and mismatch parts of the channel model."""

import json
import math
from dataclasses import replace

import numpy as np

from .channel import CHOP_PERIOD_S, MODES, Channel, Comparator, ParamError

DWELL_CYCLES = 4
DWELL_S = DWELL_CYCLES * CHOP_PERIOD_S
EDGE_MARGIN_V = 1e-3            # distance of the test readings from VL and VH

TOO_LOW = -1
HOLD = 0
TOO_HIGH = 1


# STROBES
def strobes(params, output_v, count, rng):
    """(hi, lo_ok) of count strobes at one output, with offset and fresh noise each."""
    low = params.comparator_vl
    high = params.comparator_vh
    low_trip = params.vl_v + 1e-3 * (low.offset_mv + low.noise_mv_rms * rng.standard_normal(count))
    high_trip = params.vh_v + 1e-3 * (high.offset_mv + high.noise_mv_rms * rng.standard_normal(count))
    return output_v > high_trip, output_v > low_trip


# DWELL DECISION
# Only the first and the last strobe of the last cycle of a dwell are read.
# Too low when either is below VL, too high when both are above VH and the
# dwell is not too low.
def dwell_decision(hi_first, lo_ok_first, hi_last, lo_ok_last):
    too_low = ~lo_ok_first | ~lo_ok_last
    too_high = hi_first & hi_last & ~too_low
    return np.where(too_low, TOO_LOW, np.where(too_high, TOO_HIGH, HOLD))


def dwells(params, output_v, count, rng):
    hi_first, lo_ok_first = strobes(params, output_v, count, rng)
    hi_last, lo_ok_last = strobes(params, output_v, count, rng)
    return dwell_decision(hi_first, lo_ok_first, hi_last, lo_ok_last)


def intended_decision(params, output_v):
    """What a noiseless comparator at the nominal thresholds decides."""
    if output_v < params.vl_v:
        return TOO_LOW
    if output_v > params.vh_v:
        return TOO_HIGH
    return HOLD


# WRONG DWELLS
def edge_readings(params, margin_v=EDGE_MARGIN_V):
    return {
        "vl_outside": params.vl_v - margin_v,
        "vl_inside": params.vl_v + margin_v,
        "vh_inside": params.vh_v - margin_v,
        "vh_outside": params.vh_v + margin_v,
    }


def wrong_dwell_counts(params, count, seed, margin_v=EDGE_MARGIN_V, chunk=1_000_000):
    """Wrong dwells out of count at each edge reading, from one fixed-seed record."""
    rng = np.random.default_rng(seed)
    wrong = {}
    for name, output_v in edge_readings(params, margin_v).items():
        intended = intended_decision(params, output_v)
        total = 0
        left = count
        while left > 0:
            size = min(chunk, left)
            total += int(np.count_nonzero(dwells(params, output_v, size, rng) != intended))
            left -= size
        wrong[name] = total
    return wrong


# The same shares from the normal distribution, which reach rates far below
# what a record of fixed length can show.
def below(threshold_v, output_v, comparator):
    """Chance that one strobe finds the output below threshold_v."""
    offset = threshold_v + 1e-3 * comparator.offset_mv - output_v
    sigma = 1e-3 * comparator.noise_mv_rms
    if sigma <= 0:
        return float(offset >= 0)
    return 0.5 * math.erfc(-offset / (sigma * math.sqrt(2)))


def expected_wrong_shares(params, margin_v=EDGE_MARGIN_V):
    shares = {}
    for name, output_v in edge_readings(params, margin_v).items():
        low = below(params.vl_v, output_v, params.comparator_vl)
        not_high = below(params.vh_v, output_v, params.comparator_vh)
        high = 1 - not_high
        not_low = (1 - low) ** 2
        either_low = low * (2 - low)

        # Each share is written without a difference of near-equal terms.
        wrong = {TOO_LOW: not_low,
                 TOO_HIGH: either_low + not_low * not_high * (1 + high),
                 HOLD: either_low + not_low * high ** 2}
        shares[name] = wrong[intended_decision(params, output_v)]
    return shares


def lock_losses_per_hour(wrong, count):
    """A locked channel reads inside the window, so a wrong dwell there clears LOCK."""
    worst = max(wrong["vl_inside"], wrong["vh_inside"])
    return worst / count * 3600 / DWELL_S


# MISMATCH PARTS
def load_sigmas(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
        return {name: float(data[name]["sigma"]) for name in
                ("gain_sigma_pct", "current_sigma_pct", "comparator_offset_sigma_mv")}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ParamError(f"mismatch file {path}: {error}") from None


def draw_part(params, sigmas, rng):
    gain_scale = 1 + 0.01 * sigmas["gain_sigma_pct"] * rng.standard_normal(len(params.gain))
    current_scale = 1 + 0.01 * sigmas["current_sigma_pct"] * rng.standard_normal()
    offsets = sigmas["comparator_offset_sigma_mv"] * rng.standard_normal(2)
    low = params.comparator_vl
    high = params.comparator_vh
    return replace(
        params,
        gain=tuple(gain * scale for gain, scale in zip(params.gain, gain_scale)),
        current_ua={name: tuple(current_scale * value for value in params.current_ua[name])
                    for name in MODES},
        comparator_vl=Comparator(low.offset_mv + offsets[0], low.noise_mv_rms),
        comparator_vh=Comparator(high.offset_mv + offsets[1], high.noise_mv_rms),
    )


def readout_yield_pct(params, sigmas, parts, seed, limit_pct=5.0):
    """Share of parts whose worst state reads within limit_pct."""
    rng = np.random.default_rng(seed)
    good = 0
    worst_seen = 0.0
    for _ in range(parts):
        error = abs(Channel(draw_part(params, sigmas, rng)).worst_state()[0])
        worst_seen = max(worst_seen, error)
        good += error <= limit_pct
    return 100 * good / parts, worst_seen

