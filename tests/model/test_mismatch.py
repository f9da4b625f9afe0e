import json
from dataclasses import replace

import numpy as np
import pytest

from model import ParamError, nominal_params
from model.mismatch import (CELL_CODES, GAIN_STEPS, Samples, Spread, cell_currents_ua, cells_on,
                            draw_part, load_samples, nominal_cell_ua, offset_ripple_pct, quiet_spread,
                            readout_yield_pct, sample_header, save_samples, spread_of)

HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include models_fet.spice
.option seed=1 reltol=1e-4
.temp 27
"""


# SAMPLE HEADER
def test_header_switches_mismatch_on_with_its_seed():
    text = sample_header(HEADER, 17)
    assert ".param MC_MM_SWITCH=1\n" in text
    assert ".option seed=17 reltol=1e-4\n" in text
    assert ".param MC_PR_SWITCH=0\n" in text


@pytest.mark.parametrize("broken", [
    HEADER.replace(".param MC_MM_SWITCH=0\n", ""),
    HEADER.replace("seed=1 ", ""),
    HEADER + ".param MC_MM_SWITCH=0\n",
])
def test_header_without_one_switch_and_seed_fails(broken):
    with pytest.raises(ParamError, match="mismatch switch"):
        sample_header(broken, 3)


# BIT CELLS
def test_cell_currents_from_single_cell_codes():
    assert cell_currents_ua([5.0, 10.5, 14.0, 26.0]) == [5.0, 5.5, 9.0, 21.0]


@pytest.mark.parametrize("code, cells", [(0, [0]), (1, [0, 1]), (2, [0, 2]), (5, [0, 1, 3]), (7, [0, 1, 2, 3])])
def test_cells_of_a_code(code, cells):
    assert cells_on(code) == cells


def test_nominal_cells_add_up_to_the_code_current():
    for mode in (0, 1):
        for code in range(8):
            total = sum(nominal_cell_ua(mode, cell) for cell in cells_on(code))
            assert total == pytest.approx((5 + 15 * mode) * (1 + code))


# SAMPLE FILE
def samples(count=4):
    rng = np.random.default_rng(2)
    gain = 1 + 0.01 * rng.standard_normal((count, GAIN_STEPS))
    current = np.array([[[5, 10, 15, 25], [20, 40, 60, 100]]] * count, dtype=float)
    current += 0.05 * rng.standard_normal(current.shape)
    return Samples("tt", gain, current, rng.standard_normal((count, 2)), rng.standard_normal(count))


def test_sample_file_round_trip(tmp_path):
    original = samples()
    save_samples(original, tmp_path / "samples.json")
    back = load_samples(tmp_path / "samples.json")
    assert back.corner == "tt"
    np.testing.assert_array_equal(back.current_ua, original.current_ua)


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("gain"), "gain"),
    (lambda data: data["current_ua"][1].pop(), "current_ua"),
    (lambda data: data["current_ua"].pop(), "different lengths"),
    (lambda data: [row.append(1.0) for row in data["gain"]], "shape"),
    (lambda data: data["offset_mv"][0].__setitem__(0, "x"), "offset_mv"),
    (lambda data: data["gain"][2].__setitem__(1, float("nan")), "not finite"),
    (lambda data: data.pop("corner"), "corner"),
    (lambda data: data["output_offset_mv"].pop(), "different lengths"),
])
def test_garbled_sample_file_fails(tmp_path, change, message):
    path = tmp_path / "samples.json"
    save_samples(samples(), path)
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    with pytest.raises(ParamError, match=message):
        load_samples(path)


def test_missing_sample_file(tmp_path):
    with pytest.raises(ParamError, match="does not exist"):
        load_samples(tmp_path / "absent.json")


# SPREAD
def test_spread_of_known_samples():
    gain = np.array([[1.0] * 5, [1.02] * 5, [0.98] * 5])
    current = np.zeros((3, 2, len(CELL_CODES)))
    current[:, 0, 0] = [4.9, 5.0, 5.1]
    offsets = np.array([[1.0, -2.0], [-1.0, 2.0], [0.0, 0.0]])
    spread = spread_of(Samples("tt", gain, current, offsets, np.zeros(3)))
    assert spread.gain_covariance[4, 4] == pytest.approx(0.02 ** 2)
    assert spread.cell_covariance_ua2[0, 0] == pytest.approx(0.01)
    # the base cell's deviation reappears, with its sign turned, in every bit cell of the mode
    assert spread.cell_covariance_ua2[0, 1] == pytest.approx(-0.01)
    np.testing.assert_allclose(spread.offset_sigma_mv, [1.0, 2.0])


# PARTS
def test_quiet_part_is_the_corner():
    params = nominal_params()
    part = draw_part(params, quiet_spread(), np.random.default_rng(1))
    assert part.current_ua == params.current_ua
    assert part.gain == params.gain


def test_yield_bounds():
    share, worst = readout_yield_pct(nominal_params(), quiet_spread(), 20, seed=1)
    assert (share, worst) == (100.0, pytest.approx(0.0, abs=1e-9))

    params = nominal_params()
    high = replace(params, gain=tuple(1.06 * gain for gain in params.gain))
    share, worst = readout_yield_pct(high, quiet_spread(), 20, seed=1)
    assert (share, worst) == (0.0, pytest.approx(6.0, abs=1e-6))


def correlated_cells(sigma_share):
    nominal = np.array([nominal_cell_ua(mode, cell) for mode in (0, 1) for cell in range(4)])
    return Spread(np.zeros((GAIN_STEPS, GAIN_STEPS)), sigma_share ** 2 * np.outer(nominal, nominal),
                  np.zeros(2))


# Every cell 3 % off in the same direction scales every code's current by
# one share, which stays within 5 % for erf(5 / 3 / sqrt 2) = 90.4 % of parts.
def test_yield_follows_the_current_sigma():
    share, _ = readout_yield_pct(nominal_params(), correlated_cells(0.03), 4000, seed=5)
    assert share == pytest.approx(90.4, abs=1.5)


def test_yield_of_half_the_sigma():
    share, worst = readout_yield_pct(nominal_params(), correlated_cells(0.015), 4000, seed=5)
    assert share == pytest.approx(99.91, abs=0.15)
    assert worst > 3.0


def test_one_cell_moves_only_its_codes():
    covariance = np.zeros((8, 8))
    covariance[3, 3] = 1.0          # tissue bit 2, 1 uA sigma
    spread = Spread(np.zeros((GAIN_STEPS, GAIN_STEPS)), covariance, np.zeros(2))
    params = nominal_params()
    part = draw_part(params, spread, np.random.default_rng(4))
    moved = [code for code in range(8) if part.current_ua["tissue"][code] != params.current_ua["tissue"][code]]
    assert moved == [4, 5, 6, 7]
    assert part.current_ua["load"] == params.current_ua["load"]


# RIPPLE
# 10 mV of output offset through tau = h / 2 leaves tanh(1) of it, 7.62 mV,
# against a 100 mV reading, 7.62 %; a filter much faster than h leaves all of it.
def test_offset_ripple_known_values():
    assert offset_ripple_pct(0.010, 50e-6, 0.100) == pytest.approx(7.616, abs=0.001)
    assert offset_ripple_pct(-0.010, 50e-6, 0.100) == pytest.approx(7.616, abs=0.001)
    assert offset_ripple_pct(0.010, 1e-9, 0.100) == pytest.approx(10.0)
    assert offset_ripple_pct(0.010, 120e-6, 0.200) < offset_ripple_pct(0.010, 120e-6, 0.100)
