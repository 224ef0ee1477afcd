# ==============================================================================
# test_vddq_reg.py: vddq regulator figures on known answers
# ==============================================================================
import numpy as np
import pytest

from khuren import loop_gain
from khuren.benches import vddq_reg
from khuren.measure.edges import MeasurementError
from khuren.model import supply

HEADER = ".temp 27\n.param vdd=1.2\n.param vreg=2.5\n"
NO_EDGE = {"ref_buffer": 0.0, "dither": 0.0, "tdc": 0.0, "divider": 0.0}


def loop():
    kp, ki = loop_gain.gains(1e6, 1.2, 130e3, 12e-12, 4e9)
    return kp, ki, loop_gain.plant_gain(130e3, 12e-12, 4e9)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_temperature_is_replaced_once():
    assert ".temp -40\n" in vddq_reg.with_temperature(HEADER, -40)
    with pytest.raises(MeasurementError):
        vddq_reg.with_temperature(".param vdd=1.2\n", 125)


def test_ac_deck_sets_its_load():
    deck = vddq_reg.ac_deck(HEADER, 1e-3)
    assert ".param iload=0.001\n" in deck
    assert "xq      vdda vref reg_out vddq 0 vddq_reg" in deck


def test_operating_point_without_level_fails():
    log = "vref_dc = 1.2\nidd_dc = 1.1e-3\n"
    with pytest.raises(MeasurementError):
        vddq_reg.operating_point(log, "run")
    assert vddq_reg.operating_point(log + "vddq_dc = 1.198\n", "run")["vddq_dc"] == pytest.approx(1.198)


# ------------------------------------------------------------------------------
# Load regulation
# ------------------------------------------------------------------------------

def test_load_regulation_known_answer():
    # 4 mV down over the first mA, 2 mV over the second
    assert vddq_reg.load_regulation([0, 1e-3, 2e-3], [1.202, 1.198, 1.196]) == pytest.approx(4.0)


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0], [1, 2, 0]])
def test_load_regulation_in_any_order(order):
    currents = np.array([0, 1e-3, 2e-3])[order]
    levels = np.array([1.2, 1.199, 1.193])[order]
    assert vddq_reg.load_regulation(currents, levels) == pytest.approx(6.0)


def test_load_regulation_keeps_a_rising_output_negative():
    assert vddq_reg.load_regulation([0, 1e-3], [1.2, 1.203]) == pytest.approx(-3.0)


@pytest.mark.parametrize("currents, levels", [([0, 1e-3], [1.2, np.nan]), ([1e-3, 1e-3], [1.2, 1.19]),
                                              ([0], [1.2]), ([0, 1e-3, 2e-3], [1.2, 1.19])])
def test_load_regulation_rejects_garbled_input(currents, levels):
    with pytest.raises(MeasurementError):
        vddq_reg.load_regulation(currents, levels)


# ------------------------------------------------------------------------------
# Jitter from ripple on vddq
# ------------------------------------------------------------------------------

def test_flat_transfer_matches_a_ripple_on_vdd():
    kp, ki, gain = loop()
    pushing = {"ref_buffer": -8.7e-12, "dither": -191.7e-12, "tdc": 28.9e-12, "divider": -399.6e-12}
    frequency, gain_db = np.array([1e4, 1e8]), np.array([-60.0, -60.0])
    worst, at, _ = vddq_reg.rail_jitter(frequency, gain_db, pushing, 14e6, 4e9, kp, ki, gain)
    expected, expected_at, _ = supply.vdd_jitter(pushing, 14e6, 4e9, kp, ki, gain, ripple_pp=30e-3 * 1e-3)
    assert worst == pytest.approx(expected, rel=1e-9)
    assert at == pytest.approx(expected_at)


def test_worst_follows_the_transfer_both_ways():
    kp, ki, gain = loop()
    frequency = np.array([1e4, 1e6, 2e7])
    low = vddq_reg.rail_jitter(frequency, np.array([-40.0, -120.0, -120.0]), NO_EDGE, 14e6, 4e9, kp, ki, gain)
    high = vddq_reg.rail_jitter(frequency, np.array([-120.0, -120.0, -40.0]), NO_EDGE, 14e6, 4e9, kp, ki, gain)
    assert low[1] == pytest.approx(100e3)
    assert high[1] == pytest.approx(20e6)


@pytest.mark.parametrize("frequency, gain_db", [(np.array([1e4, 1e8]), np.array([-60.0, np.nan])),
                                                (np.array([1e6, 1e8]), np.array([-60.0, -60.0])),
                                                (np.array([1e8, 1e4]), np.array([-60.0, -60.0]))])
def test_rail_jitter_rejects_garbled_transfer(frequency, gain_db):
    with pytest.raises(ValueError):
        vddq_reg.rail_jitter(frequency, gain_db, NO_EDGE, 14e6, 4e9, *loop())


def test_rail_jitter_rejects_a_bad_ripple():
    with pytest.raises(MeasurementError):
        vddq_reg.rail_jitter(np.array([1e4, 1e8]), np.array([-60.0, -60.0]), NO_EDGE, 14e6, 4e9, *loop(),
                             ripple_pp=-1.0)


def test_transfer_table_without_its_header_fails(tmp_path):
    path = tmp_path / "vin_transfer.csv"
    path.write_text("hz,db\n1e4,-60\n1e8,-60\n")
    with pytest.raises(ValueError):
        vddq_reg.read_transfer(path)


# ------------------------------------------------------------------------------
# Load transient
# ------------------------------------------------------------------------------

def test_load_transient_known_answer():
    time = np.arange(0, 9e-6, 1e-9)
    burst = 2e-3 * (np.sin(2 * np.pi * 125e6 * time) > 0.9)
    wave = 1.198 - burst
    wave[(time > 3.2e-6) & (time < 3.4e-6)] -= 0.1
    wave[(time > 6.2e-6) & (time < 6.3e-6)] += 0.08
    found = vddq_reg.load_transient(time, wave)
    assert found["burst_ripple_v"] == pytest.approx(2e-3)
    mean = np.mean(wave[(time >= 2.5e-6) & (time <= 3e-6)])
    assert found["step_droop_v"] == pytest.approx(mean - (1.196 - 0.1), abs=1e-6)
    assert found["release_peak_v"] == pytest.approx(1.198 + 0.08 - mean, abs=1e-6)


def test_load_transient_too_short_fails():
    time = np.arange(0, 4e-6, 1e-9)
    with pytest.raises(MeasurementError):
        vddq_reg.load_transient(time, np.full(time.size, 1.2))
