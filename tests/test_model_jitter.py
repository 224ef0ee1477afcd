# ==============================================================================
# test_model_jitter.py: integrated jitter estimate and dead zone of the model
# ==============================================================================
from pathlib import Path

import numpy as np
import pytest

from khuren import loop_gain
from khuren.model import constants, jitter, linear
from khuren.model.jitter import JitterError
from khuren.model.parameters import Parameters
from khuren.model.plant import Plant, white_increment_s

CASES = Path(__file__).parent / "cases"
PARAMS = Parameters.from_json(CASES / "parameters_slow_example.json")
GAINS = linear.register_gains(PARAMS)
KP, KI = GAINS["kp"], GAINS["ki"]
F_REF = 125e6
SAMPLES = 2 ** 17
PERIOD = 1 / F_REF


@pytest.fixture(autouse=True)
def package(monkeypatch):
    monkeypatch.setattr(constants, "package", lambda: constants.load(CASES / "khuren_pkg_example.sv"))


def tone(frequency, amplitude=1e-12):
    return amplitude * np.sin(2 * np.pi * frequency * np.arange(SAMPLES) / F_REF + 0.3)


def changed(**fields):
    return Parameters.from_dict({**PARAMS.to_dict(), **fields})


def band_integral(weight):
    frequency = np.linspace(10e3, F_REF / 2, 400001)
    return np.trapezoid(weight(frequency), frequency)


# ------------------------------------------------------------------ integration

def test_white_noise_integrates_to_its_rms():
    record = 1.3e-12 * np.random.default_rng(1).standard_normal(SAMPLES)
    assert jitter.integrated_rms(record, F_REF) == pytest.approx(1.3e-12, rel=0.05)


def test_one_megahertz_tone_is_counted():
    assert jitter.integrated_rms(tone(1e6, 2e-12), F_REF) == pytest.approx(2e-12 / np.sqrt(2), rel=0.05)


def test_tone_near_the_upper_limit_is_counted():
    assert jitter.integrated_rms(tone(40e6), F_REF) == pytest.approx(1e-12 / np.sqrt(2), rel=0.05)


def test_five_kilohertz_tone_is_excluded():
    assert jitter.integrated_rms(tone(5e3, 2e-12), F_REF) < 0.05 * 2e-12 / np.sqrt(2)


def test_tones_add_as_powers():
    record = tone(5e3, 3e-12) + tone(1e6, 1e-12) + tone(20e6, 1e-12)
    assert jitter.integrated_rms(record, F_REF) == pytest.approx(1e-12, rel=0.05)


@pytest.mark.parametrize("record", [
    np.full(SAMPLES, np.nan), np.zeros((2, SAMPLES)), np.zeros(1000), ["a"] * SAMPLES, None,
])
def test_garbled_record_raises(record):
    with pytest.raises(JitterError):
        jitter.integrated_rms(record, F_REF)


@pytest.mark.parametrize("low, high", [(0.0, 62.5e6), (1e6, 1e5), (10e3, 70e6), (500.0, 62.5e6)])
def test_bad_band_raises(low, high):
    with pytest.raises(JitterError):
        jitter.integrated_rms(np.zeros(SAMPLES), F_REF, low, high)


def test_free_running_dco_reads_its_own_level():
    low = 4.0e9 - 10e6 * (np.arange(64) - 20)
    params = changed(band_low=list(low), band_high=list(low + 127 * 150e3), dco_noise={"white_fm_dbc": -112.0})
    plant = Plant(params, 5, codes=(20, 0), noise=("dco",))
    offsets = []
    for _ in range(jitter.SEGMENT):
        plant.cycle(20, 0, 0)
        offsets.append(plant.offset_s)
    frequency, level = jitter.phase_noise_dbc(*jitter.spectrum(offsets, F_REF), 4.0e9)
    for offset in (1e6, 1e7):
        index = np.argmin(np.abs(frequency - offset))
        assert level[index] == pytest.approx(-112 - 20 * np.log10(frequency[index] / 1e6), abs=1.5)


# ------------------------------------------------------------------ loop runs against the linear loop

def test_large_tdc_noise_follows_the_closed_loop():
    params = changed(tdc_noise_s=20e-12)
    offsets = jitter.run(params, KP, KI, 3, jitter.SEGMENT, noise=("tdc",))
    gain = linear.plant_gain(params)
    # the dithered quantizer adds a white step^2 / 12 at the input
    variance = (20e-12) ** 2 + (17e-12) ** 2 / 12
    expected = np.sqrt(variance * 2 * PERIOD * band_integral(
        lambda f: np.abs(loop_gain.closed_loop(f, KP, KI, gain)) ** 2))
    assert jitter.integrated_rms(offsets, F_REF) == pytest.approx(expected, rel=0.08)


def test_dco_noise_is_high_passed_by_the_loop():
    params = changed(dco_noise={"white_fm_dbc": -90.0})
    offsets = jitter.run(params, KP, KI, 4, jitter.SEGMENT, noise=("dco",))
    gain = linear.plant_gain(params)
    sigma = white_increment_s(params)
    expected = np.sqrt(band_integral(lambda f: np.abs(1 - loop_gain.closed_loop(f, KP, KI, gain)) ** 2
                                     * 2 * sigma ** 2 * PERIOD / np.abs(1 - np.exp(-2j * np.pi * f * PERIOD)) ** 2))
    measured = jitter.integrated_rms(offsets, F_REF)
    assert expected < measured < 1.12 * expected


# ------------------------------------------------------------------ breakdown

def test_breakdown_of_the_quantizer():
    result = jitter.integrated(PARAMS, KP, KI, 1, jitter.SEGMENT, cases=("quantizer_dither", "quantizer_no_dither"))
    by_source = result["by_source"]
    assert 0.3 < by_source["quantizer_dither"] < 1.2
    assert by_source["quantizer_no_dither"] > 4 * by_source["quantizer_dither"]
    assert result["deterministic"] == ["quantizer_dither", "quantizer_no_dither"]
    assert result["label"] == "estimate"
    assert "estimate" in result["source"] and "model" in result["source"]
    assert result["total_ps"] is None


def test_unknown_case_raises():
    with pytest.raises(JitterError):
        jitter.integrated(PARAMS, KP, KI, 1, jitter.SEGMENT, cases=("nokit",))


def test_short_run_raises():
    with pytest.raises(JitterError):
        jitter.integrated(PARAMS, KP, KI, 1, 4096, cases=("quantizer_dither",))


# ------------------------------------------------------------------ dead zone

def test_without_dither_the_phase_wanders_a_whole_step():
    result = jitter.dead_zone(PARAMS, KP, KI, dither=False)
    assert result["wander_steps"] > 0.9
    assert result["zone_steps"] == pytest.approx(1.0, abs=0.01)
    assert result["rms_ps"] == pytest.approx(17 / np.sqrt(12), rel=0.1)
    assert "not random jitter" in result["source"]


def test_dither_leaves_an_eighth_of_a_step():
    result = jitter.dead_zone(PARAMS, KP, KI, dither=True)
    assert result["zone_steps"] == pytest.approx(0.125, abs=0.01)
    assert result["wander_steps"] < 0.3
    assert result["rms_ps"] < 0.2 * jitter.dead_zone(PARAMS, KP, KI, dither=False)["rms_ps"]


def test_short_dither_span_widens_the_zone():
    assert jitter.zone_width(changed(dither_step=17e-12 / 16)) > 0.4


def test_wide_code_widens_the_zone():
    edges = PARAMS.tdc_edges.copy()
    edges[3] -= 4.25e-12
    edges[4] += 4.25e-12
    assert jitter.zone_width(changed(tdc_edges=list(edges))) > 0.5


# ------------------------------------------------------------------ supply ripple

def test_large_ripple_follows_the_linear_loop():
    result = jitter.supply_jitter(PARAMS, KP, KI, 300e3, 50e3, cycles=16384)
    assert result["ripple_pp_ps"] == pytest.approx(result["linear_pp_ps"], rel=0.1)
    assert result["linear_pp_ps"] < 0.5 * result["open_loop_pp_ps"]
    assert "not random jitter" in result["source"]


# Near the crossover of a 5 MHz loop a cycle of delay moves the error
# transfer by 15 to 20%: |1 - H| at 5 MHz is 1.057, 1.246 and 1.507 for
# 0.5, 1.5 and 2.5 cycles.
def test_ripple_at_the_crossover_follows_the_delay():
    kp, ki = loop_gain.cosim_fields(*loop_gain.gains(5e6, 1.0, 150e3, 17e-12, 4e9))[2:]
    result = jitter.supply_jitter(PARAMS, kp, ki, 5e6, 1.2e6, cycles=8192)
    assert result["linear_pp_ps"] / result["open_loop_pp_ps"] == pytest.approx(1.246, abs=0.01)
    assert result["ripple_pp_ps"] == pytest.approx(result["linear_pp_ps"], rel=0.04)


def test_ripple_figure_scales_with_the_deviation():
    small = jitter.supply_jitter(PARAMS, KP, KI, 300e3, 50e3, cycles=16384)["linear_pp_ps"]
    large = jitter.supply_jitter(PARAMS, KP, KI, 300e3, 100e3, cycles=16384)["linear_pp_ps"]
    assert large == pytest.approx(2 * small, rel=1e-9)


@pytest.mark.parametrize("ripple, deviation, cycles", [(10e3, 5e3, 8192), (300e3, -5e3, 8192), (70e6, 5e3, 8192),
                                                       (300e3, float("nan"), 8192), (300e3, 5e3, 0)])
def test_bad_ripple_raises(ripple, deviation, cycles):
    with pytest.raises(JitterError):
        jitter.supply_jitter(PARAMS, KP, KI, ripple, deviation, cycles=cycles)
