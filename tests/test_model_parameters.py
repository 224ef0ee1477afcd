# ==============================================================================
# test_model_parameters.py: model parameters, tuning and JSON
# ==============================================================================
import json
from pathlib import Path

import numpy as np
import pytest

from khuren.model.parameters import ParameterError, Parameters

EXAMPLE = Path(__file__).parent / "cases" / "parameters_slow_example.json"
STEP = 17e-12


def make(**changes):
    values = dict(
        corner="tt",
        band_low=4.2e9 - 10e6 * np.arange(64),
        band_high=4.2e9 - 10e6 * np.arange(64) + 127 * 130e3,
        tdc_edges=STEP * (np.arange(1, 9) - 4.5),
        early_edge=-4.5 * STEP, late_edge=4.5 * STEP, dither_step=STEP / 8,
    )
    values.update(changes)
    return Parameters(**values)


# ------------------------------------------------------------------ tuning

def test_binary_fine_code_is_linear():
    params = make()
    assert params.frequency(20, 0) == pytest.approx(4.0e9)
    assert params.frequency(20, 1) - params.frequency(20, 0) == pytest.approx(130e3)
    assert params.frequency(20, 127) == pytest.approx(4.0e9 + 127 * 130e3)


def test_higher_coarse_code_is_lower():
    params = make()
    assert params.frequency(21, 64) < params.frequency(20, 64)


def test_fine_weights_set_each_bit():
    weights = 2.0 ** np.arange(7)
    weights[6] = 60.0
    params = make(fine_weights=weights)
    span = 127 * 130e3
    assert params.frequency(20, 64) - params.frequency(20, 0) == pytest.approx(span * 60 / 123)
    assert params.frequency(20, 1) - params.frequency(20, 0) == pytest.approx(span / 123)
    assert params.table()[20, 64] == pytest.approx(params.frequency(20, 64))


def test_temperature_shift():
    params = make(temp_coefficient=np.full(64, -100e3), temperature=27.0)
    assert params.frequency(20, 0, temp=37.0) - params.frequency(20, 0) == pytest.approx(-1.0e6)
    assert params.frequency(20, 0, temp=17.0) - params.frequency(20, 0) == pytest.approx(1.0e6)


def test_temperature_without_coefficient_raises():
    with pytest.raises(ParameterError):
        make().frequency(20, 0, temp=50.0)


@pytest.mark.parametrize("coarse, fine", [(64, 0), (-1, 0), (0, 128), (0, 1.5), (True, 3)])
def test_codes_out_of_range_raise(coarse, fine):
    with pytest.raises(ParameterError):
        make().frequency(coarse, fine)


# ------------------------------------------------------------------ loop delay

def test_loop_delay_splits_into_register_and_code_edge():
    params = make()
    assert params.loop_delay == 1.5
    assert (params.register_cycles, params.code_delay) == (1, 0.5)
    assert (make(loop_delay=0.75).register_cycles, make(loop_delay=0.75).code_delay) == (0, 0.75)


def test_example_case_carries_the_retimed_delay():
    assert Parameters.from_json(EXAMPLE).loop_delay == 1.5


# ------------------------------------------------------------------ JSON

def test_json_round_trip(tmp_path):
    params = make(fine_weights=2.0 ** np.arange(7), dco_noise={"white_fm_dbc": -112.0}, sources={"band_low": "dco run"})
    path = tmp_path / "parameters.json"
    params.to_json(path)
    again = Parameters.from_json(path)
    assert np.array_equal(again.band_low, params.band_low)
    assert np.array_equal(again.tdc_edges, params.tdc_edges)
    assert again.dco_noise == params.dco_noise
    assert again.sources == params.sources
    assert Parameters.from_json(params.to_json()).frequency(3, 99) == params.frequency(3, 99)


def test_example_case_loads():
    params = Parameters.from_json(EXAMPLE)
    assert params.corner == "slow"
    assert 3.99e9 < params.frequency(23, 57) < 4.01e9


def test_missing_file_raises(tmp_path):
    with pytest.raises(ParameterError):
        Parameters.from_json(tmp_path / "nokit.json")


def test_garbled_json_raises():
    with pytest.raises(ParameterError):
        Parameters.from_json('{"corner": "tt", "band_low": [1, 2')


@pytest.mark.parametrize("key, value", [
    ("band_low", [4e9] * 63), ("band_high", "4e9"), ("tdc_edges", [None] * 8), ("unknown_field", 1),
    ("dither_step", -1e-12), ("loop_delay", 2.0), ("loop_delay", -0.5), ("corner", ""), ("tdc_noise_s", float("nan")),
    ("dco_noise", {"white_fm": -112}),
])
def test_garbled_field_raises(key, value):
    data = json.loads(make().to_json())
    data[key] = value
    with pytest.raises(ParameterError):
        Parameters.from_dict(data)


def test_missing_field_raises():
    data = json.loads(make().to_json())
    del data["tdc_edges"]
    with pytest.raises(ParameterError):
        Parameters.from_dict(data)


def test_falling_tdc_edges_raise():
    with pytest.raises(ParameterError):
        make(tdc_edges=STEP * (4.5 - np.arange(1, 9)))


def test_band_high_below_low_raises():
    with pytest.raises(ParameterError):
        make(band_high=4.2e9 - 10e6 * np.arange(64) - 1e6)


def test_edges_in_picoseconds_raise():
    with pytest.raises(ParameterError):
        make(tdc_edges=17 * (np.arange(1, 9) - 4.5), early_edge=-76.5, late_edge=76.5)
