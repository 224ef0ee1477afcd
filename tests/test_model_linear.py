# ==============================================================================
# test_model_linear.py: bandwidth, peaking and register gains of the model
# ==============================================================================
from pathlib import Path

import pytest

from khuren import loop_gain
from khuren.model import linear
from khuren.model.linear import LinearError
from khuren.model.parameters import Parameters

PARAMS = Parameters.from_json(Path(__file__).parent / "cases" / "parameters_slow_example.json")


def changed(**fields):
    return Parameters.from_dict({**PARAMS.to_dict(), **fields})


# ------------------------------------------------------------------ lock point and gain

def test_lock_point_of_the_example():
    coarse, fine = linear.lock_point(PARAMS)
    assert coarse == 23
    assert fine == pytest.approx((4.0e9 - PARAMS.band_low[23]) / 150e3)


def test_plant_gain_of_the_example():
    assert linear.plant_gain(PARAMS) == pytest.approx(32 * 150e3 / (16e18 * 17e-12))


def test_lock_point_moves_with_temperature():
    # 10 K below the table, a -120 kHz/K band sits 1.2 MHz higher
    cold = linear.lock_point(PARAMS, temp=115.0)[1]
    assert cold == pytest.approx(linear.lock_point(PARAMS)[1] - 1.2e6 / 150e3)


def test_no_band_reaches_raises():
    with pytest.raises(LinearError):
        linear.lock_point(changed(band_low=list(PARAMS.band_low + 2e9), band_high=list(PARAMS.band_high + 2e9)))


# ------------------------------------------------------------------ bandwidth and peaking

# The cycle of delay that the sample register adds widens the -3 dB point from
# 1.00 to 1.045 MHz and raises the peaking from 0.95 to 0.976 dB.
def test_default_gains_give_one_megahertz():
    figures = linear.register_gains(PARAMS)
    assert figures["bandwidth_mhz"] == pytest.approx(1.045, abs=0.01)
    assert figures["peaking_db"] == pytest.approx(0.976, abs=0.01)
    assert figures["scale_error"] == pytest.approx(1.0, abs=1e-3)
    assert "model" in figures["source"]


def test_bandwidth_matches_loop_gain():
    gain = linear.plant_gain(PARAMS)
    kp, ki = loop_gain.gains(5e6, 1.0, 150e3, 17e-12, 4e9)
    bandwidth, peaking = linear.bandwidth_peaking(PARAMS, kp, ki)
    assert bandwidth == pytest.approx(5.0, rel=1e-3)
    assert peaking == pytest.approx(loop_gain.response(kp, ki, gain)[1])


def test_double_gain_widens_the_loop():
    kp, ki = 2.33, 0.0164
    narrow = linear.bandwidth_peaking(PARAMS, kp, ki)[0]
    wide = linear.bandwidth_peaking(PARAMS, 2 * kp, 4 * ki)[0]
    assert 1.7 < wide / narrow < 2.3


def test_wider_tdc_step_narrows_the_loop():
    wide_step = changed(tdc_edges=list(2 * PARAMS.tdc_edges), early_edge=2 * PARAMS.early_edge,
                        late_edge=2 * PARAMS.late_edge)
    assert linear.bandwidth_peaking(wide_step, 2.33, 0.0164)[0] < 0.7 * linear.bandwidth_peaking(PARAMS, 2.33, 0.0164)[0]


# ------------------------------------------------------------------ measured scale

@pytest.mark.parametrize("factor", [0.7, 1.3])
def test_scale_error_moves_the_bandwidth(factor):
    exact = linear.register_gains(PARAMS)
    scale = int(round(factor * 256 / linear.plant_gain(PARAMS)))
    seen = linear.register_gains(PARAMS, scale=scale)
    assert seen["scale_error"] == pytest.approx(factor, abs=0.01)
    assert seen["alpha_seen"] == pytest.approx(factor * exact["alpha_seen"], rel=0.01)
    if factor > 1:
        assert seen["bandwidth_mhz"] > 1.2 * exact["bandwidth_mhz"]
    else:
        assert seen["bandwidth_mhz"] < 0.8 * exact["bandwidth_mhz"]


# ------------------------------------------------------------------ bad input

@pytest.mark.parametrize("delay", [0.5, 0.25, 1.25])
def test_other_loop_delay_raises(delay):
    with pytest.raises(LinearError):
        linear.bandwidth_peaking(changed(loop_delay=delay), 2.33, 0.0164)


def test_unstable_gains_raise():
    with pytest.raises(LinearError):
        linear.bandwidth_peaking(PARAMS, 200.0, 10.0)


@pytest.mark.parametrize("alpha, rho, scale", [(70000, 19, None), (2693, -1, None), (2693, 19, 2.5), (0, 19, 14507)])
def test_bad_registers_raise(alpha, rho, scale):
    with pytest.raises(LinearError):
        linear.register_gains(PARAMS, alpha, rho, scale)
