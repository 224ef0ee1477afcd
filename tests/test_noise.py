# ==============================================================================
# test_noise.py: impulse sensitivity and phase-noise arithmetic
# ==============================================================================
import numpy as np
import pytest

from khuren.measure import noise
from khuren.measure.edges import MeasurementError

F0 = 4.0e9
PERIOD = 1 / F0
STEP = PERIOD / 50


def sine_runs(kicks, shifts, cycles=160):
    """A sine and a copy that jumps in phase by shifts[k] (rad) at kicks[k]."""
    time = np.arange(0, cycles * PERIOD, STEP)
    phase = 2 * np.pi * F0 * time
    extra = np.zeros_like(time)
    for kick, shift in zip(kicks, shifts):
        extra[time >= kick] += shift
    return (time, np.sin(phase)), (time, np.sin(phase + extra))


# ------------------------------------------------------------------ kick response

def test_known_kicks():
    kicks = PERIOD * np.array([20.1, 40.35, 60.8])
    shifts = [0.01, -0.004, 0.0025]
    reference, kicked = sine_runs(kicks, shifts)
    phases, steps = noise.kick_response(reference, kicked, kicks)
    assert steps == pytest.approx(shifts, abs=5e-5)
    # each kick lands on the phase that the earlier kicks have already moved
    earlier = np.concatenate([[0.0], np.cumsum(shifts)[:-1]])
    assert phases == pytest.approx(2 * np.pi * np.array([0.1, 0.35, 0.8]) + earlier, abs=2e-4)


def test_sensitivity_follows_the_charge():
    kicks = PERIOD * np.array([20.25])
    reference, kicked = sine_runs(kicks, [0.006])
    _, steps = noise.kick_response(reference, kicked, kicks)
    right = noise.sensitivity(steps, 10e-15)
    assert right[0] == pytest.approx(0.006 / 10e-15, rel=1e-2)
    assert noise.sensitivity(steps, 20e-15)[0] == pytest.approx(right[0] / 2, rel=1e-6)
    assert abs(noise.sensitivity(steps, 20e-15)[0] - 0.006 / 10e-15) > 0.4 * right[0]


def test_late_crossings_mean_a_lag():
    kicks = PERIOD * np.array([30.5])
    reference, kicked = sine_runs(kicks, [-0.02])
    assert noise.kick_response(reference, kicked, kicks)[1][0] < 0


@pytest.mark.parametrize("kicks", [[], [np.nan], PERIOD * np.array([40.0, 20.0]), PERIOD * np.array([158.0])])
def test_bad_kicks_raise(kicks):
    reference, kicked = sine_runs([], [])
    with pytest.raises(MeasurementError):
        noise.kick_response(reference, kicked, kicks)


def test_garbled_wave_raises():
    reference, (time, value) = sine_runs([], [])
    value = value.copy()
    value[100] = np.nan
    with pytest.raises(MeasurementError):
        noise.kick_response(reference, (time, value), [20 * PERIOD])


def test_slipped_run_raises():
    reference, kicked = sine_runs([20 * PERIOD], [np.pi])
    with pytest.raises(MeasurementError, match="slipped"):
        noise.kick_response(reference, kicked, [20 * PERIOD])


def test_zero_charge_raises():
    with pytest.raises(MeasurementError):
        noise.sensitivity([0.01], 0.0)


# ------------------------------------------------------------------ Fourier fit

def known_isf(phase):
    return 0.1 + 0.6 * np.cos(phase + 0.3) + 0.1 * np.sin(2 * phase)


def test_fit_gives_dc_and_rms():
    phases = 2 * np.pi * ((np.arange(24) * 0.618034) % 1)
    isf = noise.Isf(phases, known_isf(phases))
    assert isf.dc == pytest.approx(0.1, abs=1e-9)
    assert isf.rms == pytest.approx(np.sqrt(0.1**2 + 0.6**2 / 2 + 0.1**2 / 2), rel=1e-9)
    assert isf(np.pi) == pytest.approx(known_isf(np.pi), abs=1e-9)


def test_gap_in_the_cycle_raises():
    phases = np.linspace(0, np.pi, 24)
    with pytest.raises(MeasurementError, match="gap"):
        noise.Isf(phases, known_isf(phases))


def test_too_few_samples_raise():
    phases = np.linspace(0, 2 * np.pi, 6, endpoint=False)
    with pytest.raises(MeasurementError):
        noise.Isf(phases, known_isf(phases))


# ------------------------------------------------------------------ phase noise

def test_hajimiri_white_level():
    # 0.25 * 1e-22 / (2 * 1e-24 * (2 pi 1e6)^2) is -124.99 dBc/Hz
    level = noise.white_dbc(0.5, 1e-22, 1e-12, 1e6)
    assert level == pytest.approx(-124.994, abs=0.5)
    assert noise.white_dbc(1.0, 1e-22, 1e-12, 1e6) == pytest.approx(level + 6.02, abs=0.01)
    assert noise.white_dbc(0.5, 1e-22, 1e-12, 2e6) == pytest.approx(level - 6.02, abs=0.01)


def test_weighted_density_matches_hajimiri():
    phases = 2 * np.pi * np.arange(64) / 64
    q_max = 1e-12
    gamma = 0.5 * np.sqrt(2) * np.sin(phases)
    density = np.full(64, 1e-22)
    # independent sources of equal density on both nodes, the second node in antiphase
    weighted = noise.weighted_density(gamma / q_max, -gamma / q_max, density, density, 2 * density)
    level = noise.cyclostationary_dbc(weighted, 1e6)
    assert level == pytest.approx(noise.white_dbc(0.5, 2e-22, q_max, 1e6), abs=0.5)


def test_correlated_sources_cancel_in_common_mode():
    sens = np.array([1e12, 2e12])
    density = np.array([1e-22, 1e-22])
    # one source split equally into both nodes, seen with opposite sensitivity
    weighted = noise.weighted_density(sens, -sens, density, density, 4 * density)
    assert weighted == pytest.approx([0.0, 0.0], abs=1e-6)


def test_fm_level_and_corner():
    # 1 MHz/A on 1e-20 A^2/Hz at 1 MHz: 1e12 * 1e-20 / 2e12
    assert noise.fm_dbc(1e6, 1e-20, 1e6) == pytest.approx(10 * np.log10(5e-21), abs=0.01)
    assert noise.fm_dbc(-1e6, 1e-20, 1e6) == pytest.approx(noise.fm_dbc(1e6, 1e-20, 1e6))
    assert noise.flicker_corner(-120.0, -123.0, 1e6) == pytest.approx(0.501e6, rel=1e-2)
    assert noise.sum_dbc(-120.0, -120.0) == pytest.approx(-116.99, abs=0.01)


@pytest.mark.parametrize("call", [
    lambda: noise.white_dbc(0.5, -1e-22, 1e-12, 1e6),
    lambda: noise.white_dbc(0.5, 1e-22, 0.0, 1e6),
    lambda: noise.cyclostationary_dbc([], 1e6),
    lambda: noise.weighted_density([1.0], [1.0, 2.0], [1.0], [1.0], [1.0]),
    lambda: noise.weighted_density([1.0], [1.0], [np.nan], [1.0], [1.0]),
    lambda: noise.fm_dbc(0.0, 1e-20, 1e6),
    lambda: noise.sum_dbc(),
])
def test_bad_noise_input_raises(call):
    with pytest.raises(MeasurementError):
        call()


# ------------------------------------------------------------------ edge jitter

def test_edge_jitter_of_a_flat_density():
    freq = np.geomspace(1e3, 1e11, 81)
    density = np.full(freq.size, 1e-8)
    # 1e-8 V/rtHz over 1e10 Hz is 1 mV rms, over 1 V/ns that is 1 ps
    assert noise.edge_jitter(freq, density, 1e9, 1e4, 1e10) == pytest.approx(1e-12, rel=1e-3)
    assert noise.edge_jitter(freq, density, 2e9, 1e4, 1e10) == pytest.approx(0.5e-12, rel=1e-3)


def test_edge_jitter_needs_the_whole_band():
    freq = np.geomspace(1e3, 1e9, 61)
    with pytest.raises(MeasurementError, match="spans"):
        noise.edge_jitter(freq, np.full(freq.size, 1e-8), 1e9, 1e4, 1e10)
