# ==============================================================================
# test_loop_gain.py: PI gains and loop response
# ==============================================================================
import numpy as np
import pytest
from scipy import signal

from khuren import loop_gain
from khuren.loop_gain import LoopError

FINE = 130e3
TDC = 12e-12
F0 = 4.0e9


def bandwidth_of(kp, ki, gain):
    numerator, denominator = loop_gain.polynomials(kp, ki, gain)
    frequency = np.linspace(1e4, 62.5e6, 200001)
    _, response = signal.freqz(numerator, denominator, worN=frequency, fs=125e6)
    magnitude = np.abs(response)
    return frequency[np.nonzero(magnitude < 2 ** -0.5)[0][0]]


# ------------------------------------------------------------------ plant

def test_plant_gain_known_value():
    assert loop_gain.plant_gain(FINE, TDC, F0) == pytest.approx(0.021667, rel=1e-4)


def test_plant_gain_follows_ratio_and_frequency():
    assert loop_gain.plant_gain(FINE, TDC, 4.1e9) == pytest.approx(0.021667 * (4.0 / 4.1) ** 2, rel=1e-4)


# ------------------------------------------------------------------ transfer

# At f_ref / 4, z = j, so g (z + 1) / (2 z^2 (z - 1)) is j g / 2; half a
# cycle less delay would give -g / 2 and a cycle more g / 2.
def test_open_loop_at_a_quarter_of_the_reference_rate():
    assert loop_gain.open_loop(125e6 / 4, 1.0, 0.0, 0.03) == pytest.approx(0.015j, abs=1e-12)
    assert loop_gain.open_loop(125e6 / 4, 2.0, 0.0, 0.03) == pytest.approx(0.03j, abs=1e-12)


def test_polynomials_hold_the_delay():
    numerator, denominator = loop_gain.polynomials(8.0, 0.5, 0.02)
    assert numerator == pytest.approx([0.17, 0.01, -0.16])
    assert denominator == pytest.approx([2.0, -4.0, 2.17, 0.01, -0.16])


# ------------------------------------------------------------------ gains

@pytest.mark.parametrize("damping", [0.7, 1.0, 1.2])
def test_five_megahertz_gains_give_five_megahertz(damping):
    kp, ki = loop_gain.gains(5e6, damping, FINE, TDC, F0)
    gain = loop_gain.plant_gain(FINE, TDC, F0)
    assert bandwidth_of(kp, ki, gain) == pytest.approx(5e6, rel=0.05)


def test_one_megahertz_gains_are_smaller():
    fast = loop_gain.gains(5e6, 1.0, FINE, TDC, F0)
    slow = loop_gain.gains(1e6, 1.0, FINE, TDC, F0)
    assert 3 < fast[0] / slow[0] < 6
    assert fast[1] > 10 * slow[1]


# A coarser TDC halves the plant gain in TDC LSB, so both gains double.
def test_doubled_tdc_step_doubles_gains():
    kp, ki = loop_gain.gains(5e6, 1.0, FINE, TDC, F0)
    kp2, ki2 = loop_gain.gains(5e6, 1.0, FINE, 2 * TDC, F0)
    assert kp2 == pytest.approx(2 * kp, rel=1e-6)
    assert ki2 == pytest.approx(2 * ki, rel=1e-6)


def test_doubled_fine_step_halves_kp():
    kp, _ = loop_gain.gains(5e6, 1.0, FINE, TDC, F0)
    kp2, _ = loop_gain.gains(5e6, 1.0, 2 * FINE, TDC, F0)
    assert kp2 == pytest.approx(kp / 2, rel=1e-6)


def test_more_damping_less_peaking():
    gain = loop_gain.plant_gain(FINE, TDC, F0)
    peaks = [loop_gain.response(*loop_gain.gains(5e6, damping, FINE, TDC, F0), gain)[1] for damping in (0.7, 1.2)]
    assert peaks[0] > peaks[1] > 0


# ------------------------------------------------------------------ time domain

def test_step_response_matches_transfer_function():
    kp, ki = loop_gain.gains(5e6, 1.0, FINE, TDC, F0)
    gain = loop_gain.plant_gain(FINE, TDC, F0)
    numerator, denominator = loop_gain.polynomials(kp, ki, gain)
    _, (expected,) = signal.dstep((numerator, denominator, 1), n=40)
    assert loop_gain.step_response(kp, ki, gain, 39) == pytest.approx(expected[:, 0], abs=1e-9)


# The code answering edge 0 is driven 1.5 cycles after it, so it moves edge 2
# by half a cycle of code, and edge 3 by that code and the next together.
def test_first_move_is_half_a_cycle_of_code_two_edges_on():
    position = loop_gain.step_response(8.0, 0.5, 0.02, 4)
    assert position[0] == position[1] == 0
    assert position[2] == pytest.approx(0.02 * 8.5 / 2)
    assert position[3] == pytest.approx(0.02 * 8.5 / 2 + 0.02 * (8.5 + 9.0) / 2)


def test_step_response_settles_to_the_step():
    kp, ki = loop_gain.gains(5e6, 1.0, FINE, TDC, F0)
    position = loop_gain.step_response(kp, ki, loop_gain.plant_gain(FINE, TDC, F0), 400)
    assert position[-1] == pytest.approx(1.0, abs=1e-3)


# ------------------------------------------------------------------ bad input

@pytest.mark.parametrize("fine, tdc, f0", [
    (-FINE, TDC, F0), (FINE, 0.0, F0), (FINE, float("nan"), F0), (FINE, TDC, 2.0e9),
    ("130e3", TDC, F0), (None, TDC, F0), (FINE, 12.0, F0),
])
def test_garbled_input_raises(fine, tdc, f0):
    with pytest.raises(LoopError):
        loop_gain.gains(5e6, 1.0, fine, tdc, f0)


def test_bandwidth_beyond_reach_raises():
    with pytest.raises(LoopError):
        loop_gain.gains(30e6, 1.0, FINE, TDC, F0)


def test_unstable_loop_raises():
    with pytest.raises(LoopError):
        loop_gain.response(200.0, 10.0, 0.0217)


# ------------------------------------------------------------------ fields

def test_cosim_fields_round_to_the_formats():
    assert loop_gain.cosim_fields(7.6, 0.31) == (61, 20, 7.625, 0.3125)


def test_cosim_fields_out_of_range_raise():
    with pytest.raises(LoopError):
        loop_gain.cosim_fields(16.0, 0.3)
    with pytest.raises(LoopError):
        loop_gain.cosim_fields(7.0, 1.0)
