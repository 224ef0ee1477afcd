# ==============================================================================
# test_model_plant.py: DCO, divider and TDC of the loop model
# ==============================================================================
import numpy as np
import pytest

from khuren.model.parameters import Parameters
from khuren.model.plant import Plant, PlantError, flicker_sections, white_increment_s

STEP = 16e-12
PERIOD = 8e-9


def make(**changes):
    low = 4.0e9 - 10e6 * (np.arange(64) - 20)
    values = dict(
        corner="tt", band_low=low, band_high=low + 127 * 100e3,
        tdc_edges=STEP * (np.arange(1, 9) - 4.5), early_edge=-4.5 * STEP, late_edge=4.5 * STEP,
        dither_step=STEP / 8, tdc_noise_s=2e-12, divider_noise_s=1e-12, ref_buffer_noise_s=0.5e-12,
        dco_noise={"white_fm_dbc": -112.0, "offset_hz": 1e6},
    )
    values.update(changes)
    return Parameters(**values)


def hold(plant, cycles, field="lag_s"):
    """Run a plant at (20, 0) without dither and collect one field per edge."""
    values = []
    for _ in range(cycles):
        plant.cycle(20, 0, 0)
        values.append(getattr(plant, field))
    return np.array(values)


def drift(fine):
    return 32 / (4.0e9 + fine * 100e3) - PERIOD


# ------------------------------------------------------------------ DCO and divider

def test_exact_code_holds_the_lag():
    plant = Plant(make(), 1, phase_s=3e-12, codes=(20, 0))
    for _ in range(10):
        plant.cycle(20, 0, 0)
    assert plant.offset_s == pytest.approx(3e-12, abs=1e-18)


def test_higher_fine_code_leads():
    plant = Plant(make(), 1, phase_s=0.0, codes=(20, 10))
    for _ in range(10):
        plant.cycle(20, 10, 0)
    assert plant.offset_s == pytest.approx(10 * drift(10), rel=1e-6)
    assert plant.offset_s < 0


def test_code_takes_effect_half_a_cycle_late():
    plant = Plant(make(), 1, phase_s=0.0, codes=(20, 0))
    plant.cycle(20, 40, 0)
    assert plant.offset_s == pytest.approx(0.5 * drift(40), rel=1e-6)
    plant.cycle(20, 40, 0)
    assert plant.offset_s == pytest.approx(1.5 * drift(40), rel=1e-6)


def test_first_codes_default_to_the_first_cycle():
    plant = Plant(make(), 1, phase_s=0.0)
    plant.cycle(20, 40, 0)
    assert plant.offset_s == pytest.approx(drift(40), rel=1e-6)


# The whole cycles of loop_delay are the filter's, so the plant changes the
# codes at the fraction after the edge.
@pytest.mark.parametrize("delay", [0.25, 1.25])
def test_loop_delay_is_a_parameter(delay):
    plant = Plant(make(loop_delay=delay), 1, phase_s=0.0, codes=(20, 0))
    plant.cycle(20, 40, 0)
    assert plant.offset_s == pytest.approx(0.75 * drift(40), rel=1e-6)


def test_frequency_offset_adds_from_the_code_change():
    plant = Plant(make(), 1, phase_s=0.0, codes=(20, 0))
    plant.frequency_offset_hz = 4e6
    plant.cycle(20, 0, 0)
    assert plant.offset_s == pytest.approx(0.5 * (32 / 4.004e9 - PERIOD), rel=1e-6)


def test_temperature_moves_the_frequency():
    params = make(temp_coefficient=np.full(64, -100e3), temperature=27.0)
    plant = Plant(params, 1, phase_s=0.0, temp=27.0 + 4.0, codes=(20, 4))
    plant.cycle(20, 4, 0)
    assert plant.offset_s == pytest.approx(0.0, abs=1e-18)


# ------------------------------------------------------------------ TDC and dither

@pytest.mark.parametrize("lag, expected", [
    (-3.6 * STEP, (0, False, False)), (-3.4 * STEP, (1, False, False)), (-0.4 * STEP, (4, False, False)),
    (0.6 * STEP, (5, False, False)), (3.6 * STEP, (8, False, False)), (-4.6 * STEP, (0, True, False)),
    (4.6 * STEP, (8, False, True)),
])
def test_quantizer(lag, expected):
    assert Plant(make(), 1, phase_s=lag).outputs == expected


def test_dither_delays_the_reference():
    plant = Plant(make(), 1, phase_s=0.2 * STEP, codes=(20, 0))
    assert plant.outputs[0] == 4
    assert plant.cycle(20, 0, 6)[0] == 3
    assert plant.lag_s == pytest.approx(0.2 * STEP - 6 * STEP / 8)
    assert plant.offset_s == pytest.approx(0.2 * STEP)
    assert plant.cycle(20, 0, 0)[0] == 4


def test_initial_dither_applies_to_edge_zero():
    plant = Plant(make(), 1, phase_s=0.3 * STEP, dither=7)
    assert plant.lag_s == pytest.approx(0.3 * STEP - 7 * STEP / 8)
    assert plant.outputs[0] == 3


def test_reference_step_lowers_the_lag():
    plant = Plant(make(), 1, phase_s=0.0, codes=(20, 0))
    plant.ref_offset_s = 40e-12
    plant.cycle(20, 0, 0)
    assert plant.lag_s == pytest.approx(-40e-12)
    assert plant.outputs == (1, False, False)
    plant.ref_offset_s = 80e-12
    assert plant.cycle(20, 0, 0) == (0, True, False)


# ------------------------------------------------------------------ edges for the harness

def test_edge_times_follow_the_phase():
    plant = Plant(make(), 1, phase_s=2e-12, codes=(20, 0))
    plant.cycle(20, 0, 0)
    divided = plant.edge_times(0.0, PERIOD + 1e-9, every=32)
    assert divided == pytest.approx([2e-12, PERIOD + 2e-12], abs=1e-18)
    assert plant.edge_times(0.0, PERIOD, every=4).size == 8
    assert plant.dco_cycles(0.0, PERIOD) == pytest.approx(32.0)


def test_edges_after_the_next_code_change_raise():
    plant = Plant(make(), 1, phase_s=0.0, codes=(20, 0))
    plant.cycle(20, 0, 0)
    with pytest.raises(PlantError):
        plant.edge_times(PERIOD, 1.6 * PERIOD)


# ------------------------------------------------------------------ noise

def test_noise_is_repeatable_per_seed():
    def run(seed):
        plant = Plant(make(), seed, phase_s=0.0, codes=(20, 0), noise=("dco", "tdc", "divider", "ref_buffer"))
        return hold(plant, 50)
    assert np.array_equal(run(5), run(5))
    assert not np.array_equal(run(5), run(6))


def test_tdc_noise_rms():
    plant = Plant(make(), 2, phase_s=0.0, codes=(20, 0), noise=("tdc",))
    lags = hold(plant, 4000)
    assert np.std(lags) == pytest.approx(2e-12, rel=0.05)
    assert plant.offset_s == pytest.approx(0.0, abs=1e-16)


def test_edge_noise_adds_in_quadrature():
    plant = Plant(make(), 3, phase_s=0.0, codes=(20, 0), noise=("tdc", "divider", "ref_buffer"))
    lags = hold(plant, 4000)
    assert np.std(lags) == pytest.approx(np.sqrt(4 + 1 + 0.25) * 1e-12, rel=0.05)


def test_dco_white_noise_walks():
    params = make()
    plant = Plant(params, 4, phase_s=0.0, codes=(20, 0), noise=("dco",))
    offsets = hold(plant, 4000, "offset_s")
    expected = np.sqrt(10 ** -11.2 * 1e12 / (125e6 * 16e18))
    assert white_increment_s(params) == pytest.approx(expected)
    assert expected == pytest.approx(0.056e-12, rel=0.02)
    assert np.std(np.diff(offsets)) == pytest.approx(expected, rel=0.05)


def test_flicker_sections_follow_one_over_f():
    params = make(dco_noise={"white_fm_dbc": -112.0, "flicker_corner_hz": 100e3})
    poles, gains = flicker_sections(params)
    frequency = np.geomspace(1e3, 1e7, 41)
    z = np.exp(-2j * np.pi * frequency * PERIOD)
    density = (2 * PERIOD * gains[None, :] ** 2 / np.abs(1 - poles[None, :] * z[:, None]) ** 2).sum(axis=1)
    target = 2 * PERIOD * white_increment_s(params) ** 2 * 100e3 / frequency
    assert np.max(np.abs(10 * np.log10(density / target))) < 0.5


def test_no_flicker_corner_gives_no_sections():
    assert flicker_sections(make())[0].size == 0


def test_noiseless_plant_is_noiseless():
    plant = Plant(make(), 7, phase_s=0.0, codes=(20, 0))
    lags = hold(plant, 100)
    assert np.ptp(lags) < 1e-18


# ------------------------------------------------------------------ bad input

@pytest.mark.parametrize("codes", [(64, 0), (20, 128), (20, -1), (20, 1.0)])
def test_bad_codes_raise(codes):
    with pytest.raises(PlantError):
        Plant(make(), 1).cycle(*codes, 0)


@pytest.mark.parametrize("dither", [8, -1, 2.0])
def test_bad_dither_raises(dither):
    with pytest.raises(PlantError):
        Plant(make(), 1).cycle(20, 0, dither)


@pytest.mark.parametrize("phase", [float("nan"), 5e-9, "0"])
def test_bad_phase_raises(phase):
    with pytest.raises(PlantError):
        Plant(make(), 1, phase_s=phase)


def test_unknown_noise_source_raises():
    with pytest.raises(PlantError):
        Plant(make(), 1, noise=("nokit",))


def test_dco_noise_without_level_raises():
    with pytest.raises(PlantError):
        Plant(make(dco_noise={}), 1, noise=("dco",))
