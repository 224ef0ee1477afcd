# ==============================================================================
# test_settling.py: tuning-array figures on signals with known answers
# ==============================================================================
import numpy as np
import pytest

from khuren.measure.edges import MeasurementError
from khuren.measure.settling import (cycle_admittance, cycle_mean, decay_time, first_crossing,
                                     settling_time, skew)

FREQUENCY = 4e9


def driven(capacitance, conductance, stop=4e-9, steps=400, kick=0.0):
    """Current of a sine-driven load whose capacitance may change with time."""
    time = np.arange(0, stop, 1 / FREQUENCY / steps)
    cap = capacitance(time) if callable(capacitance) else np.full_like(time, capacitance)
    voltage = 0.5 * np.sin(2 * np.pi * FREQUENCY * time)
    current = np.gradient(cap * voltage, time) + conductance * voltage + kick
    return time, voltage, current


# ------------------------------------------------------------------ admittance

def test_admittance_of_a_fixed_load():
    time, voltage, current = driven(170e-15, 200e-6)
    _, cap, cond = cycle_admittance(time, voltage, current, FREQUENCY)
    assert np.allclose(cap, 170e-15, rtol=2e-3)
    assert np.allclose(cond, 200e-6, rtol=2e-3)


def test_admittance_ignores_a_steady_kick():
    time, voltage, current = driven(170e-15, 0.0, kick=1e-3)
    _, cap, cond = cycle_admittance(time, voltage, current, FREQUENCY)
    assert np.allclose(cap, 170e-15, rtol=2e-3)
    assert np.all(np.abs(cond) < 1e-6)


def test_admittance_never_shows_a_step_early():
    time, voltage, current = driven(lambda t: np.where(t < 2e-9, 170e-15, 160e-15), 0.0)
    stamps, cap, _ = cycle_admittance(time, voltage, current, FREQUENCY)
    assert np.allclose(cap[stamps < 2e-9], 170e-15, rtol=2e-3)
    assert np.allclose(cap[stamps > 2.26e-9], 160e-15, rtol=2e-3)


def test_admittance_rejects_bad_input():
    time, voltage, current = driven(170e-15, 0.0)
    with pytest.raises(MeasurementError):
        cycle_admittance(time, voltage, current[:-1], FREQUENCY)
    with pytest.raises(MeasurementError):
        cycle_admittance(time[:300], voltage[:300], current[:300], FREQUENCY)
    with pytest.raises(MeasurementError):
        cycle_admittance(time, 0 * voltage, current, FREQUENCY)
    with pytest.raises(MeasurementError):
        cycle_admittance(time, voltage, current, -FREQUENCY)


# ------------------------------------------------------------------ settling

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settling_of_an_exponential(sign):
    time = np.linspace(0, 10e-9, 100001)
    tau = 0.4e-9
    value = 5.0 + sign * np.where(time < 2e-9, 0.0, 1 - np.exp(-(time - 2e-9) / tau))
    assert settling_time(time, value, 2e-9, 9e-9) == pytest.approx(tau * np.log(20), rel=1e-3)
    assert settling_time(time, value, 2e-9, 9e-9, fraction=0.01) == pytest.approx(tau * np.log(100), rel=1e-3)


def test_settling_counts_a_late_excursion():
    time = np.linspace(0, 10e-9, 10001)
    value = np.where(time <= 1e-9, 0.0, 1.0) + np.where((time > 4e-9) & (time < 5e-9), 0.2, 0.0)
    assert settling_time(time, value, 1e-9, 9e-9) == pytest.approx(4e-9, abs=2e-12)


def test_settling_rejects_bad_input():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasurementError):
        settling_time(time, np.ones_like(time), 1e-9, 9e-9)
    with pytest.raises(MeasurementError):
        settling_time(time, time, 9e-9, 1e-9)
    with pytest.raises(MeasurementError):
        settling_time(time, time[:-1], 1e-9, 9e-9)


# ------------------------------------------------------------------ skew

def test_skew_between_opposite_edges():
    time = np.linspace(0, 2e-9, 20001)
    early = np.clip((time - 0.50e-9) / 50e-12, 0, 1) * 1.2
    late = 1.2 - np.clip((time - 0.70e-9) / 50e-12, 0, 1) * 1.2
    assert first_crossing(time, late, 0.6, 0.1e-9) == pytest.approx(0.725e-9, abs=1e-13)
    assert skew(time, [early, late], 0.6, 0.1e-9) == pytest.approx(0.2e-9, abs=1e-13)
    assert skew(time, [late, early], 0.6, 0.1e-9) == pytest.approx(0.2e-9, abs=1e-13)


def test_skew_rejects_a_silent_channel():
    time = np.linspace(0, 2e-9, 2001)
    moving = np.clip((time - 0.5e-9) / 50e-12, 0, 1) * 1.2
    with pytest.raises(MeasurementError):
        skew(time, [moving, np.zeros_like(time)], 0.6, 0.1e-9)
    with pytest.raises(MeasurementError):
        skew(time, [moving], 0.6, 0.1e-9)


# ------------------------------------------------------------------ gate decay

@pytest.mark.parametrize("kick", [0.2, -0.2])
def test_decay_time_under_a_tank_swing(kick):
    time = np.arange(0, 4e-9, 1 / FREQUENCY / 400)
    tau = 0.3e-9
    value = 0.65 + kick * np.exp(-time / tau) + 0.15 * np.sin(2 * np.pi * FREQUENCY * time)
    stamps, mean = cycle_mean(time, value, FREQUENCY)
    # a one-period mean of an exponential keeps its time constant
    assert decay_time(stamps, mean, 0.5e-9, 1.5e-9, 0.65) == pytest.approx(tau, rel=1e-3)


def test_decay_time_rejects_growth_and_short_windows():
    time = np.linspace(0, 2e-9, 2001)
    with pytest.raises(MeasurementError):
        decay_time(time, 1 + np.exp(time / 1e-9), 0.2e-9, 1.5e-9, 1.0)
    with pytest.raises(MeasurementError):
        decay_time(time, 1 + np.exp(-time / 1e-9), 0.2e-9, 0.2e-9, 1.0)
    with pytest.raises(MeasurementError):
        cycle_mean(time[:10], time[:10], FREQUENCY)
