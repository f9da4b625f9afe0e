import json

import pytest

from model import ParamError, load_params, nominal_params
from model.channel import save_params


def test_missing_file(tmp_path):
    with pytest.raises(ParamError, match="does not exist"):
        load_params(tmp_path / "absent.json")


def test_garbled_file(cases):
    with pytest.raises(ParamError, match="not valid JSON"):
        load_params(cases / "model_garbled.json")


def test_incomplete_file(cases):
    with pytest.raises(ParamError, match="demodulator_tau_us is missing"):
        load_params(cases / "model_incomplete.json")


def test_short_list(cases):
    with pytest.raises(ParamError, match="gain must be a list of 5"):
        load_params(cases / "model_short_gain.json")


def test_text_for_a_number(cases):
    with pytest.raises(ParamError, match=r"current_ua.load\[3\] is not a finite number"):
        load_params(cases / "model_text_current.json")


def test_not_an_object(tmp_path):
    path = tmp_path / "list.json"
    path.write_text("[1, 2, 3]")
    with pytest.raises(ParamError, match="one JSON object"):
        load_params(path)


def test_round_trip(tmp_path):
    path = tmp_path / "nominal.json"
    save_params(nominal_params(), path)
    assert load_params(path) == nominal_params()


def test_partial_slope(cases, tmp_path):
    data = json.loads((cases / "model_known.json").read_text())
    data["current_slope_ua_per_v"] = {"tissue": [0.0] * 8}
    path = tmp_path / "slope.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ParamError, match="current_slope_ua_per_v.load is missing"):
        load_params(path)
