# ==============================================================================
# test_fit_behavioural.py: measures of the behavioural fit
# ==============================================================================
import numpy as np
import pytest

from khuren.cosim.bench import pending_keys
from khuren.measure.edges import MeasurementError

# The behavioural fit still calls loop-bench functions that the shorter loop
# deck removed. Its tests then fail as a listed miss, and fail outright once
# behavioural_fit leaves signoff/pending.
try:
    from khuren.benches.loop import BenchError
    from khuren.benches import fit_behavioural as fit
    BROKEN = None
except ImportError as error:
    class BenchError(Exception):
        pass

    fit, BROKEN = None, error

pytestmark = pytest.mark.xfail(BROKEN is not None and "behavioural_fit" in pending_keys(),
                               reason=f"listed miss behavioural_fit in signoff/pending: {BROKEN}",
                               raises=AttributeError, strict=True)


# ------------------------------------------------------------------ fine line

def test_fine_line_slope_and_preset_frequency():
    codes = [77, 85, 93, 101, 109]
    frequencies = [4.0e9 + 120e3 * (code - 101) + 1e3 * (code - 101) ** 2 / 64 for code in codes]
    slope, at_preset = fit.fine_line(codes, frequencies, 101)
    assert slope == pytest.approx(120e3 - 1e3 * 8 / 64, rel=0.02)
    assert at_preset == pytest.approx(4.0e9, abs=2e3)


def test_fine_line_any_order():
    codes = [109, 77, 101]
    slope, at_preset = fit.fine_line(codes, [3.99e9 + 110e3 * (code - 90) for code in codes], 90)
    assert slope == pytest.approx(110e3)
    assert at_preset == pytest.approx(3.99e9)


def test_fine_line_rejects_bad_input():
    with pytest.raises(MeasurementError):
        fit.fine_line([101, 93], [4.0e9, 4.001e9], 101)
    with pytest.raises(MeasurementError):
        fit.fine_line([101], [4.0e9], 101)
    with pytest.raises(MeasurementError):
        fit.fine_line([101, 101], [4.0e9, 4.001e9], 101)
    with pytest.raises(MeasurementError):
        fit.fine_line([93, 101], [4.0e9, np.nan], 101)
    with pytest.raises(MeasurementError):
        fit.fine_line([93, 101, 109], [4.0e9, 4.001e9], 101)


# ------------------------------------------------------------------ tank swing

def test_tank_swing_is_one_side():
    time = np.arange(0, 10e-9, 5e-12)
    sine = np.sin(2 * np.pi * 4e9 * time)
    assert fit.tank_swing(time, 2.5 + 0.55 * sine, 2.5 - 0.55 * sine, 2e-9) == pytest.approx(0.55, rel=0.01)
    assert fit.tank_swing(time, 2.5 + 0.3 * sine, 2.5 - 0.3 * sine, 2e-9) == pytest.approx(0.3, rel=0.01)


def test_tank_swing_rejects_bad_input():
    time = np.arange(0, 10e-9, 5e-12)
    with pytest.raises(MeasurementError):
        fit.tank_swing(time, np.full(time.size, 2.5), np.full(time.size, 2.5), 2e-9)
    with pytest.raises(MeasurementError):
        fit.tank_swing(time, time[:-1], time, 2e-9)


# ------------------------------------------------------------------ TDC sweep

def clocked_codes(codes, period=4e-9, vdd=1.2):
    """ref_clk square wave and thermometer bits that hold each code around its falling edge."""
    time = np.arange(0, (len(codes) + 1) * period, 5e-12)
    ref_clk = np.where((time / period) % 1.0 < 0.5, vdd, 0.0)
    cycle = np.clip((time // period).astype(int), 0, len(codes) - 1)
    level = np.asarray(codes)[cycle]
    bits = [np.where(level > bit, vdd, 0.0) for bit in range(8)]
    return time, ref_clk, bits


def test_sweep_codes_reads_each_cycle():
    codes = [0, 1, 3, 4, 4, 7, 8]
    time, ref_clk, bits = clocked_codes(codes)
    assert fit.sweep_codes(time, ref_clk, bits, len(codes), 0.6).tolist() == codes
    time, ref_clk, bits = clocked_codes(codes[::-1])
    assert fit.sweep_codes(time, ref_clk, bits, len(codes), 0.6).tolist() == codes[::-1]


def test_sweep_codes_rejects_bad_input():
    time, ref_clk, bits = clocked_codes([0, 4, 8])
    with pytest.raises(MeasurementError):
        fit.sweep_codes(time, ref_clk, bits, 5, 0.6)
    with pytest.raises(MeasurementError):
        fit.sweep_codes(time, ref_clk, [], 3, 0.6)
    with pytest.raises(MeasurementError):
        fit.sweep_codes(time, ref_clk, [bits[0][:-1]], 3, 0.6)


# ------------------------------------------------------------------ lag at the pins

def edge_pair(lags, period=4e-9, rise=20e-12, vdd=1.2):
    time = np.arange(0, (len(lags) + 1) * period, 1e-12)
    starts = 1e-9 + period * np.arange(len(lags))

    def clock(shift):
        wave = np.zeros_like(time)
        for start, delay in zip(starts, shift):
            wave = np.maximum(wave, np.clip((time - start - delay) / rise + 0.5, 0, 1)
                              * (time < start + period / 2))
        return vdd * wave

    return time, clock(np.zeros(len(lags))), clock(lags)


def test_pin_lags_sign_and_size():
    lags = np.array([-30e-12, -7e-12, 0.0, 12e-12, 45e-12])
    time, ref_clk, div_clk = edge_pair(lags)
    assert fit.pin_lags(time, ref_clk, div_clk, lags.size, 0.6) == pytest.approx(lags, abs=0.05e-12)
    assert fit.pin_lags(time, div_clk, ref_clk, lags.size, 0.6) == pytest.approx(-lags, abs=0.05e-12)


def test_pin_lags_rejects_bad_input():
    time, ref_clk, div_clk = edge_pair(np.zeros(3))
    with pytest.raises(MeasurementError):
        fit.pin_lags(time, ref_clk, div_clk, 4, 0.6)
    with pytest.raises(MeasurementError):
        fit.pin_lags(time, ref_clk, div_clk[:-1], 3, 0.6)
    with pytest.raises(MeasurementError):
        fit.pin_lags(time, ref_clk, np.zeros_like(time), 3, 0.6)


# ------------------------------------------------------------------ mismatch

def step_record(settled=-2e-12, decay=4.0, size=66):
    cycles = np.arange(size)
    after = np.clip(cycles - fit.STEP_CYCLE, 0, None)
    return np.where(cycles < fit.STEP_CYCLE, 0.0, settled - 40e-12 * np.exp(-after / decay))


def test_mismatch_known_offset():
    transistor = step_record()
    window = transistor[16:64]
    spread = np.sqrt(np.mean((window + 2e-12) ** 2))
    result = fit.mismatch(transistor + 3e-12, transistor)
    assert result["rms_difference"] == pytest.approx(3e-12)
    assert result["rms_transient"] == pytest.approx(spread, rel=1e-3)
    assert result["ratio"] == pytest.approx(3e-12 / spread, rel=1e-3)


def test_mismatch_not_symmetric_in_records():
    transistor = step_record()
    behavioural = step_record(settled=4e-12, decay=8.0)
    forward = fit.mismatch(behavioural, transistor)
    backward = fit.mismatch(transistor, behavioural)
    assert forward["rms_difference"] == pytest.approx(backward["rms_difference"])
    assert forward["rms_transient"] != pytest.approx(backward["rms_transient"])
    assert fit.mismatch(-transistor, transistor)["ratio"] > 2


def test_mismatch_rejects_bad_input():
    transistor = step_record()
    with pytest.raises(MeasurementError):
        fit.mismatch(transistor[:40], transistor)
    garbled = transistor.copy()
    garbled[20] = np.nan
    with pytest.raises(MeasurementError):
        fit.mismatch(garbled, transistor)
    with pytest.raises(MeasurementError):
        fit.mismatch(transistor, np.zeros(66))
    with pytest.raises(MeasurementError):
        fit.mismatch(transistor.reshape(6, 11), transistor)


# ------------------------------------------------------------------ parameter file

def test_parameter_file_round_trip(tmp_path):
    values = {"f_dco": 3.99576e9, "kfine": 114.3e3, "dco_swing": 0.55, "div_delay": 410e-12, "tdc_step": 12.2e-12,
              "tdc_centre": -1.5e-12, "fit_coarse": 27, "fit_preset": 101, "f_preset": 4.0001e9}
    path = tmp_path / "fit_tt.param"
    text = fit.parameter_text("tt", values)
    assert text.startswith("* generated by `python3 -m khuren.benches.fit_behavioural --corner tt`")
    path.write_text(text)
    assert fit.read_parameters(path) == pytest.approx(values)


def test_parameter_file_rejects_garbage(tmp_path):
    with pytest.raises(BenchError):
        fit.parameter_text("tt", {"f_dco": 4e9})
    path = tmp_path / "fit_tt.param"
    path.write_text(".param f_dco = 4e9\n")
    with pytest.raises(BenchError):
        fit.read_parameters(path)
    path.write_text(".param f_dco = {4e9}\n")
    with pytest.raises(BenchError):
        fit.read_parameters(path)
    with pytest.raises(BenchError):
        fit.read_parameters(tmp_path / "missing.param")
