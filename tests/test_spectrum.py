# ==============================================================================
# test_spectrum.py: phase demodulation and spur tones on known signals
# ==============================================================================
import numpy as np
import pytest

from khuren.measure.edges import MeasurementError
from khuren.measure.spectrum import edge_skew, phase_deviation, phasors, spur_dbc, tones, worst_over_phase, worst_spur

CARRIER = 4.0e9
TOGGLE = 62.5e6
STEP = 5e-12
STOP = 136e-9


def modulated(phase, stop=STOP, step=STEP):
    """Sine at the carrier with an added phase, sampled like a 5 ps transient."""
    time = np.arange(0.0, stop, step)
    return time, 0.9 * np.sin(2 * np.pi * CARRIER * time + phase(time))


def tone(beta, frequency, offset=0.3):
    return lambda time: beta * np.sin(2 * np.pi * frequency * time + offset)


# ------------------------------------------------------------------ phase deviation

def test_phase_deviation_of_a_clean_sine_is_flat():
    time, value = modulated(lambda time: 0.0 * time)
    edges, phase, frequency = phase_deviation(time, value)
    assert frequency == pytest.approx(CARRIER, rel=1e-7)
    assert np.max(np.abs(phase)) < 1e-4
    assert np.all(np.diff(edges) > 0)


def test_phase_deviation_sign_follows_an_early_crossing():
    step = 0.02
    time, value = modulated(lambda time: np.where(time > 68e-9, step, 0.0))
    edges, phase, _ = phase_deviation(time, value)
    jump = phase[edges > 68e-9][0] - phase[edges < 68e-9][-1]
    assert jump == pytest.approx(step, rel=0.02)


def test_phase_deviation_needs_crossings():
    time, value = modulated(lambda time: 0.0 * time, stop=2e-9)
    with pytest.raises(MeasurementError):
        phase_deviation(time, value)
    with pytest.raises(MeasurementError):
        phase_deviation(time, np.full_like(time, 0.2))


# ------------------------------------------------------------------ tones

@pytest.mark.parametrize("beta", [2e-3, 1e-3, 2.8e-4])
def test_spur_of_a_known_modulation(beta):
    time, value = modulated(tone(beta, TOGGLE))
    worst, levels = worst_spur(time, value, TOGGLE, start=4e-9)
    assert worst == pytest.approx(20 * np.log10(beta / 2), abs=0.5)
    assert levels[0] == worst


def test_half_the_modulation_reads_six_db_lower():
    full = worst_spur(*modulated(tone(1e-3, TOGGLE)), TOGGLE, start=4e-9)[0]
    half = worst_spur(*modulated(tone(5e-4, TOGGLE)), TOGGLE, start=4e-9)[0]
    assert full - half == pytest.approx(6.02, abs=0.3)


def test_square_frequency_toggle_reads_the_triangle_fundamental():
    # one 125 kHz step toggled every 8 ns: a triangle of peak 2 pi 62.5 kHz 4 ns
    peak = 2 * np.pi * 62.5e3 * 4e-9
    period = 1 / TOGGLE
    triangle = lambda time: peak * (4 * np.abs(((time / period) % 1.0) - 0.5) - 1)
    worst, levels = worst_spur(*modulated(triangle), TOGGLE, start=4e-9, harmonics=3)
    assert worst == pytest.approx(20 * np.log10(8 / np.pi ** 2 * peak / 2), abs=0.5)
    assert worst == pytest.approx(-63.9, abs=0.5)
    assert levels[1] < worst - 30


def test_phasor_angle_is_taken_from_the_origin():
    origin, angle = 3.1e-9, 0.9
    wave = lambda time: 1e-3 * np.cos(2 * np.pi * TOGGLE * (time - origin) + angle)
    edges, phase, _ = phase_deviation(*modulated(wave), start=4e-9)
    result = phasors(edges, phase, TOGGLE, 2, origin=origin)
    assert abs(result[0]) == pytest.approx(1e-3, rel=0.03)
    assert np.angle(result[0]) == pytest.approx(angle, abs=0.03)
    shifted = phasors(edges, phase, TOGGLE, 2, origin=origin + 1 / TOGGLE / 4)
    assert np.angle(shifted[0]) == pytest.approx(angle + np.pi / 2, abs=0.03)


def test_another_tone_does_not_leak_in():
    interferer = tone(5e-3, 100e6, offset=1.1)
    worst, _ = worst_spur(*modulated(interferer), TOGGLE, start=4e-9, harmonics=1)
    assert worst < -85
    both = lambda time: interferer(time) + tone(1e-3, TOGGLE)(time)
    worst, _ = worst_spur(*modulated(both), TOGGLE, start=4e-9, harmonics=1)
    assert worst == pytest.approx(-66.0, abs=0.5)


def test_settling_drift_does_not_leak_in():
    drift = lambda time: 0.05 * np.exp(-time / 30e-9) + tone(1e-3, TOGGLE)(time)
    worst, _ = worst_spur(*modulated(drift), TOGGLE, start=4e-9)
    assert worst == pytest.approx(-66.0, abs=0.5)


@pytest.mark.parametrize("first, second", [(2e-3, 5e-4), (5e-4, 2e-3)])
def test_worst_harmonic_in_either_order(first, second):
    both = lambda time: tone(first, TOGGLE)(time) + tone(second, 2 * TOGGLE, 0.7)(time)
    worst, levels = worst_spur(*modulated(both), TOGGLE, start=4e-9, harmonics=2)
    assert worst == pytest.approx(20 * np.log10(max(first, second) / 2), abs=0.5)
    assert levels[0] == pytest.approx(20 * np.log10(first / 2), abs=0.5)
    assert levels[1] == pytest.approx(20 * np.log10(second / 2), abs=0.5)


def test_tones_reject_bad_input():
    time = np.linspace(0, 100e-9, 400)
    phase = 1e-3 * np.sin(2 * np.pi * TOGGLE * time)
    with pytest.raises(MeasurementError):
        tones(time, phase, TOGGLE * 0.02)
    with pytest.raises(MeasurementError):
        tones(time, np.where(time > 50e-9, np.nan, phase), TOGGLE)
    with pytest.raises(MeasurementError):
        tones(time[::-1], phase, TOGGLE)
    with pytest.raises(MeasurementError):
        tones(time, phase, TOGGLE, harmonics=40)
    with pytest.raises(MeasurementError):
        tones(time, phase[:-1], TOGGLE)
    with pytest.raises(MeasurementError):
        spur_dbc(0.0)


# ------------------------------------------------------------------ code edge skew

def ramp(time, start, width, rising, level=0.6):
    shape = np.clip((time - start) / width, 0.0, 1.0)
    return 2 * level * (shape if rising else 1 - shape)


def test_edge_skew_of_known_delays():
    time = np.arange(0, 8e-9, 1e-12)
    waves = [ramp(time, 2e-9 + delay, 50e-12, up) for delay, up in [(30e-12, False), (80e-12, False), (210e-12, True)]]
    skew, settle = edge_skew(time, waves, 2e-9, [False, False, True], 0.6, 4e-9)
    assert skew == pytest.approx(180e-12, abs=2e-12)
    assert settle == pytest.approx(210e-12 + 0.95 * 50e-12, abs=3e-12)


@pytest.mark.parametrize("late", [0, 1])
def test_edge_skew_takes_the_latest_line_in_either_order(late):
    time = np.arange(0, 8e-9, 1e-12)
    delays = [100e-12, 100e-12]
    delays[late] = 400e-12
    waves = [ramp(time, 2e-9 + delay, 50e-12, True) for delay in delays]
    skew, _ = edge_skew(time, waves, 2e-9, [True, True], 0.6, 4e-9)
    assert skew == pytest.approx(300e-12, abs=2e-12)


def test_edge_skew_rejects_a_missing_or_wrong_edge():
    time = np.arange(0, 8e-9, 1e-12)
    good = ramp(time, 2.1e-9, 50e-12, True)
    with pytest.raises(MeasurementError):
        edge_skew(time, [good, np.zeros_like(time)], 2e-9, [True, True], 0.6, 4e-9)
    with pytest.raises(MeasurementError):
        edge_skew(time, [good, good], 2e-9, [True, False], 0.6, 4e-9)
    with pytest.raises(MeasurementError):
        edge_skew(time, [good], 2e-9, [True], 0.6, 4e-9)
    with pytest.raises(MeasurementError):
        edge_skew(time, [good, ramp(time, 2.1e-9, 50e-9, True)], 2e-9, [True, True], 0.6, 4e-9)


# ------------------------------------------------------------------ worst edge phase

EDGE_PHASES = np.arange(6) / 12 + 1 / 24


def test_worst_over_phase_finds_a_peak_between_runs():
    curve = lambda phase: 1e-3 * (0.5 + 2 * np.cos(4 * np.pi * phase) + 0.3j * np.sin(8 * np.pi * phase))
    rows = curve(EDGE_PHASES)[:, None]
    worst = worst_over_phase(EDGE_PHASES, rows)
    assert worst[0] == pytest.approx(2.5e-3, rel=1e-3)
    assert worst[0] > np.max(np.abs(rows)) * 1.02


@pytest.mark.parametrize("swap", [False, True])
def test_worst_over_phase_keeps_each_harmonic_apart(swap):
    big = 3e-3 * np.exp(4j * np.pi * EDGE_PHASES)
    small = 1e-3 * np.ones_like(EDGE_PHASES)
    rows = np.column_stack([small, big] if swap else [big, small])
    worst = worst_over_phase(EDGE_PHASES, rows)
    assert worst == pytest.approx([1e-3, 3e-3] if swap else [3e-3, 1e-3], rel=1e-6)


def test_worst_over_phase_rejects_too_few_or_bad_runs():
    rows = np.ones((6, 2), dtype=complex)
    with pytest.raises(MeasurementError):
        worst_over_phase(EDGE_PHASES[:4], rows[:4])
    with pytest.raises(MeasurementError):
        worst_over_phase(EDGE_PHASES, rows[:5])
    with pytest.raises(MeasurementError):
        worst_over_phase(np.zeros(6), rows)
    rows[2, 1] = np.nan
    with pytest.raises(MeasurementError):
        worst_over_phase(EDGE_PHASES, rows)
