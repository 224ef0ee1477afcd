# ==============================================================================
# test_regulator_load.py: load-transient measurements on known signals
# ==============================================================================
import numpy as np
import pytest

from khuren.benches import regulator_load as bench
from khuren.measure import regulator as measure
from khuren.measure.edges import MeasurementError

T_BIAS, T_FALL, T_END = 6e-6, 20e-6, 22e-6


def rail(dips, peaks):
    """2.5 V with Gaussian dips and peaks of 0.1 us at the given (time, depth) pairs."""
    time = np.linspace(0, T_END, 22001)
    wave = np.full_like(time, 2.5)
    for centre, depth in dips:
        wave -= depth * np.exp(-(((time - centre) / 0.1e-6) ** 2))
    for centre, height in peaks:
        wave += height * np.exp(-(((time - centre) / 0.1e-6) ** 2))
    return time, wave


# ------------------------------------------------------------------------------
# Extremes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("dips", [[(6.3e-6, 0.25), (8.3e-6, 0.12)], [(6.3e-6, 0.12), (8.3e-6, 0.25)]])
def test_lowest_takes_deeper_dip_in_either_order(dips):
    time, wave = rail(dips, [])
    assert measure.lowest(time, wave, T_BIAS, T_FALL) == pytest.approx(2.25, abs=1e-4)


@pytest.mark.parametrize("peaks", [[(12.3e-6, 0.4), (20.5e-6, 0.1)], [(12.3e-6, 0.1), (20.5e-6, 0.4)]])
def test_highest_takes_higher_peak_in_either_order(peaks):
    time, wave = rail([], peaks)
    assert measure.highest(time, wave, T_BIAS, T_END) == pytest.approx(2.9, abs=1e-4)


def test_extremes_ignore_samples_outside_the_window():
    # Start-up overshoot before the enables, collapse after en falls
    time, wave = rail([(21e-6, 2.0)], [(1e-6, 0.5)])
    wave = wave - 0.08 * np.exp(-(((time - 8.3e-6) / 0.1e-6) ** 2))
    assert measure.lowest(time, wave, T_BIAS, T_FALL) == pytest.approx(2.42, abs=1e-4)
    assert measure.highest(time, wave, T_BIAS, T_END) == pytest.approx(2.5, abs=1e-4)


def test_window_edges_in_wrong_order_fail():
    time, wave = rail([(8.3e-6, 0.1)], [])
    with pytest.raises(MeasurementError):
        measure.lowest(time, wave, T_FALL, T_BIAS)


def test_window_outside_the_run_fails():
    time, wave = rail([], [])
    with pytest.raises(MeasurementError):
        measure.highest(time, wave, T_BIAS, 30e-6)


@pytest.mark.parametrize("garble", ["nan", "short", "shape", "time"])
def test_garbled_wave_fails(garble):
    time, wave = rail([(8.3e-6, 0.1)], [])
    if garble == "nan":
        wave[9000] = np.nan
    elif garble == "short":
        time, wave = time[:1], wave[:1]
    elif garble == "shape":
        wave = wave[:-1]
    else:
        time = time[::-1]
    with pytest.raises(MeasurementError):
        measure.lowest(time, wave, 0.0, 1e-6)


# ------------------------------------------------------------------------------
# Mean and swing
# ------------------------------------------------------------------------------

def test_mean_of_a_ramp_and_swing_of_a_sine():
    time = np.linspace(0, 10e-6, 10001)
    ramp = 1e-3 * time / 1e-6
    assert measure.mean(time, ramp, 2e-6, 4e-6) == pytest.approx(3e-3, rel=1e-3)
    sine = 0.02 * np.sin(2 * np.pi * 1e6 * time)
    assert measure.swing(time, sine, 1e-6, 9e-6) == pytest.approx(0.04, rel=1e-3)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def exponential(tau, final=100e-6, start=6e-6):
    time = np.linspace(0, 12e-6, 12001)
    wave = np.where(time > start, final * (1 - np.exp(-(time - start) / tau)), 0.0)
    return time, wave


@pytest.mark.parametrize("tau", [0.1e-6, 0.2e-6])
def test_entry_time_of_exponential(tau):
    time, wave = exponential(tau)
    # exp(-t/tau) = 0.01 at t = 4.6 tau
    found = measure.entry_time(time, wave, 6e-6, 7.95e-6, 100e-6, 0.01)
    assert found == pytest.approx(tau * np.log(100), abs=2e-9)


def test_entry_time_of_negative_current():
    time, wave = exponential(0.2e-6, final=-5e-3)
    found = measure.entry_time(time, wave, 6e-6, 9e-6, -5e-3, 0.01)
    assert found == pytest.approx(0.2e-6 * np.log(100), abs=2e-9)


def test_entry_time_sees_a_late_excursion():
    time, wave = exponential(0.1e-6)
    wave = wave - 5e-6 * ((time > 7.2e-6) & (time < 7.3e-6))
    assert measure.entry_time(time, wave, 6e-6, 7.95e-6, 100e-6, 0.01) == pytest.approx(1.3e-6, abs=2e-9)


def test_entry_time_fails_when_not_settled():
    time, wave = exponential(1e-6)
    with pytest.raises(MeasurementError):
        measure.entry_time(time, wave, 6e-6, 7.95e-6, 100e-6, 0.01)


def test_entry_time_rejects_zero_final():
    time, wave = exponential(0.1e-6)
    with pytest.raises(MeasurementError):
        measure.entry_time(time, wave, 6e-6, 7.95e-6, 0.0, 0.01)


# ------------------------------------------------------------------------------
# Bench files
# ------------------------------------------------------------------------------

def test_coil_resistance_is_read_from_the_coil():
    text = "Lp p p_mid 0.59n\nRp p_mid ct 1.27\nLn ct n_mid 0.59n\nRn n_mid n 1.27\n"
    assert bench.coil_resistance(text) == pytest.approx(1.27)


def test_coil_without_equal_halves_fails():
    with pytest.raises(MeasurementError):
        bench.coil_resistance("Rp p_mid ct 1.27\nRn n_mid n 2.54\n")


def test_held_divider_couples_the_clock():
    netlist = (".subckt cml_div2 inp inn outp outn ibias vdda vss ntail=24\n"
               "xcp    inp  cp   cap_cmim w=5.2u l=5.2u\n"
               "xcn    inn  cn   cap_cmim w=5.2u l=5.2u\n"
               ".ends cml_div2\n")
    held = bench.held_divider(netlist)
    assert ".subckt cml_div2_held " in held and ".ends cml_div2_held" in held
    assert "rcp inp cp 1" in held and "rcn inn cn 1" in held and "cap_cmim" not in held


def test_held_divider_without_clock_capacitors_fails():
    with pytest.raises(MeasurementError):
        bench.held_divider(".subckt cml_div2 inp inn outp outn ibias vdda vss\n.ends cml_div2\n")


def test_figures_without_a_table_fail(tmp_path):
    with pytest.raises(MeasurementError):
        bench.figures(tmp_path)


def test_figures_with_a_garbled_table_fail(tmp_path):
    (tmp_path / "load.txt").write_text(" ".join(bench.COLUMNS) + "\n1 2 3\n4 5\n")
    with pytest.raises(MeasurementError):
        bench.figures(tmp_path)
