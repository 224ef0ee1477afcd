# ==============================================================================
# test_cosim_measure.py: logic bench measurements
# ==============================================================================
import numpy as np
import pytest

from khuren.cosim import measure
from khuren.cosim.bands import parameters
from khuren.cosim.measure import MeasurementError

PERIOD = 8e-9


# ------------------------------------------------------------------ lock time

def test_lock_time_known_answer():
    en = np.r_[np.zeros(10), np.ones(200)]
    locked = np.zeros(210)
    locked[60:70] = 1          # a first lock that drops does not count
    locked[110:] = 1
    assert measure.lock_cycle(locked, en) == 100
    assert measure.lock_time_us(locked, en, PERIOD) == pytest.approx(0.8)


def test_lock_time_unlocked_end():
    en = np.r_[0, np.ones(50)]
    locked = np.r_[np.zeros(20), np.ones(20), np.zeros(11)]
    assert measure.lock_cycle(locked, en) is None


@pytest.mark.parametrize("locked, en", [
    (np.ones(5), np.ones(5)),                       # en never rises
    (np.r_[0, 0, 1, 2], np.r_[0, 1, 1, 1]),         # garbled flag
    (np.ones(4), np.r_[0, 1, 1]),                   # unequal lengths
    (np.ones(6), np.r_[0, 1, 0, 1, 1, 1]),          # two rises
    (np.zeros(0), np.zeros(0)),
])
def test_lock_time_garbled(locked, en):
    with pytest.raises(MeasurementError):
        measure.lock_cycle(locked, en)


# ------------------------------------------------------------------ step response

def test_step_fit_known_answer():
    times = (np.arange(300) + 1) * PERIOD
    response = measure.second_order_step(times, 2.14e6, 1.2)
    fit = measure.step_fit(response, PERIOD)
    assert fit["natural_rad"] == pytest.approx(2.14e6, rel=0.01)
    assert fit["damping"] == pytest.approx(1.2, rel=0.01)
    assert fit["bandwidth_hz"] == pytest.approx(0.9565e6, rel=0.01)


def test_step_fit_half_gain():
    # half of both loop gains: natural frequency and damping each fall by sqrt(2)
    times = (np.arange(400) + 1) * PERIOD
    full = measure.step_fit(measure.second_order_step(times, 2.14e6, 1.2), PERIOD)
    half = measure.step_fit(measure.second_order_step(times, 2.14e6 / np.sqrt(2), 1.2 / np.sqrt(2)), PERIOD)
    expected = measure.bandwidth_hz(2.14e6 / np.sqrt(2), 1.2 / np.sqrt(2)) / measure.bandwidth_hz(2.14e6, 1.2)
    assert expected == pytest.approx(0.567, abs=0.005)
    assert half["bandwidth_hz"] / full["bandwidth_hz"] == pytest.approx(expected, rel=0.02)


def test_step_fit_noisy():
    random = np.random.default_rng(3)
    times = (np.arange(300) + 1) * PERIOD
    response = measure.second_order_step(times, 4.28e6, 1.2) + 0.03 * random.standard_normal(300)
    assert measure.step_fit(response, PERIOD)["bandwidth_hz"] == pytest.approx(1.913e6, rel=0.05)


@pytest.mark.parametrize("response", [np.ones(10), np.full(100, np.nan), -measure.second_order_step(
    (np.arange(100) + 1) * PERIOD, 2.14e6, 1.2), np.zeros(100)])
def test_step_fit_garbled(response):
    with pytest.raises(MeasurementError):
        measure.step_fit(response, PERIOD)


def test_mean_step_response_signs():
    offsets = np.zeros(100)
    offsets[20:50] = 4e-11
    offsets[50:] = 0.0
    response = measure.mean_step_response(offsets, {20: 4e-11, 50: -4e-11}, before=10, after=30)
    assert np.allclose(response, 1.0)
    with pytest.raises(MeasurementError):
        measure.mean_step_response(offsets, {95: 4e-11}, before=10, after=30)
    with pytest.raises(MeasurementError):
        measure.mean_step_response(offsets, {}, before=10, after=30)


def test_predicted_bandwidth():
    bandwidth, natural, damping = measure.predicted_bandwidth(0.04108, 2.931e-4, PERIOD)
    assert bandwidth == pytest.approx(0.956e6, rel=0.01)
    assert damping == pytest.approx(1.2, rel=0.01)
    with pytest.raises(MeasurementError):
        measure.predicted_bandwidth(-0.04, 2.9e-4, PERIOD)


# ------------------------------------------------------------------ counts and dither

def test_worst_count_error_both_orders():
    assert measure.worst_count_error([10, 2, 5], [10, 10, 4]) == (-8.0, 1)
    assert measure.worst_count_error([5, 2, 10], [4, 10, 10]) == (-8.0, 1)
    assert measure.worst_count_error([11, 2], [10, 1]) == (1.0, 0)
    with pytest.raises(MeasurementError):
        measure.worst_count_error([1, 2], [1])
    with pytest.raises(MeasurementError):
        measure.worst_count_error([1, np.nan], [1, 2])


def test_dither_means_known_answer():
    dither = np.tile(np.arange(8), 4)
    errors = np.where(dither == 7, -0.125, dither / 8)
    mean, means = measure.dither_means(errors, dither)
    assert mean == pytest.approx(0.3125)
    assert means[3] == pytest.approx(0.375)
    with pytest.raises(MeasurementError):
        measure.dither_means(errors, dither + 1)
    with pytest.raises(MeasurementError):
        measure.dither_means(errors[:4], dither[:4])


# ------------------------------------------------------------------ plant truths

def test_true_gain_and_band_step():
    params = parameters("tt")
    gain = measure.true_gain(params, 27, 64)
    # fine step / f0 * T / TDC step, by hand
    lsb = (params.band_high[27] - params.band_low[27]) / 127
    assert gain == pytest.approx(lsb / params.frequency(27, 64) * 8e-9 / 12.15e-12, rel=1e-3)
    up = measure.true_band_step(params, 27, 64, 1)
    down = measure.true_band_step(params, 27, 64, -1)
    assert 80 < up < 95 and -95 < down < -80
    with pytest.raises(MeasurementError):
        measure.true_band_step(params, 63, 64, 1)
    with pytest.raises(MeasurementError):
        measure.true_band_step(params, 27, 64, 2)
    with pytest.raises(MeasurementError):
        measure.true_gain(params, 27, 140)


def test_count_errors_known_answer():
    # edges every 1000 ps, samples every 8000 ps, counter 3 edges ahead of zero
    shifts = np.arange(0, 100000, 1000) + 250
    samples = np.arange(1, 11) * 8000.0
    true = np.searchsorted(shifts + 100, samples, side="left")
    counts = (true + 8190) % 8192
    assert np.all(measure.count_errors(counts, shifts, samples, 100) == 0)

    # one sample 8 low, and a delay that moves no edge across a sample
    low = counts.copy()
    low[4] = (low[4] - 8) % 8192
    errors = measure.count_errors(low, shifts, samples, 100)
    assert errors[4] == -8 and np.count_nonzero(errors) == 1
    assert measure.worst_count_error(errors, np.zeros(10)) == (-8.0, 4)

    # one edge counted ahead of its time reads one high, only at that sample
    high = counts.copy()
    high[6] = (high[6] + 1) % 8192
    errors = measure.count_errors(high, shifts, samples, 100)
    assert errors[6] == 1 and np.count_nonzero(errors) == 1

    # the same counts against edges 8 ns later read 8 high from the first sample on
    late = measure.count_errors(counts, shifts + np.where(shifts > 8000, 8000, 0), samples, 100)
    assert late[1] == 8

    # a trace longer than the counter's range keeps its errors
    shifts = np.arange(0, 3e6, 1000.0)
    samples = np.arange(1, 300) * 8000.0
    counts = np.searchsorted(shifts, samples, side="left") % 8192
    assert np.all(measure.count_errors(counts, shifts, samples, 0) == 0)


@pytest.mark.parametrize("counts, samples", [
    ([1, 2, 3], [1.0, 2.0]),
    ([1, 9000], [1.0, 2.0]),
    ([1, 2.5], [1.0, 2.0]),
    ([1, 2], [2.0, 1.0]),
    ([1, 2], [1.0, 1e7]),
])
def test_count_errors_garbled(counts, samples):
    with pytest.raises(MeasurementError):
        measure.count_errors(counts, np.arange(0.0, 1e7, 1000.0), samples, 0)


def test_ramp_summary():
    summary = measure.ramp_summary([1, 1, 1, 1], [0, 0, 0, 0], [27, 27, 26, 26])
    assert summary == {"held_lock": True, "lost_lock_seen": False, "hops": 1, "unlocked_cycles": 0}
    summary = measure.ramp_summary([1, 0, 1, 1], [0, 1, 1, 1], [27, 26, 27, 26])
    assert summary["held_lock"] is False and summary["lost_lock_seen"] is True and summary["hops"] == 3
    with pytest.raises(MeasurementError):
        measure.ramp_summary([1, 1], [0, 0], [27])
    with pytest.raises(MeasurementError):
        measure.ramp_summary([1, 2], [0, 0], [27, 27])
    with pytest.raises(MeasurementError):
        measure.ramp_summary([1, 1], [0, 0], [27, 64])


# ------------------------------------------------------------------ hop excursions

def test_hop_excursions_known_answer():
    offsets = np.zeros(400)
    offsets[100:110] = [1, 2, 3, 2.5, 1, 0.5, 0, 0, -1, 0]
    offsets[300:305] = [-0.5, -4.0, -1.0, 0.0, 0.0]
    result = measure.hop_excursions(offsets, [100, 300], 64, 50)
    assert result == pytest.approx([3.0, 4.0])


def test_hop_excursions_against_the_settled_value_not_zero():
    offsets = np.full(300, 5.0)
    offsets[150:152] = [6.0, 3.5]
    assert measure.hop_excursions(offsets, [150], 64, 100) == pytest.approx([1.5])


def test_hop_excursions_order_of_hops_kept():
    offsets = np.zeros(400)
    offsets[120] = 2.0
    offsets[250] = 7.0
    assert list(measure.hop_excursions(offsets, [250, 100], 64, 64)) == pytest.approx([7.0, 2.0])


@pytest.mark.parametrize("offsets, hops", [
    (np.zeros(100), [10]),
    (np.zeros(100), [90]),
    (np.array([0.0, np.nan] * 100), [100]),
    (np.zeros((10, 20)), [5]),
])
def test_hop_excursions_garbled(offsets, hops):
    with pytest.raises(MeasurementError):
        measure.hop_excursions(offsets, hops, 64, 20)
