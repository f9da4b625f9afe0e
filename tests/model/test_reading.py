from dataclasses import replace

import pytest

from model import Channel, load_params, nominal_params, skin_demodulated_ohm


# HAND-WORKED CASE
# 32 dB step read 2 % high (40.6069 V/V against 39.8107) and the tissue
# CODE 0 current 1 % low (4.95 uA against 5 uA). At 1 kOhm the skin reads
# 200 + 800 (1 - 0.2 tanh 5) = 840.0145 Ohm, so the output is
# 40.6069 x 4.95 uA x 840.0145 Ohm = 168.8465 mV and the error
# 1.02 x 0.99 - 1 = +0.98 %.
def test_skin_reading_by_hand():
    assert skin_demodulated_ohm(1000) == pytest.approx(840.0145, abs=1e-4)


def test_known_gain_and_current(cases):
    channel = Channel(load_params(cases / "model_known.json"))
    assert channel.output_v(1000, 0, 0, 4) == pytest.approx(0.1688465, rel=1e-6)
    assert channel.readout_error_pct(1000, 0, 0, 4) == pytest.approx(0.98, abs=1e-5)


def test_other_states_of_the_known_file_read_true(cases):
    channel = Channel(load_params(cases / "model_known.json"))
    assert channel.readout_error_pct(7071, 0, 1, 2) == pytest.approx(0.0, abs=1e-5)
    assert channel.readout_error_pct(707.1, 1, 3, 3) == pytest.approx(0.0, abs=1e-5)


def test_middle_load_reads_middle_of_window():
    channel = Channel(nominal_params())
    for mode, code, step in ((0, 0, 0), (1, 7, 4), (0, 5, 2)):
        load = channel.middle_load_ohm(mode, code, step)
        assert channel.output_v(load, mode, code, step) == pytest.approx(0.225, rel=1e-9)


# SOURCE SLOPE
# With 1 uA/V of slope, a 5 uA source across 1 MOhm of demodulated skin
# gives I = 5 uA / (1 - 1e-6 x 1e6) unless the slope is applied as a
# share, so a slope of 0.1 uA/V gives 5 / (1 - 0.1) = 5.5556 uA.
def test_source_slope():
    params = nominal_params()
    slopes = {"tissue": (0.1,) * 8, "load": (0.0,) * 8}
    channel = Channel(replace(params, current_slope_ua_per_v=slopes))
    load = 1e6 / skin_demodulated_ohm(1.0)
    assert channel.current_a(0, 0, load) == pytest.approx(5e-6 / 0.9, rel=1e-9)
    assert channel.current_a(1, 0, load) == pytest.approx(20e-6, rel=1e-9)


def test_settle_moves_toward_target():
    channel = Channel(nominal_params())
    tau = 120e-6
    assert channel.settle(0.0, 0.2, tau) == pytest.approx(0.2 * (1 - 0.36787944), rel=1e-6)
    assert channel.settle(0.3, 0.1, 0.0) == pytest.approx(0.3)


# AMPLIFIER DELAY
# 0.42 us of delay keeps D = 1 - 0.42 / 50 = 0.9916 of each half period
# (tanh of 119 is 1). Rs reads 200 x 0.9916 = 198.32 Ohm, and Rp behind both
# poles 800 (10 x 0.80002 - 0.42 x 0.9916) / 9.58 = 633.30 Ohm, 831.62 in all.
def test_amplifier_delay_by_hand():
    assert skin_demodulated_ohm(1000, amplifier_delay_s=0.42e-6) == pytest.approx(831.62, abs=0.01)
    assert skin_demodulated_ohm(1000, amplifier_delay_s=1e-15) == pytest.approx(840.0145, abs=1e-4)


def test_amplifier_delay_lowers_the_output(cases):
    params = load_params(cases / "model_known.json")
    slow = replace(params, amplifier_delay_us=(0.0, 0.0, 0.0, 0.0, 0.42))
    assert Channel(slow).output_v(1000, 0, 0, 4) == pytest.approx(0.1688465 * 831.6152 / 840.0145,
                                                                  rel=1e-6)
    assert Channel(slow).output_v(1000, 0, 0, 3) == pytest.approx(Channel(params).output_v(1000, 0, 0, 3))
