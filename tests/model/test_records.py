from dataclasses import replace

import numpy as np
import pytest

from model import Channel, Comparator, load_params, nominal_params
from model.records import (DWELL_S, HOLD, TOO_HIGH, TOO_LOW, dwell_decision,
                           expected_wrong_shares, load_sigmas, lock_losses_per_hour,
                           readout_yield_pct, wrong_dwell_counts)
from model.bench import MISMATCH_FILE


def comparators(params, low, high):
    return replace(params, comparator_vl=Comparator(*low), comparator_vh=Comparator(*high))


# STROBE DECISIONS
def test_decide_edges(cases):
    channel = Channel(load_params(cases / "model_known.json"))
    # VL 90 mV plus 2 mV of offset, VH 360 mV less 1.5 mV
    assert channel.decide(0.0915) == (False, False)
    assert channel.decide(0.0925) == (False, True)
    assert channel.decide(0.3580) == (False, True)
    assert channel.decide(0.3590) == (True, True)


@pytest.mark.parametrize("first, last, expected", [
    ((False, False), (False, True), TOO_LOW),
    ((False, True), (False, False), TOO_LOW),
    ((True, True), (False, True), HOLD),
    ((False, True), (True, True), HOLD),
    ((True, True), (True, True), TOO_HIGH),
    ((True, False), (True, True), TOO_LOW),
    ((False, True), (False, True), HOLD),
])
def test_dwell_rule(first, last, expected):
    decision = dwell_decision(np.array([first[0]]), np.array([first[1]]),
                              np.array([last[0]]), np.array([last[1]]))
    assert decision[0] == expected


# RECORDS
def test_quiet_comparators_never_decide_wrongly():
    params = comparators(nominal_params(), (0.0, 0.0), (0.0, 0.0))
    assert set(wrong_dwell_counts(params, 10_000, seed=1).values()) == {0}


def test_offset_beyond_the_margin_always_decides_wrongly():
    params = comparators(nominal_params(), (2.0, 0.0), (0.0, 0.0))
    wrong = wrong_dwell_counts(params, 10_000, seed=1)
    assert wrong == {"vl_outside": 0, "vl_inside": 10_000, "vh_inside": 0, "vh_outside": 0}
    assert lock_losses_per_hour(wrong, 10_000) == pytest.approx(3600 / DWELL_S)


# With 1 mV of noise at VL and readings 1 mV from it, a strobe is wrong with
# p = 0.1587. Either low strobe makes the dwell too low, so inside VL
# 1 - (1 - p)^2 = 0.2921 of the dwells are wrong, and outside only p^2 = 0.0252.
def test_noise_follows_the_dwell_rule():
    params = comparators(nominal_params(), (0.0, 1.0), (0.0, 1.0))
    count = 200_000
    wrong = wrong_dwell_counts(params, count, seed=7)
    assert wrong["vl_inside"] / count == pytest.approx(0.2921, abs=0.004)
    assert wrong["vl_outside"] / count == pytest.approx(0.0252, abs=0.002)
    assert wrong["vh_inside"] / count == pytest.approx(0.0252, abs=0.002)
    assert wrong["vh_outside"] / count == pytest.approx(0.2921, abs=0.004)

    expected = expected_wrong_shares(params)
    assert expected["vl_inside"] == pytest.approx(0.2921, abs=1e-4)
    assert expected["vl_outside"] == pytest.approx(0.0252, abs=1e-4)
    assert expected["vh_inside"] == pytest.approx(0.0252, abs=1e-4)
    assert expected["vh_outside"] == pytest.approx(0.2921, abs=1e-4)


def test_expected_shares_without_noise():
    params = comparators(nominal_params(), (2.0, 0.0), (-0.5, 0.0))
    assert expected_wrong_shares(params) == {"vl_outside": 0.0, "vl_inside": 1.0,
                                             "vh_inside": 0.0, "vh_outside": 0.0}


def test_records_repeat_with_their_seed():
    params = comparators(nominal_params(), (0.3, 0.5), (0.0, 0.5))
    assert wrong_dwell_counts(params, 50_000, seed=3) == wrong_dwell_counts(params, 50_000, seed=3)


# YIELD
def test_yield_bounds():
    quiet = {"gain_sigma_pct": 0.0, "current_sigma_pct": 0.0, "comparator_offset_sigma_mv": 0.0}
    share, worst = readout_yield_pct(nominal_params(), quiet, 20, seed=1)
    assert (share, worst) == (100.0, pytest.approx(0.0, abs=1e-9))

    params = nominal_params()
    high = replace(params, gain=tuple(1.06 * gain for gain in params.gain))
    share, worst = readout_yield_pct(high, quiet, 20, seed=1)
    assert (share, worst) == (0.0, pytest.approx(6.0, abs=1e-6))


# A current sigma of 3 % alone leaves |error| within 5 % for 90.4 % of parts.
def test_yield_follows_the_current_sigma():
    sigmas = {"gain_sigma_pct": 0.0, "current_sigma_pct": 3.0, "comparator_offset_sigma_mv": 0.0}
    share, _ = readout_yield_pct(nominal_params(), sigmas, 4000, seed=5)
    assert share == pytest.approx(90.4, abs=2.0)


def test_committed_sigmas():
    assert load_sigmas(MISMATCH_FILE) == {"gain_sigma_pct": 0.21, "current_sigma_pct": 0.3867,
                                          "comparator_offset_sigma_mv": 0.73}
