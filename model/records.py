"""Long decision records and mismatch parts of the channel model."""

import math

import numpy as np

from .channel import CHOP_PERIOD_S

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


# LOCK FALLS
# While LOCK is high the search steps only after two out-of-window dwells in
# a row, and no timed restart is left, so at a steady reading inside the
# window every fall of LOCK is such a pair. A fall starts the count again.
def lock_falls(decisions):
    """Falls of LOCK over a sequence of dwell decisions at a locked reading."""
    falls = 0
    missed = False
    for decision in decisions:
        if decision == HOLD:
            missed = False
        elif missed:
            falls += 1
            missed = False
        else:
            missed = True
    return falls


def lock_fall_share(wrong_share):
    """Falls per dwell with independent dwells, each wrong with wrong_share.

    A pair of wrong dwells in a row, counted again after each, takes
    (1 + p) / p^2 dwells on average.
    """
    return wrong_share ** 2 / (1 + wrong_share)


def lock_losses_per_hour(wrong, count):
    """Falls of LOCK per hour at the worse reading inside the window."""
    worst = max(wrong["vl_inside"], wrong["vh_inside"]) / count
    return lock_fall_share(worst) * 3600 / DWELL_S
