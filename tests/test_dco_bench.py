# ==============================================================================
# test_dco_bench.py: band overlap, fine figures and corner headers
# ==============================================================================
import numpy as np
import pytest

from khuren import spice
from khuren.benches import dco
from khuren.measure.edges import MeasurementError


def band_table(low, high):
    return {(code, fine): {"f": value} for code, pair in enumerate(zip(low, high)) for fine, value in zip((0, 127), pair)}


# ------------------------------------------------------------------ bands

def test_overlap_in_band_steps():
    # bands 10 MHz apart, each 14 MHz wide: 0.4 band of overlap
    middle = 4.0e9 - 10e6 * np.arange(4)
    codes, low, high, centre = dco.bands(band_table(middle - 7e6, middle + 7e6))
    assert list(codes) == [0, 1, 2, 3]
    assert dco.overlaps(low, high, centre) == pytest.approx([0.4, 0.4, 0.4])


@pytest.mark.parametrize("narrow", [1, 2])
def test_overlap_finds_the_narrow_band_in_either_place(narrow):
    middle = 4.0e9 - 10e6 * np.arange(4)
    half = np.full(4, 7e6)
    half[narrow] = 5e6
    overlap = dco.overlaps(*dco.bands(band_table(middle - half, middle + half))[1:])
    assert overlap.min() == pytest.approx(0.2)
    assert np.argmin(overlap) in (narrow - 1, narrow)


def test_overlap_takes_the_fine_ends_in_either_order():
    middle = 4.0e9 - 10e6 * np.arange(3)
    forward = dco.overlaps(*dco.bands(band_table(middle - 7e6, middle + 7e6))[1:])
    reverse = dco.overlaps(*dco.bands(band_table(middle + 7e6, middle - 7e6))[1:])
    assert forward == pytest.approx(reverse)


def test_overlap_rejects_equal_bands():
    same = np.full(3, 4.0e9)
    with pytest.raises(MeasurementError):
        dco.overlaps(*dco.bands(band_table(same - 7e6, same + 7e6))[1:])


# ------------------------------------------------------------------ output swing

def write_run(folder, names, columns):
    time = np.linspace(0, 3.5e-9, 7001)
    table = np.column_stack([time] + [column(time) for column in columns])
    np.savetxt(folder / dco.table_name(5, 0), table, header=" ".join(["time", *names]), comments="")


def wave(level, amplitude, phase=0.0):
    return lambda time: level + amplitude * np.sin(2 * np.pi * 4e9 * time - phase)


TANK_WAVES = [wave(2.5, 0.4), wave(2.5, -0.4), wave(1.4, 0.0)]


def test_measure_reads_the_output_swing(tmp_path):
    write_run(tmp_path, dco.TANK + dco.OUTPUT, TANK_WAVES + [wave(2.3, 0.17, 1.0), wave(2.3, -0.17, 1.0)])
    figures = dco.measure(tmp_path, 5, 0)
    assert figures["f"] == pytest.approx(4e9, rel=1e-4)
    assert figures["swing"] == pytest.approx(0.8, rel=1e-3)
    assert figures["out_swing"] == pytest.approx(0.68, rel=1e-3)


def test_measure_fails_without_the_output_nodes(tmp_path):
    write_run(tmp_path, dco.TANK, TANK_WAVES)
    with pytest.raises(MeasurementError):
        dco.measure(tmp_path, 5, 0)


def test_sweep_writes_the_output_nodes(monkeypatch):
    monkeypatch.setattr(dco, "testbench", lambda header: "")
    monkeypatch.setattr(dco, "operating_seeds", lambda header: [])
    deck = dco.sweep_deck(".temp 125\n", [(5, 0)])
    assert "v(clk_out_p) v(clk_out_n)" in deck


# ------------------------------------------------------------------ headers

def test_temperature_replaces_the_corner_temperature():
    text = dco.corner_header("tt", temp=-40)
    assert ".temp -40\n" in text
    assert text.count(".temp") == 1
    assert ".temp 125\n" in dco.corner_header("slow_cold", temp=125)
    assert ".temp -40\n" in dco.corner_header("slow_cold")


def test_crossing_header_holds_its_sections():
    text = dco.corner_header("ss_bcs")
    assert "cornerMOSlv.lib mos_ss" in text and "cornerRES.lib res_bcs" in text and "cornerHBT.lib hbt_wcs" in text
    assert ".param vreg=2.45" in text


def test_hot_runs_get_no_operating_seeds(monkeypatch):
    monkeypatch.setattr(dco.spice, "run", lambda *args, **kwargs: pytest.fail("no operating run is made hot"))
    assert dco.operating_seeds(dco.corner_header("tt", temp=125)) == []


def test_temperature_needs_a_temp_line():
    assert dco.temperature(dco.corner_header("slow")) == 125
    with pytest.raises(MeasurementError):
        dco.temperature(".param vdd=1.2\n")


def test_unknown_corner_fails():
    with pytest.raises(spice.SimulationError):
        dco.corner_header("nocorner")


def test_band_table_rejects_codes_out_of_range():
    with pytest.raises(MeasurementError):
        dco.band_table("tt", "/nonexistent", [64], [0])
    with pytest.raises(MeasurementError):
        dco.band_table("tt", "/nonexistent", [3], [128])
    with pytest.raises(MeasurementError):
        dco.band_table("tt", "/nonexistent", [], [0])
    with pytest.raises(MeasurementError):
        dco.band_runs("tt", "/nonexistent", [])
    with pytest.raises(MeasurementError):
        dco.band_runs("tt", "/nonexistent", [(3, 200)])


# ------------------------------------------------------------------ pushing

def test_pushing_slope_known_answer():
    assert dco.supply_slope([2.45, 2.5, 2.55], [3.999e9, 4.0e9, 4.001e9]) == pytest.approx(20e6)


def test_pushing_slope_sign_follows_the_data():
    assert dco.supply_slope([2.45, 2.5, 2.55], [4.001e9, 4.0e9, 3.999e9]) == pytest.approx(-20e6)
    assert dco.supply_slope([2.55, 2.5, 2.45], [4.001e9, 4.0e9, 3.999e9]) == pytest.approx(20e6)


@pytest.mark.parametrize("values, frequencies", [
    ([2.5], [4e9]),
    ([2.45, 2.5], [4e9]),
    ([2.5, 2.5, 2.5], [3.9e9, 4e9, 4.1e9]),
    ([2.45, 2.5, 2.55], [4e9, float("nan"), 4e9]),
])
def test_pushing_slope_rejects_bad_points(values, frequencies):
    with pytest.raises(MeasurementError):
        dco.supply_slope(values, frequencies)


def test_header_parameter_reads_one_value():
    header = ".temp 27\n.param vdd=1.2\n.param vin=3.135\n.param vreg=2.45\n"
    assert dco.header_parameter(header, "vin") == pytest.approx(3.135)
    assert dco.header_parameter(header, "vreg") == pytest.approx(2.45)


@pytest.mark.parametrize("header", ["", ".param vin=3.3\n.param vin=3.4\n", ".param vin=abc\n"])
def test_header_parameter_fails_unless_set_once(header):
    with pytest.raises(MeasurementError):
        dco.header_parameter(header, "vin")


def test_with_parameter_replaces_one_value():
    header = ".temp 27\n.param vin=3.3\n.param vreg=2.5\n"
    assert dco.header_parameter(dco.with_parameter(header, "vin", 3.35), "vin") == pytest.approx(3.35)
    assert dco.header_parameter(dco.with_parameter(header, "vin", 3.35), "vreg") == pytest.approx(2.5)
    with pytest.raises(MeasurementError):
        dco.with_parameter(header, "vdd", 1.2)


# ------------------------------------------------------------------ fine step alone

def fake_bands(monkeypatch, frequency):
    """band_runs replaced by frequency(coarse, fine), counting the runs and sessions it is asked for."""
    runs = []

    def table(corner, folder, asked, temp=None):
        asked = list(asked)
        runs.append(asked)
        return {(coarse, fine): frequency(coarse, fine) for coarse, fine in asked}

    monkeypatch.setattr(dco, "band_runs", table)
    return runs


def linear_band(coarse, fine):
    return 4.3e9 - 10e6 * coarse + 130e3 * fine


@pytest.mark.parametrize("slope", [-10e6, 10e6])
def test_middle_code_finds_the_band_nearest_target_either_way(monkeypatch, tmp_path, slope):
    start = 4.3e9 if slope < 0 else 3.7e9
    runs = fake_bands(monkeypatch, lambda coarse, fine: start + slope * coarse + 130e3 * fine)
    expected = min(range(64), key=lambda coarse: abs(start + slope * coarse + 130e3 * 63.5 - dco.TARGET))
    assert dco.middle_code("tt", tmp_path) == expected
    assert sum(map(len, runs)) <= 4 + 2 * 3 + 2


def test_middle_code_moves_to_the_nearest_band_when_the_survey_misses(monkeypatch, tmp_path):
    # bands that bend, so interpolation between the survey codes lands two codes off
    def frequency(coarse, fine):
        return 4.3e9 - 10e6 * coarse - 0.15e6 * coarse * (63 - coarse) + 130e3 * fine

    sessions = fake_bands(monkeypatch, frequency)
    expected = min(range(64), key=lambda coarse: abs(frequency(coarse, 63.5) - dco.TARGET))
    assert dco.middle_code("tt", tmp_path) == expected
    assert len(sessions) >= 3
    every = [run for runs in sessions for run in runs]
    assert len(set(every)) == len(every)


def test_middle_code_fails_outside_the_bands(monkeypatch, tmp_path):
    fake_bands(monkeypatch, lambda coarse, fine: 4.5e9 - 1e6 * coarse)
    with pytest.raises(MeasurementError):
        dco.middle_code("tt", tmp_path)


@pytest.mark.parametrize("late", [False, True])
def test_fine_step_takes_the_largest_step_at_either_end(monkeypatch, tmp_path, capsys, late):
    heavy = 67 if late else 61

    def frequency(coarse, fine):
        return linear_band(coarse, fine) + (300e3 if fine >= heavy else 0.0)

    sessions = fake_bands(monkeypatch, frequency)
    figures = dco.fine_step("tt", tmp_path, 150)
    assert len(sessions) <= 4
    assert sessions[-1] == [(31, fine) for fine in dco.FINE_NEAR]
    assert figures["coarse_4g"] == 31
    assert figures["fine_lsb_khz"] == pytest.approx(430.0)
    assert f"from fine code {heavy - 1} to {heavy}" in capsys.readouterr().out


def test_fine_step_within_limit_prints_no_miss(monkeypatch, tmp_path, capsys):
    fake_bands(monkeypatch, linear_band)
    assert dco.fine_step("tt", tmp_path, 150)["fine_lsb_khz"] == pytest.approx(130.0)
    assert "over its limit" not in capsys.readouterr().out


def test_fine_lsb_limit_is_the_specification_row():
    assert dco.fine_lsb_limit() == 150


# ------------------------------------------------------------------ pushing runs

def fake_pushing(monkeypatch, slope):
    """pushing with each run replaced by a frequency linear in vreg, counting the runs."""
    values = []
    monkeypatch.setattr(dco, "pushing_deck", lambda header, *args, **kwargs: header)
    monkeypatch.setattr(dco.spice, "run", lambda header, folder, name: values.append(
        dco.header_parameter(header, "vreg")))

    def waves(path, names):
        level = np.full(4, values[-1])
        return {"time": np.arange(4.0), "v(tank_p)": 4e9 + slope * (level - 2.5), "v(tank_n)": 0.0 * level,
                "v(vdda)": level, "i(vcore)": np.full(4, 5e-3)}

    monkeypatch.setattr(dco, "read_wrdata", waves)
    monkeypatch.setattr(dco, "frequency", lambda time, value, start: float(np.mean(value)))
    return values


def test_pushing_slope_needs_no_nominal_run(monkeypatch, tmp_path):
    values = fake_pushing(monkeypatch, 2e6)
    header = ".temp 27\n.param vreg=2.5\n"
    outer = dco.pushing(header, tmp_path, 28, 64, "vreg", 2.5, regulated=False, nominal_run=False)
    assert values == pytest.approx([2.45, 2.55])
    assert outer["hz_per_v"] == pytest.approx(2e6)
    assert "core_w" not in outer

    values.clear()
    every = dco.pushing(header, tmp_path, 28, 64, "vreg", 2.5, regulated=False)
    assert values == pytest.approx([2.45, 2.5, 2.55])
    assert every["hz_per_v"] == pytest.approx(outer["hz_per_v"])
    assert every["core_w"] == pytest.approx(2.5 * 5e-3)
