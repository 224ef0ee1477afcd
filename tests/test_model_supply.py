# ==============================================================================
# test_model_supply.py: jitter from a sine on the regulator input
# ==============================================================================
import numpy as np
import pytest

from khuren import loop_gain
from khuren.model import supply

FLAT = (np.array([1e4, 1e8]), np.array([-40.0, -40.0]))


def test_open_loop_known_answer():
    # with almost no loop gain the output keeps the free-running swing
    worst, at, _ = supply.supply_jitter(*FLAT, 20e6, 4e9, 1e-3, 0.0, 1e-6)
    expected = 2 * 15e-3 * 0.01 * 20e6 / (2 * np.pi * 100e3 * 4e9)
    assert worst == pytest.approx(expected, rel=1e-3)
    assert at == pytest.approx(100e3)


# At f_ref / 4 the open loop of a proportional filter is j g Kp / 2 with the
# 1.5-cycle delay, and -g Kp / 2 with half a cycle.
def test_error_transfer_carries_the_delay():
    assert supply.error_transfer(125e6 / 4, 10.0, 0.0, 0.02) == pytest.approx(1 / (1 + 0.1j), abs=1e-12)


def test_loop_suppresses_low_frequencies():
    kp, ki = loop_gain.gains(1e6, 1.2, 130e3, 12e-12, 4e9)
    gain = loop_gain.plant_gain(130e3, 12e-12, 4e9)
    worst, at, (frequency, curve) = supply.supply_jitter(*FLAT, 20e6, 4e9, kp, ki, gain)
    open_worst, _, _ = supply.supply_jitter(*FLAT, 20e6, 4e9, 1e-3, 0.0, 1e-6)
    assert worst < open_worst / 3
    assert 200e3 < at < 3e6
    assert curve[0] < 0.8 * worst


def test_worst_frequency_follows_the_psrr_both_ways():
    frequency = np.array([1e4, 1e7, 2e7])
    low_bad = supply.supply_jitter(frequency, np.array([0.0, -80.0, -80.0]), 20e6, 4e9, 1e-3, 0.0, 1e-6)
    high_bad = supply.supply_jitter(frequency, np.array([-80.0, -80.0, 0.0]), 20e6, 4e9, 1e-3, 0.0, 1e-6)
    assert low_bad[1] == pytest.approx(100e3) and high_bad[1] == pytest.approx(20e6)
    assert low_bad[0] != pytest.approx(high_bad[0], rel=0.1)


def test_pushing_sign_does_not_matter_and_scales():
    up = supply.supply_jitter(*FLAT, 20e6, 4e9, 1e-3, 0.0, 1e-6)[0]
    down = supply.supply_jitter(*FLAT, -20e6, 4e9, 1e-3, 0.0, 1e-6)[0]
    double = supply.supply_jitter(*FLAT, 40e6, 4e9, 1e-3, 0.0, 1e-6)[0]
    assert up == pytest.approx(down)
    assert double == pytest.approx(2 * up)


def test_psrr_file(tmp_path):
    good = tmp_path / "psrr.csv"
    good.write_text("frequency_hz,magnitude_db,phase_deg\n1e4,-50,0\n1e6,-40,-10\n1e8,-20,-80\n")
    frequency, gain_db = supply.read_psrr(good)
    assert list(gain_db) == [-50.0, -40.0, -20.0]
    assert supply.vdda_amplitude(1e6, frequency, gain_db) == pytest.approx(15e-3 * 0.01)


@pytest.mark.parametrize("text", [
    "",
    "frequency,gain\n1e4,-50\n1e8,-20\n",
    "frequency_hz,magnitude_db,phase_deg\n1e4,-50,0\n1e8,abc,0\n",
    "frequency_hz,magnitude_db,phase_deg\n1e4,-50,0\n",
    "frequency_hz,magnitude_db,phase_deg\n1e8,-50,0\n1e4,-20,0\n",
    "frequency_hz,magnitude_db,phase_deg\n1e6,-50,0\n1e8,-20,0\n",
    "frequency_hz,magnitude_db,phase_deg\n1e4,nan,0\n1e8,-20,0\n",
])
def test_garbled_psrr_fails(tmp_path, text):
    path = tmp_path / "psrr.csv"
    path.write_text(text)
    with pytest.raises(supply.SupplyError):
        supply.read_psrr(path)


def test_missing_psrr_fails(tmp_path):
    with pytest.raises(supply.SupplyError):
        supply.read_psrr(tmp_path / "none.csv")


def test_zero_pushing_fails():
    with pytest.raises(supply.SupplyError):
        supply.supply_jitter(*FLAT, 0.0, 4e9, 1e-3, 0.0, 1e-6)


# ------------------------------------------------------------------------------
# Ripple on vdd
# ------------------------------------------------------------------------------

NO_EDGE = {"ref_buffer": 0.0, "dither": 0.0, "tdc": 0.0, "divider": 0.0}
WEAK = (1e-3, 0.0, 1e-6)


def strong_loop():
    kp, ki = loop_gain.gains(1e6, 1.2, 130e3, 12e-12, 4e9)
    return kp, ki, loop_gain.plant_gain(130e3, 12e-12, 4e9)


def test_delay_pushing_far_below_the_bandwidth():
    pushing = dict(NO_EDGE, dither=-200e-12)
    response = supply.vdd_response(np.array([1e3]), pushing, 0.0, 4e9, *strong_loop())
    assert 2 * abs(response[0]) == pytest.approx(2 * 15e-3 * 200e-12, rel=1e-3)


def test_dco_pushing_far_above_the_bandwidth():
    worst, at, _ = supply.vdd_jitter(NO_EDGE, 14e6, 4e9, *WEAK)
    assert worst == pytest.approx(2 * 14e6 * 15e-3 / (2 * np.pi * 100e3 * 4e9), rel=1e-3)
    assert at == pytest.approx(100e3)


def test_divided_edge_cancels_the_reference_side():
    pushing = dict(NO_EDGE, ref_buffer=-100e-12, divider=-100e-12)
    assert supply.vdd_jitter(pushing, 0.0, 4e9, *strong_loop())[0] == pytest.approx(0.0, abs=1e-18)
    added = dict(NO_EDGE, ref_buffer=-100e-12, divider=100e-12)
    low = supply.vdd_response(np.array([1e3]), added, 0.0, 4e9, *strong_loop())
    assert 2 * abs(low[0]) == pytest.approx(2 * 15e-3 * 200e-12, rel=1e-3)


def test_sources_add_as_phasors():
    loop = strong_loop()
    pushing = dict(NO_EDGE, tdc=150e-12)
    frequency = np.geomspace(1e5, 2e7, 50)
    both = supply.vdd_response(frequency, pushing, 5e6, 4e9, *loop)
    edge = supply.vdd_response(frequency, pushing, 0.0, 4e9, *loop)
    oscillator = supply.vdd_response(frequency, NO_EDGE, 5e6, 4e9, *loop)
    assert np.allclose(both, edge + oscillator, rtol=1e-12, atol=0.0)
    flipped = supply.vdd_response(frequency, pushing, -5e6, 4e9, *loop)
    assert not np.allclose(np.abs(both), np.abs(flipped), rtol=0.05, atol=0.0)
    assert np.all(np.abs(both) <= np.abs(edge) + np.abs(oscillator) + 1e-21)


def test_vdd_ripple_scales():
    single = supply.vdd_jitter(NO_EDGE, 14e6, 4e9, *WEAK)[0]
    double = supply.vdd_jitter(NO_EDGE, 14e6, 4e9, *WEAK, ripple_pp=60e-3)[0]
    assert double == pytest.approx(2 * single)


@pytest.mark.parametrize("pushing", [
    None,
    [1e-12, 1e-12, 1e-12, 1e-12],
    {"ref_buffer": 1e-12, "dither": 1e-12, "tdc": 1e-12},
    dict(NO_EDGE, regulator=1e-12),
    dict(NO_EDGE, tdc=float("nan")),
    dict(NO_EDGE, dither="-190 ps/V"),
    dict(NO_EDGE, divider=None),
    dict(NO_EDGE, tdc=True),
])
def test_garbled_delay_pushing_fails(pushing):
    with pytest.raises(supply.SupplyError):
        supply.vdd_jitter(pushing, 14e6, 4e9, *WEAK)


@pytest.mark.parametrize("dco_pushing, f0", [(float("nan"), 4e9), (None, 4e9), ("14e6", 4e9), (14e6, 0.0),
                                             (14e6, float("inf"))])
def test_garbled_dco_pushing_fails(dco_pushing, f0):
    with pytest.raises(supply.SupplyError):
        supply.vdd_jitter(NO_EDGE, dco_pushing, f0, *WEAK)
