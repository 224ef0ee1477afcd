# ==============================================================================
# test_frequency.py: frequency and swing on known waveforms
# ==============================================================================
import numpy as np
import pytest

from khuren.measure.edges import MeasurementError
from khuren.measure.frequency import cycle_swings, frequency, peak_swing, smallest_swing, startup_time


def sine(freq, amplitude, stop=10e-9, points=200001, delay=0.0):
    time = np.linspace(0, stop, points)
    return time, amplitude * np.sin(2 * np.pi * freq * (time - delay))


# ------------------------------------------------------------------ frequency

def test_frequency_of_a_sine():
    time, value = sine(4.0e9, 1.0, delay=37e-12)
    assert frequency(time, value) == pytest.approx(4.0e9, rel=1e-6)
    assert frequency(time, value, start=5e-9) == pytest.approx(4.0e9, rel=1e-6)


def test_frequency_at_coarse_sampling():
    time, value = sine(3.9e9, 0.6, points=2001)
    assert frequency(time, value) == pytest.approx(3.9e9, rel=1e-4)


def test_frequency_ignores_the_start_window():
    time = np.linspace(0, 10e-9, 200001)
    slow = np.sin(2 * np.pi * 2e9 * time)
    fast = np.sin(2 * np.pi * 4e9 * (time - 5e-9))
    value = np.where(time < 5e-9, slow, fast)
    assert frequency(time, value, start=5.01e-9) == pytest.approx(4e9, rel=1e-6)
    assert frequency(time, value) < 3.5e9


def test_frequency_needs_cycles():
    time, value = sine(4e9, 1.0, stop=0.5e-9)
    with pytest.raises(MeasurementError):
        frequency(time, value)
    with pytest.raises(MeasurementError):
        frequency(time, np.full_like(time, 0.3))
    with pytest.raises(MeasurementError):
        frequency(time[:-1], value)
    with pytest.raises(MeasurementError):
        frequency(time, np.where(time > 1e-9, np.nan, value))


# ------------------------------------------------------------------ swing

def test_peak_swing_is_half_the_peak_to_peak():
    time, value = sine(4e9, 0.85)
    assert peak_swing(time, value) == pytest.approx(0.85, rel=1e-3)


def test_peak_swing_after_start_sees_the_later_amplitude():
    time, value = sine(4e9, 1.0)
    grown = value * np.where(time < 5e-9, 0.5, 1.2)
    assert peak_swing(time, grown, start=6e-9) == pytest.approx(1.2, rel=1e-3)
    assert peak_swing(time, grown, start=0) < 1.0


def test_cycle_swings_give_one_value_a_cycle():
    time, value = sine(4e9, 1.0, stop=5e-9, delay=10e-12)
    starts, swings = cycle_swings(time, value)
    assert starts.size == swings.size == 19
    assert np.allclose(np.diff(starts), 250e-12, rtol=1e-4)


def test_smallest_swing_is_the_whole_peak_to_peak():
    time, value = sine(4e9, 0.35, delay=20e-12)
    assert smallest_swing(time, value) == pytest.approx(0.70, rel=1e-3)


def test_smallest_swing_takes_the_weakest_cycle_after_start():
    time, value = sine(4e9, 1.0)
    dipped = value * np.where((time > 6e-9) & (time < 6.6e-9), 0.3, 0.4)
    assert smallest_swing(time, dipped, start=1e-9) == pytest.approx(0.60, rel=1e-3)
    assert smallest_swing(time, dipped, start=7e-9) == pytest.approx(0.80, rel=1e-3)


def test_smallest_swing_needs_a_whole_waveform():
    time, value = sine(4e9, 0.35)
    with pytest.raises(MeasurementError):
        smallest_swing(time[:-1], value)
    with pytest.raises(MeasurementError):
        smallest_swing(time, np.where(time > 3e-9, np.nan, value))
    with pytest.raises(MeasurementError):
        smallest_swing(time, np.full_like(time, 2.3))
    with pytest.raises(MeasurementError):
        smallest_swing(time, value, start=9.8e-9)


# ------------------------------------------------------------------ start-up

def test_startup_time_of_a_growing_sine():
    time, value = sine(4e9, 1.0, stop=20e-9, points=400001)
    envelope = 1 - np.exp(-time / 2e-9)
    # 90% of the envelope at 2 ns * ln 10, within one cycle
    assert startup_time(time, value * envelope, 0.9) == pytest.approx(2e-9 * np.log(10), abs=300e-12)
    assert startup_time(time, value * envelope, 0.5) == pytest.approx(2e-9 * np.log(2), abs=300e-12)


def test_startup_time_rejects_a_bad_fraction():
    time, value = sine(4e9, 1.0)
    with pytest.raises(MeasurementError):
        startup_time(time, value, 1.5)
