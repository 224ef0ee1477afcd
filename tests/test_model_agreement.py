# ==============================================================================
# test_model_agreement.py: step mismatch of the transistor loop and the model
# ==============================================================================
from pathlib import Path

import numpy as np
import pytest

from khuren import loop_gain
from khuren.model import agreement, constants, loop
from khuren.model.agreement import AgreementError
from khuren.model.parameters import Parameters

CASES = Path(__file__).parent / "cases"
PARAMS = Parameters.from_json(CASES / "parameters_slow_example.json")
KP, KI = loop_gain.cosim_fields(*loop_gain.gains(5e6, 1.0, 150e3, 17e-12, 4e9))[2:]
PHASES = np.linspace(-8e-12, 8e-12, 9)


@pytest.fixture(autouse=True)
def package(monkeypatch):
    monkeypatch.setattr(constants, "package", lambda: constants.load(CASES / "khuren_pkg_example.sv"))


def model(phase, kp=KP, ki=KI):
    return loop.step_run(PARAMS, kp, ki, phase, 23, 57, -7.0, 0x1234)


def linear(gain_factor):
    gain = loop_gain.plant_gain(150e3, 17e-12, 4.0e9) * gain_factor
    return np.concatenate([np.zeros(8), 40e-12 * loop_gain.step_response(KP, KI, gain, 24)[:24]])


# ------------------------------------------------------------------ known answers

def test_identical_responses_read_zero():
    offsets = model(1e-12)
    assert agreement.step_mismatch_pct(offsets, offsets) == 0.0


# With the loop delay half a cycle shorter this reads 57.1%, a cycle longer 59.5%.
def test_half_gain_linear_loop_reads_about_58():
    assert agreement.step_mismatch_pct(linear(0.5), linear(1.0)) == pytest.approx(57.9, abs=0.4)


# A deck whose code lands one cycle late reads well inside the limit, so the
# loop delay must be checked on the codes and not by this figure.
def test_one_cycle_late_deck_reads_16():
    late = np.concatenate([np.zeros(9), linear(1.0)[8:-1]])
    assert agreement.step_mismatch_pct(late, linear(1.0)) == pytest.approx(15.7, abs=0.3)


def test_half_gain_quantized_loop_fails_the_limit():
    readings = [agreement.step_mismatch_pct(model(phase, KP / 2, KI / 2), model(phase)) for phase in PHASES]
    assert min(readings) > 30
    assert 45 < np.median(readings) < 70


def test_offset_start_of_one_step_reads_below_the_limit():
    readings = [agreement.step_mismatch_pct(model(phase + 3e-12), model(phase)) for phase in PHASES]
    assert np.median(readings) < 20


def test_swapped_sign_reads_above_100():
    offsets = model(0.0)
    mirrored = 2 * offsets[:8].mean() - offsets
    assert agreement.step_mismatch_pct(mirrored, offsets) > 100


def test_constant_offset_counts():
    offsets = linear(1.0)
    assert agreement.step_mismatch_pct(offsets + 1.5e-12, offsets) == pytest.approx(
        100 * 1.5e-12 / np.sqrt(np.mean((offsets[8:] - 40e-12) ** 2)), rel=1e-9)


def test_model_is_the_reference():
    slow, fast = linear(0.5), linear(1.0)
    assert agreement.step_mismatch_pct(slow, fast) != pytest.approx(agreement.step_mismatch_pct(fast, slow), rel=0.05)


# ------------------------------------------------------------------ bad input

@pytest.mark.parametrize("deck", [np.zeros(31), np.zeros(33), np.zeros((2, 16)), [None] * 32, "0" * 32])
def test_misaligned_or_garbled_deck_raises(deck):
    with pytest.raises(AgreementError):
        agreement.step_mismatch_pct(deck, linear(1.0))


def test_nan_raises():
    deck = linear(1.0)
    deck[20] = np.nan
    with pytest.raises(AgreementError):
        agreement.step_mismatch_pct(deck, linear(1.0))
    with pytest.raises(AgreementError):
        agreement.step_mismatch_pct(linear(1.0), deck)


def test_model_without_phase_error_raises():
    with pytest.raises(AgreementError):
        agreement.step_mismatch_pct(np.zeros(32), np.full(32, 40e-12) - np.r_[np.full(8, 40e-12), np.zeros(24)])


def test_zero_step_raises():
    with pytest.raises(AgreementError):
        agreement.step_mismatch_pct(linear(1.0), linear(1.0), step_s=0.0)
