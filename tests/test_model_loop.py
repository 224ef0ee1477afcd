# ==============================================================================
# test_model_loop.py: TRACK filter, LFSR and step run of the model
# ==============================================================================
from pathlib import Path

import numpy as np
import pytest

from khuren import loop_gain
from khuren.model import constants, loop
from khuren.model.loop import Lfsr, LoopError, PiFilter
from khuren.model.parameters import Parameters
from khuren.model.plant import Plant

CASES = Path(__file__).parent / "cases"
PARAMS = Parameters.from_json(CASES / "parameters_slow_example.json")
KP, KI = loop_gain.cosim_fields(*loop_gain.gains(5e6, 1.0, 150e3, 17e-12, 4e9))[2:]


@pytest.fixture(autouse=True)
def package(monkeypatch):
    monkeypatch.setattr(constants, "package", lambda: constants.load(CASES / "khuren_pkg_example.sv"))


# ------------------------------------------------------------------ LFSR

def test_lfsr_first_values():
    lfsr = Lfsr(1)
    states = []
    for _ in range(15):
        lfsr.step()
        states.append(lfsr.state)
    assert states[:3] == [2, 4, 8]
    assert states[12] == 1 << 13
    assert states[13] == (1 << 14) | 1
    assert states[14] == 3
    assert Lfsr(5).step() == 2


def test_lfsr_feedback_is_bits_14_and_13():
    lfsr = Lfsr(1 << 13)
    assert lfsr.step() == 1
    assert lfsr.state == (1 << 14) | 1
    assert lfsr.step() == 3
    lfsr = Lfsr((1 << 14) | (1 << 13))
    lfsr.step()
    assert lfsr.state == 1 << 14


def test_lfsr_is_maximal_length():
    lfsr = Lfsr(1)
    for count in range(1, 2 ** 15):
        lfsr.step()
        if lfsr.state == 1:
            break
    assert count == 2 ** 15 - 1


@pytest.mark.parametrize("state", [0, 2 ** 15, -1, 1.0])
def test_bad_lfsr_state_raises(state):
    with pytest.raises(LoopError):
        Lfsr(state)


# ------------------------------------------------------------------ filter arithmetic

def test_count_error_and_integral():
    pi = PiFilter(1.0, 0.25)
    assert pi.answer(6, False, False) == 67
    assert pi.integral_lsb == 0.5
    assert pi.answer(6, False, False) == 67
    assert pi.integral_lsb == 1.0
    assert pi.answer(2, False, False) == 63
    assert pi.integral_lsb == 0.5


def test_flags_give_five():
    pi = PiFilter(1.0, 0.0)
    assert pi.answer(0, True, False) == 59
    assert pi.error == -5
    assert pi.answer(8, False, True) == 69
    assert pi.error == 5
    assert pi.answer(7, True, True) == 67


def test_dither_is_added_back():
    pi = PiFilter(1.0, 0.25)
    assert pi.answer(4, False, False, dither=4) == 65
    assert pi.error == 0.5
    assert pi.integral_lsb == 0.125


def test_dither_sign_from_the_package_is_used(monkeypatch):
    assert PiFilter(1.0, 0.25, dither_sign=-1).answer(4, False, False, dither=4) == 63
    monkeypatch.setattr(constants, "package", lambda: constants.Constants(-1, 15, 1, {}, 2))
    assert PiFilter(1.0, 0.25).answer(4, False, False, dither=4) == 63


def test_half_codes_round_up():
    assert PiFilter(0.25, 0.0).answer(6, False, False) == 65
    assert PiFilter(0.25, 0.0).answer(2, False, False) == 64
    assert PiFilter(0.25, 0.0).answer(1, False, False) == 63


def test_integral_increment_rounds_half_up():
    pi = PiFilter(1 / 64, 2 ** -11)
    pi.answer(4, False, False, dither=1)
    assert pi.integral == 1
    pi = PiFilter(1 / 64, 2 ** -11)
    pi.answer(3, False, False, dither=7)
    assert pi.integral == 0
    pi.answer(3, False, False, dither=6)
    assert pi.integral == -1


# ------------------------------------------------------------------ sample register

def test_update_answers_the_sample_before():
    pi = PiFilter(1.0, 0.25)
    assert pi.update(6, False, False) == 64
    assert pi.error == 0 and pi.integral_lsb == 0
    assert pi.update(6, False, False) == 67
    assert pi.integral_lsb == 0.5
    assert pi.update(2, False, False) == 67
    assert pi.update(4, False, False) == 63
    assert pi.error == -2 and pi.integral_lsb == 0.5


def test_registered_sample_keeps_flags_and_dither():
    pi = PiFilter(1.0, 0.0)
    pi.update(0, True, False)
    assert pi.update(4, False, False, dither=4) == 59
    assert pi.update(4, False, False) == 65
    assert pi.error == 0.5


def test_register_fields_follow_the_products():
    assert loop.register_fields(2693, 19, 57 * 256) == ((2693 * 57 * 256) >> 14, (19 * 57 * 256) >> 4)
    assert loop.register_fields(65535, 0, 65535)[0] == 2 ** 17 - 1
    pi = PiFilter(0, 0, fields=loop.register_fields(2693, 19, 57 * 256))
    assert pi.kp == pytest.approx(2693 / 65536 * 57, abs=2 ** -10)
    assert pi.ki == pytest.approx(19 / 65536 * 57, abs=2 ** -20)


@pytest.mark.parametrize("alpha, rho, scale", [(65536, 19, 256), (2693, -1, 256), (2693, 19, 1.5)])
def test_bad_registers_raise(alpha, rho, scale):
    with pytest.raises(LoopError):
        loop.register_fields(alpha, rho, scale)


def test_integral_and_code_saturate():
    pi = PiFilter(8.0, 7.0, integral=60.0)
    for _ in range(4):
        pi.answer(8, False, True)
    assert pi.integral_lsb == 64 - 2 ** -13
    assert pi.fine == 127
    for _ in range(40):
        pi.answer(0, True, False)
    assert pi.integral_lsb == -64
    assert pi.fine == 0


def test_preset_state():
    pi = PiFilter(1.0, 0.25, integral=-7.0, fine=57)
    assert pi.fine == 57
    assert pi.update(0, True, False) == 57
    assert pi.integral_lsb == -7.0
    assert pi.update(4, False, False) == 51
    assert pi.integral_lsb == -8.25


@pytest.mark.parametrize("kp, ki", [(0.0, 0.1), (128.0, 0.1), (1.0, 16.0), (1.0, -0.1), (float("nan"), 0.1), ("1", 0.1)])
def test_gains_outside_the_formats_raise(kp, ki):
    with pytest.raises(LoopError):
        PiFilter(kp, ki)


# ------------------------------------------------------------------ closed loop

def run(kp=KP, ki=KI, phase=2e-12, dither=True):
    return loop.step_run(PARAMS, kp, ki, phase, 23, 57, -7.0, 0x1234, dither=dither)


def test_step_run_shape_and_start():
    offsets = run()
    assert offsets.shape == (32,)
    assert offsets[0] == 2e-12


def test_step_run_follows_a_later_reference():
    offsets = run()
    step = 8
    assert np.ptp(offsets[:step + 2]) < 17e-12
    assert np.mean(offsets[-8:]) - np.mean(offsets[:step]) == pytest.approx(40e-12, abs=8e-12)


# The code answering the stepped edge is driven 1.5 cycles after it, so the
# edge after the step still runs on codes of the edges before it.
def test_step_reaches_the_divider_two_edges_later():
    offsets = run()
    step = 8
    assert abs(offsets[step + 1] - offsets[step]) < 1.2e-12
    assert offsets[step + 2] > offsets[step + 1] + 2e-12


def test_step_run_starts_on_the_preset():
    result = loop.step_run(PARAMS, KP, KI, 12e-12, 23, 57, -7.0, 0x1234, record=True)
    assert result["fine"][0] == 57
    replay = PiFilter(KP, KI, integral=-7.0, fine=57)
    for n in range(3):
        sample = (result["ones"][n], result["early"][n], result["late"][n], result["dither"][n])
        assert replay.answer(*sample) == result["fine"][n + 1]
    assert len(set(result["fine"][:4])) > 1
    assert list(result["dither"][:2]) == [0, 0]
    lfsr = Lfsr(0x1234)
    assert list(result["dither"][2:5]) == [lfsr.step(), lfsr.step(), lfsr.step()]


def test_step_run_matches_the_linear_loop_roughly():
    offsets = run()
    gain = loop_gain.plant_gain(150e3, 17e-12, 4.0e9)
    expected = 40e-12 * loop_gain.step_response(KP, KI, gain, 24)[:24]
    response = offsets[8:] - np.mean(offsets[:8])
    assert np.sqrt(np.mean((response - expected) ** 2)) < 4e-12


def test_half_gain_is_slower():
    fast, slow = run(), run(KP / 2, KI / 2)
    assert fast[12] - fast[7] > slow[12] - slow[7] + 5e-12


def test_step_run_is_repeatable():
    assert np.array_equal(run(), run())


def test_step_run_without_dither_holds_the_lfsr_out():
    assert not np.array_equal(run(dither=False), run())


def test_dither_added_twice_spreads_the_lag():
    def lag_rms(sign):
        plant = Plant(PARAMS, 0, phase_s=0.0, codes=(23, 57), dither=Lfsr(0x1234).dither)
        pi = PiFilter(KP / 4, KI / 16, integral=-7.0, fine=57, dither_sign=sign)
        offsets = loop.track(plant, pi, 23, 3000, lfsr=Lfsr(0x1234))["offset_s"][1000:]
        return np.std(offsets)
    assert lag_rms(-1) > 1.5 * lag_rms(1)


def test_track_refuses_a_delay_the_filter_does_not_have():
    params = Parameters.from_dict({**PARAMS.to_dict(), "loop_delay": 0.5})
    plant = Plant(params, 0, phase_s=0.0, codes=(23, 57))
    with pytest.raises(LoopError):
        loop.track(plant, PiFilter(KP, KI, integral=-7.0, fine=57), 23, 10)


@pytest.mark.parametrize("before, after", [(0, 24), (8, -1), (8, 2.5)])
def test_bad_window_raises(before, after):
    with pytest.raises(LoopError):
        loop.step_run(PARAMS, KP, KI, 0.0, 23, 57, -7.0, 1, before=before, after=after)
