from dataclasses import replace

import numpy as np
import pytest

from model import Channel, Comparator, load_params, nominal_params
from model.records import (DWELL_S, HOLD, TOO_HIGH, TOO_LOW, dwell_decision, dwells,
                           expected_wrong_shares, lock_fall_share, lock_falls,
                           lock_losses_per_hour, wrong_dwell_counts)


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
    # Every dwell is wrong, so LOCK falls on every second dwell.
    assert lock_losses_per_hour(wrong, 10_000) == pytest.approx(0.5 * 3600 / DWELL_S)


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


# LOCK FALLS
@pytest.mark.parametrize("decisions, falls", [
    ([HOLD] * 50, 0),
    ([TOO_LOW, HOLD] * 20, 0),
    ([TOO_HIGH, HOLD, TOO_LOW, HOLD], 0),
    ([TOO_LOW, TOO_LOW], 1),
    ([TOO_LOW, TOO_HIGH], 1),
    ([TOO_LOW, TOO_LOW, TOO_LOW], 1),
    ([TOO_LOW] * 4, 2),
    ([TOO_HIGH, TOO_HIGH, HOLD, TOO_LOW, HOLD, TOO_LOW, TOO_LOW], 2),
])
def test_lock_falls_after_two_dwells_in_a_row(decisions, falls):
    assert lock_falls(decisions) == falls


def test_steady_reading_never_drops_lock():
    assert lock_losses_per_hour({"vl_inside": 0, "vh_inside": 0}, 1_000_000) == 0.0


# With 1 mV of noise at VL and a reading 1 mV inside it, p = 0.2921 of the
# dwells are wrong, and LOCK falls on p^2 / (1 + p) = 0.0660 of them.
def test_fall_share_follows_a_record():
    params = comparators(nominal_params(), (0.0, 1.0), (0.0, 1.0))
    count = 400_000
    record = dwells(params, params.vl_v + 1e-3, count, np.random.default_rng(11))
    share = float(np.mean(record != HOLD))
    assert share == pytest.approx(0.2921, abs=0.003)
    assert lock_falls(record) / count == pytest.approx(lock_fall_share(share), abs=0.002)
    assert lock_fall_share(0.2921) == pytest.approx(0.0660, abs=1e-4)

    wrong = wrong_dwell_counts(params, count, seed=11)
    per_hour = lock_losses_per_hour(wrong, count)
    assert per_hour == pytest.approx(0.0660 * 3600 / DWELL_S, rel=0.03)
