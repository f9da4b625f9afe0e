from dataclasses import replace

import pytest

from model import Channel, nominal_params


def with_currents(changes):
    params = nominal_params()
    currents = {name: list(values) for name, values in params.current_ua.items()}
    for (name, code), share in changes.items():
        currents[name][code] *= share
    return replace(params, current_ua={name: tuple(values) for name, values in currents.items()})


# Unequal errors in both orders, so that neither the first nor the last state
# visited, nor the signed maximum, can pass for the worst.
@pytest.mark.parametrize("changes, expected", [
    ({("tissue", 2): 1.03, ("load", 5): 0.96}, (-4.0, 1, 5)),
    ({("tissue", 2): 0.96, ("load", 5): 1.03}, (-4.0, 0, 2)),
    ({("tissue", 6): 1.045, ("load", 1): 0.97}, (4.5, 0, 6)),
    ({("tissue", 6): 0.97, ("load", 1): 1.045}, (4.5, 1, 1)),
])
def test_worst_state_in_both_orders(changes, expected):
    error, mode, code, step = Channel(with_currents(changes)).worst_state()
    assert error == pytest.approx(expected[0], abs=1e-6)
    assert (mode, code) == expected[1:]


def test_wrong_dac_bit_fails_five_percent():
    # Bit 2 one unit short in tissue mode: CODE 4 to 7 lose 5 uA.
    changes = {("tissue", code): (1 + code - 1) / (1 + code) for code in range(4, 8)}
    error, mode, code, _ = Channel(with_currents(changes)).worst_state()
    assert abs(error) > 5
    assert (mode, code) == (0, 4)


def test_wrong_gain_tap_fails_five_percent():
    params = nominal_params()
    gain = list(params.gain)
    gain[2] *= 1.06
    error, _, _, step = Channel(replace(params, gain=tuple(gain))).worst_state()
    assert error == pytest.approx(6.0, abs=1e-6)
    assert step == 2
