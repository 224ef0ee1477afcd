# ==============================================================================
# test_regulator_bench.py: regulator measurements on known signals
# ==============================================================================
import numpy as np
import pytest

from khuren.measure import regulator as measure
from khuren.measure.edges import MeasurementError


# ------------------------------------------------------------------------------
# Accuracy
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values", [(2.45, 2.52), (2.52, 2.45)])
def test_error_takes_worst_of_both_orders(values):
    assert measure.error_pct(values, 2.5) == pytest.approx(2.0)


def test_error_rejects_missing_value():
    with pytest.raises(MeasurementError):
        measure.error_pct([2.5, np.nan], 2.5)


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def startup(tau):
    time = np.linspace(0, 20e-6, 20001)
    start = 1e-6
    rise = np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)
    return time, 2.5 * rise, start


@pytest.mark.parametrize("tau", [0.5e-6, 1.0e-6])
def test_settle_time_of_exponential(tau):
    time, wave, start = startup(tau)
    # exp(-t/tau) = 0.01 at t = 4.6 tau
    assert measure.settle_time(time, wave, start, 0.01) == pytest.approx(tau * np.log(100), rel=0.01)


def test_peak_sees_overshoot_after_enable_only():
    time, wave, start = startup(0.5e-6)
    wave = wave + 0.15 * np.exp(-(((time - 8e-6) / 0.2e-6) ** 2))
    wave[time < 0.5e-6] = 3.0
    assert measure.peak(time, wave, start) == pytest.approx(2.65, abs=0.002)


def test_settle_time_fails_when_still_moving():
    time, wave, start = startup(5e-6)
    with pytest.raises(MeasurementError):
        measure.settle_time(time, wave, start, 0.01)


def test_settle_time_fails_when_output_stays_down():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasurementError):
        measure.settle_time(time, np.zeros_like(time), 1e-6, 0.01)


def test_settle_time_rejects_garbled_wave():
    time, wave, start = startup(0.5e-6)
    wave[100] = np.nan
    with pytest.raises(MeasurementError):
        measure.settle_time(time, wave, start, 0.01)


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def two_pole(gain, first, second, frequency):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


@pytest.mark.parametrize("second, margin", [(1e6, 45.0), (2e6, 63.4)])
def test_phase_margin_of_two_pole_loop(second, margin):
    frequency = np.logspace(1, 9, 1601)
    # unity at 1 MHz by construction: gain chosen so |T(1 MHz)| = 1
    first = 100.0
    unity = 1e6
    gain = abs((1 + 1j * unity / first) * (1 + 1j * unity / second))
    crossing, found = measure.phase_margin(frequency, two_pole(gain, first, second, frequency))
    assert crossing == pytest.approx(unity, rel=0.01)
    assert found == pytest.approx(180 - np.degrees(np.arctan(unity / first) + np.arctan(unity / second)), abs=0.2)
    assert found == pytest.approx(margin, abs=0.5)


def test_phase_margin_rejects_positive_feedback():
    frequency = np.logspace(1, 9, 801)
    with pytest.raises(MeasurementError):
        measure.phase_margin(frequency, -two_pole(1e4, 100.0, 1e7, frequency))


def test_phase_margin_needs_a_crossing():
    frequency = np.logspace(1, 4, 101)
    with pytest.raises(MeasurementError):
        measure.phase_margin(frequency, two_pole(1e4, 1e6, 1e7, frequency))


# ------------------------------------------------------------------------------
# Supply rejection
# ------------------------------------------------------------------------------

def test_worst_db_in_band():
    frequency = np.logspace(4, 8, 401)
    # high-pass shape, -20 dB per decade below 10 MHz
    transfer = 1j * frequency / 1e7 / (1 + 1j * frequency / 1e7)
    low = measure.worst_db(frequency, transfer, 1e5, 2e6)
    assert low == pytest.approx(20 * np.log10(abs(transfer[np.searchsorted(frequency, 2e6) - 1])), abs=0.1)
    assert low == pytest.approx(-14.1, abs=0.2)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_db_takes_largest_in_either_order(order):
    frequency = np.array([1e5, 1e6, 2e6])
    transfer = np.array([0.01, 0.1, 0.02])[::order] + 0j
    assert measure.worst_db(frequency, transfer, 1e5, 2e6) == pytest.approx(-20.0)


def test_worst_db_needs_the_whole_band():
    frequency = np.logspace(5, 6, 11)
    with pytest.raises(MeasurementError):
        measure.worst_db(frequency, np.full(11, 0.01 + 0j), 1e5, 2e6)


def test_response_reads_table(tmp_path):
    path = tmp_path / "psrr.txt"
    path.write_text(" frequency hz psrr_re psrr_im\n 1e3 1e3 0.01 0.0\n 1e4 1e4 0.0 -0.02\n")
    frequency, transfer = measure.response(path, "psrr")
    assert frequency == pytest.approx([1e3, 1e4])
    assert transfer == pytest.approx([0.01, -0.02j])


@pytest.mark.parametrize("text", ["", " frequency hz psrr_re\n 1e3 1e3 0.1\n 1e4 1e4 0.1\n",
                                  " frequency hz psrr_re psrr_im\n 1e3 1e3 0.1 x\n 1e4 1e4 0.1 0\n",
                                  " frequency hz psrr_re psrr_im\n 1e4 1e4 0.1 0\n 1e3 1e3 0.1 0\n"])
def test_response_rejects_garbled_table(tmp_path, text):
    path = tmp_path / "psrr.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        measure.response(path, "psrr")


def test_response_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        measure.response(tmp_path / "absent.txt", "psrr")


# ------------------------------------------------------------------------------
# Power good
# ------------------------------------------------------------------------------

def pgood_run(rise_at=None, extra_fall=False, high=1.2):
    time = np.linspace(0, 10e-6, 10001)
    start = 2e-6
    vdda = np.where(time > start, 2.5 * (1 - np.exp(-(time - start) / 1e-6)), 0.0)
    pgood = np.zeros_like(time)
    if rise_at is not None:
        pgood[vdda > rise_at] = high
    if extra_fall:
        pgood[(time > 8e-6) & (time < 8.2e-6)] = 0.0
    return time, vdda, pgood, start


@pytest.mark.parametrize("level", [0.98, 0.96])
def test_pgood_level_of_known_threshold(level):
    time, vdda, pgood, start = pgood_run(rise_at=2.5 * level)
    # the final value sits just below 2.5 V, so the figure lies within 0.05 of the threshold
    assert measure.pgood_level_pct(time, vdda, pgood, start, 1.2) == pytest.approx((level - 1) * 100, abs=0.05)


def test_pgood_level_fails_when_pgood_never_rises():
    time, vdda, pgood, start = pgood_run()
    with pytest.raises(MeasurementError):
        measure.pgood_level_pct(time, vdda, pgood, start, 1.2)


def test_pgood_level_fails_on_a_second_edge():
    time, vdda, pgood, start = pgood_run(rise_at=2.45, extra_fall=True)
    with pytest.raises(MeasurementError):
        measure.pgood_level_pct(time, vdda, pgood, start, 1.2)


def test_pgood_level_fails_when_high_at_enable():
    time, vdda, pgood, start = pgood_run(rise_at=2.45)
    pgood[:] = 1.2
    with pytest.raises(MeasurementError):
        measure.pgood_level_pct(time, vdda, pgood, start, 1.2)


def test_pgood_level_rejects_garbled_wave():
    time, vdda, pgood, start = pgood_run(rise_at=2.45)
    vdda[5000] = np.nan
    with pytest.raises(MeasurementError):
        measure.pgood_level_pct(time, vdda, pgood, start, 1.2)


# ------------------------------------------------------------------------------
# Worst over crossings
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values", [(45.2, 61.0, 52.3), (61.0, 52.3, 45.2)])
def test_worst_picks_smallest_margin_in_either_order(values):
    assert measure.worst(values, larger_is_worse=False) == pytest.approx(45.2)


@pytest.mark.parametrize("values", [(-36.5, -31.2), (-31.2, -36.5)])
def test_worst_picks_largest_transfer_in_either_order(values):
    assert measure.worst(values, larger_is_worse=True) == pytest.approx(-31.2)


@pytest.mark.parametrize("values", [(), (1.0, float("nan"))])
def test_worst_rejects_missing_figures(values):
    with pytest.raises(MeasurementError):
        measure.worst(values, larger_is_worse=True)
