# ==============================================================================
# test_loop_measure.py: loop figures on signals with known answers
# ==============================================================================
import numpy as np
import pytest

from khuren.measure.edges import MeasurementError, crossings
from khuren.measure.loop import (correction_sign, count_error, edge_offsets, code_move, lock_error,
                                 mean_power, total_power_mw)


# ------------------------------------------------------------------ crossings

def test_crossings_of_a_sine():
    time = np.linspace(0, 1e-9, 20001)
    value = np.sin(2 * np.pi * 4e9 * (time - 50e-12))
    up = crossings(time, value, 0.0, rising=True)
    down = crossings(time, value, 0.0, rising=False)
    assert np.allclose(up, [50e-12, 300e-12, 550e-12, 800e-12], atol=1e-14)
    assert np.allclose(down, [175e-12, 425e-12, 675e-12, 925e-12], atol=1e-14)


def test_crossings_reject_garbled_input():
    with pytest.raises(MeasurementError):
        crossings([0, 1, 1], [0, 1, 0], 0.5)
    with pytest.raises(MeasurementError):
        crossings([0, 1, 2], [0, np.nan, 0], 0.5)
    with pytest.raises(MeasurementError):
        crossings([0, 1], [0, 1, 2], 0.5)


# ------------------------------------------------------------------ lock error

def test_edge_offsets_sign_follows_the_late_edge():
    reference = np.arange(10) * 8e-9
    late = reference[1:] + 30e-12
    early = reference[1:] - 30e-12
    assert np.allclose(edge_offsets(reference, late), 30e-12)
    assert np.allclose(edge_offsets(reference, early), -30e-12)


def test_lock_error_about_the_median():
    offsets = np.full(40, 10e-12)
    offsets[-5] = 25e-12
    assert lock_error(offsets) == pytest.approx(15e-12)
    offsets[-5] = -5e-12
    assert lock_error(offsets) == pytest.approx(15e-12)


def test_lock_error_takes_the_worst_in_either_order():
    offsets = np.zeros(32)
    offsets[3], offsets[20] = 4e-12, -9e-12
    assert lock_error(offsets) == pytest.approx(9e-12)
    offsets[3], offsets[20] = -9e-12, 4e-12
    assert lock_error(offsets) == pytest.approx(9e-12)


def test_lock_error_ignores_cycles_before_the_window():
    offsets = np.concatenate([np.full(10, 500e-12), np.zeros(32)])
    assert lock_error(offsets) == 0.0


def test_lock_error_needs_enough_cycles():
    with pytest.raises(MeasurementError):
        lock_error(np.zeros(31))


# ------------------------------------------------------------------ count error

def test_count_error_of_a_correct_divider():
    oscillator = np.arange(32 * 6) * 250e-12 + 1e-12
    divided = oscillator[::32] + 100e-12
    assert count_error(oscillator, divided) == 0


def test_count_error_finds_a_slip_in_either_direction():
    oscillator = np.arange(32 * 6) * 250e-12 + 1e-12
    divided = oscillator[::32] + 100e-12
    divided[3] += 250e-12
    assert count_error(oscillator, divided) == 1
    divided = oscillator[::32] + 100e-12
    divided[2] -= 2 * 250e-12
    assert count_error(oscillator, divided) == 2


def test_count_error_of_a_divide_by_16():
    oscillator = np.arange(32 * 6) * 250e-12
    assert count_error(oscillator, oscillator[::16] + 1e-12) == 16


# ------------------------------------------------------------------ correction sign

def test_code_move_against_the_cycles_before():
    codes = [64, 65, 64, 64, 63, 64, 64, 64, 65, 40, 50]
    assert code_move(codes, 9) == -24.0
    assert code_move(codes, 10, before=2) == 50 - 52.5


def test_code_move_needs_history():
    with pytest.raises(MeasurementError):
        code_move([64, 64, 30], 2, before=8)
    with pytest.raises(MeasurementError):
        code_move([64, 64, 30], 5, before=2)


def test_correction_sign_both_ways():
    assert correction_sign(-3, 130e3, -1.0) == 1
    assert correction_sign(+3, 130e3, -1.0) == 0
    assert correction_sign(-3, -130e3, -1.0) == 0
    with pytest.raises(MeasurementError):
        correction_sign(0, 130e3, -1.0)


# ------------------------------------------------------------------ power

def test_mean_power_of_two_supplies():
    time = np.linspace(0, 1e-6, 101)
    vdda = np.full(101, 13e-3)
    vdd = np.where(time < 0.5e-6, 2e-3, 4e-3)
    assert mean_power(time, [vdda, vdd], [3.3, 1.2]) == pytest.approx(13e-3 * 3.3 + 3e-3 * 1.2, rel=1e-3)


def test_mean_power_rejects_garbled_input():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError):
        mean_power(time, [np.zeros(10)], [1.2])
    with pytest.raises(MeasurementError):
        mean_power(time, [np.zeros(11)], [])


def test_total_power_adds_the_logic():
    assert total_power_mw(45.5, 7.25) == pytest.approx(52.75)
    assert total_power_mw(7.25, 45.5) == pytest.approx(52.75)


@pytest.mark.parametrize("parts", [(45.5, None), (None, 7.25), (45.5, float("nan")), (45.5, 0.0), (-45.5, 7.25),
                                   (45.5, "7.25"), (True, 7.25)])
def test_total_power_rejects_a_missing_or_garbled_part(parts):
    with pytest.raises(MeasurementError):
        total_power_mw(*parts)


# ------------------------------------------------------------------ wrdata tables

def test_read_wrdata_by_name(tmp_path):
    from khuren.measure.waves import read_wrdata
    path = tmp_path / "run.txt"
    path.write_text("time v(a) v(b)\n0 1 2\n1e-12 3 4\n")
    table = read_wrdata(path, ["v(b)"])
    assert list(table["v(b)"]) == [2, 4]
    assert list(table["time"]) == [0, 1e-12]


def test_read_wrdata_rejects_missing_and_garbled(tmp_path):
    from khuren.measure.waves import read_wrdata
    path = tmp_path / "run.txt"
    path.write_text("time v(a)\n0 1\n1e-12 x\n")
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["v(a)"])
    path.write_text("time v(a)\n0 1\n1e-12 2\n")
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["v(b)"])
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "absent.txt", ["v(a)"])


def test_sample_code_weights_lsb_first():
    from khuren.measure.loop import sample_code
    time = np.linspace(0, 10e-9, 11)
    low = np.zeros(11)
    high = np.full(11, 1.2)
    rising = np.where(time >= 5e-9, 1.2, 0.0)
    assert list(sample_code(time, [high, low, rising], [1e-9, 8e-9], 0.6)) == [1, 5]
    assert list(sample_code(time, [rising, low, high], [1e-9, 8e-9], 0.6)) == [4, 5]
    with pytest.raises(MeasurementError):
        sample_code(time, [high], [11e-9], 0.6)
