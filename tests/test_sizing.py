# ==============================================================================
# test_sizing.py: measurements behind the sizing tables
# ==============================================================================
import numpy as np
import pytest

from khuren.sizing import __main__ as command
from khuren.sizing import common, delay, gmid, hbt, passives, varactor
from khuren.sizing.common import TableError

TABLE_FILES = ("gmid_lv_nmos.csv", "gmid_lv_pmos.csv", "npn13g2.csv", "delay_stdcell.csv",
               "varactor_lv_nmos.csv", "passives.csv")


# ------------------------------------------------------------------------------
# gm/ID
# ------------------------------------------------------------------------------

def test_square_law_gm_over_id():
    vgs = np.arange(0.5, 1.2001, 0.005)
    threshold, gain = 0.4, 2e-4
    ids = gain * (vgs - threshold) ** 2
    gm = gmid.transconductance(vgs, ids)
    assert gmid.gm_over_id(gm, ids) == pytest.approx(2 / (vgs - threshold), rel=1e-6)


def test_exponential_gm_over_id():
    vgs = np.linspace(0.1, 0.3, 81)
    slope = 1.4 * 0.02585
    ids = 1e-9 * np.exp(vgs / slope)
    assert gmid.gm_over_id(gmid.transconductance(vgs, ids), ids) == pytest.approx(1 / slope, rel=3e-3)


def test_gm_over_id_takes_magnitude_of_pmos_current():
    assert gmid.gm_over_id([1e-4], [-1e-5]) == pytest.approx([10.0])


def test_transit_frequency():
    assert gmid.transit_frequency([1e-3], [1e-15]) == pytest.approx([1e-3 / (2 * np.pi * 1e-15)])


@pytest.mark.parametrize("vgs, ids", [
    ([0.2, 0.3], [1e-6, 2e-6]),
    ([0.2, 0.4, 0.3], [1e-6, 2e-6, 3e-6]),
    ([0.2, 0.3, 0.4], [1e-6, np.nan, 3e-6]),
    ([0.2, 0.3, 0.4], [1e-6, 2e-6]),
])
def test_transconductance_rejects_bad_curves(vgs, ids):
    with pytest.raises(TableError):
        gmid.transconductance(vgs, ids)


def test_gm_over_id_rejects_zero_current():
    with pytest.raises(TableError):
        gmid.gm_over_id([1e-4, 1e-4], [1e-5, 0.0])


def test_transit_frequency_rejects_bad_capacitance():
    with pytest.raises(TableError):
        gmid.transit_frequency([1e-3], [0.0])


def test_vector_name():
    assert gmid.vector("sg13_lv_nmos", 2, "gm") == "@n.xm2.nsg13_lv_nmos[gm]"


# ------------------------------------------------------------------------------
# npn13G2
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("beta", [20.0, 800.0])
def test_single_pole_ft(beta):
    ft = 250e9
    frequency = np.array([1e8, 1e9, 4e9])
    h21 = beta / (1 + 1j * frequency * beta / ft)
    assert hbt.transit_frequency(frequency, h21) == pytest.approx(ft, rel=1e-9)


def test_ft_rejects_gain_without_lag():
    with pytest.raises(TableError):
        hbt.transit_frequency(1e9, [100.0 + 0j])


def test_diode_bias_interpolation():
    thermal = 0.02585
    vbe = np.linspace(0.6, 0.9, 301)
    ic = 1e-16 * np.exp(vbe / thermal)
    targets = np.array([1e-5, 1e-4, 1e-3])
    assert hbt.at_currents(ic, vbe, targets) == pytest.approx(thermal * np.log(targets / 1e-16), abs=1e-9)


def test_bias_interpolation_is_empty_beyond_sweep():
    found = hbt.at_currents([1e-5, 1e-4], [0.7, 0.76], [1e-6, 1e-3])
    assert np.isnan(found).all()


def test_bias_interpolation_rejects_falling_current():
    with pytest.raises(TableError):
        hbt.at_currents([1e-4, 1e-5], [0.7, 0.76], [5e-5])


def test_rising_part():
    assert hbt.rising_part(np.array([1.0, 2.0, 3.0, 2.5, 4.0])) == 3
    assert hbt.rising_part(np.array([1.0, 2.0])) == 2


# ------------------------------------------------------------------------------
# Delays
# ------------------------------------------------------------------------------

def test_ramp_crossing():
    time = np.linspace(0, 1e-9, 11)
    wave = 1.2 * time / 1e-9
    assert delay.crossing(time, wave, 0.3, True) == pytest.approx(0.25e-9)
    assert delay.crossing(time, 1.2 - wave, 0.3, False) == pytest.approx(0.75e-9)


def test_crossing_after_skips_earlier_edge():
    time = np.array([0, 1, 2, 3, 4, 5], dtype=float)
    wave = np.array([0, 1, 0, 0, 1, 1], dtype=float)
    assert delay.crossing(time, wave, 0.5, True, after=1.0) == pytest.approx(3.5)


def test_crossing_missing_edge_raises():
    with pytest.raises(TableError):
        delay.crossing([0.0, 1.0, 2.0], [0.0, 0.1, 0.2], 0.5, True)


def test_crossing_garbled_wave_raises():
    with pytest.raises(TableError):
        delay.crossing([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.5, True)


def ramp(time, start, duration, rising, vdd):
    fraction = np.clip((time - start) / duration, 0, 1)
    return vdd * (fraction if rising else 1 - fraction)


@pytest.mark.parametrize("rise_delay, fall_delay", [(30e-12, 50e-12), (50e-12, 30e-12)])
@pytest.mark.parametrize("inverting", [True, False])
def test_edge_timing(rise_delay, fall_delay, inverting):
    vdd = 1.2
    time = np.arange(0, 4e-9, 0.5e-12)
    rise_edge, fall_edge = 100e-12, 40e-12
    input_wave = np.minimum(ramp(time, 0.5e-9, 80e-12, True, vdd), ramp(time, 2.0e-9, 80e-12, False, vdd))
    input_rise, input_fall = 0.54e-9, 2.04e-9
    up_cause, down_cause = (input_fall, input_rise) if inverting else (input_rise, input_fall)

    # Output ramps centred so their 50 % points land at cause + delay.
    up = ramp(time, up_cause + rise_delay - rise_edge / 2, rise_edge, True, vdd)
    down = ramp(time, down_cause + fall_delay - fall_edge / 2, fall_edge, False, vdd)
    first, second = (down, up) if inverting else (up, down)
    output_wave = np.where(time < 1.3e-9, first, second)

    timing = delay.edge_timing(time, input_wave, output_wave, vdd, inverting)
    assert timing["rise_delay"] == pytest.approx(rise_delay, abs=0.1e-12)
    assert timing["fall_delay"] == pytest.approx(fall_delay, abs=0.1e-12)
    assert timing["rise_slew"] == pytest.approx(0.6 * rise_edge, abs=0.1e-12)
    assert timing["fall_slew"] == pytest.approx(0.6 * fall_edge, abs=0.1e-12)


def test_edge_timing_rejects_bad_supply():
    with pytest.raises(TableError):
        delay.edge_timing([0.0, 1.0], [0.0, 1.0], [0.0, 1.0], 0.0, False)


# ------------------------------------------------------------------------------
# Varactor and passives
# ------------------------------------------------------------------------------

def test_capacitance_and_quality():
    omega = 2 * np.pi * 4e9
    admittance = np.array([1e-6 + 1j * omega * 10e-15, 1j * omega * 20e-15])
    assert varactor.capacitance(4e9, admittance) == pytest.approx([10e-15, 20e-15])
    quality = varactor.quality(admittance)
    assert quality[0] == pytest.approx(omega * 10e-15 / 1e-6)
    assert np.isnan(quality[1])


def test_quality_rejects_inductive_admittance():
    with pytest.raises(TableError):
        varactor.quality([1e-6 - 1j * 1e-4])


def test_capacitor_fit():
    widths = np.array([5, 10, 20, 5.0])
    lengths = np.array([5, 10, 20, 40.0])
    capacitances = 1.5 * widths * lengths + 0.04 * 2 * (widths + lengths)
    assert passives.fit_capacitor(widths, lengths, capacitances) == pytest.approx((1.5, 0.04))


def test_capacitor_fit_needs_two_shapes():
    with pytest.raises(TableError):
        passives.fit_capacitor([5, 5], [10, 10], [77.0, 77.0])


def test_resistor_fit():
    widths = np.array([1, 1, 2, 2.0])
    lengths = np.array([5, 20, 5, 20.0])
    resistances = 1360 * lengths / (widths - 0.08) + 160 / widths
    sheet, bias, end = passives.fit_resistor(widths, lengths, resistances)
    assert (sheet, bias, end) == pytest.approx((1360, -0.08, 160))


def test_resistor_fit_needs_two_widths():
    with pytest.raises(TableError):
        passives.fit_resistor([1, 1], [5, 20], [7000.0, 28000.0])


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def test_read_columns_pairs_complex_vectors(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" frequency i(v1) i(v1) v(a)\n 1e6 -1e-9 2e-6 0.5\n 2e6 -2e-9 4e-6 0.6\n")
    columns = common.read_columns(path)
    assert columns["i(v1)"] == pytest.approx([-1e-9 + 2e-6j, -2e-9 + 4e-6j])
    assert columns["v(a)"] == pytest.approx([0.5, 0.6])


@pytest.mark.parametrize("text", ["", " time v(a)\n", " time v(a)\n 0 x\n", " time v(a)\n 0 1 2\n",
                                  " time v(a)\n 0 nan\n"])
def test_read_columns_rejects_garbled_files(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    with pytest.raises(TableError):
        common.read_columns(path)


def test_read_columns_missing_file(tmp_path):
    with pytest.raises(TableError):
        common.read_columns(tmp_path / "absent.txt")


def test_missing_vector_raises():
    with pytest.raises(TableError):
        common.column({"v(a)": np.zeros(2)}, "v(b)")


def test_table_round_trip(tmp_path, monkeypatch):
    monkeypatch.setattr(common, "TABLES", tmp_path)
    path = common.write_table("demo.csv", "demo", ("corner", "value"), [("tt", 1.23456789), ("slow", float("nan"))])
    assert path.read_text().splitlines()[0].startswith("# generated by `python3 -m khuren.sizing demo`")
    assert common.read_table(path) == [{"corner": "tt", "value": "1.23457"}, {"corner": "slow", "value": ""}]
    with pytest.raises(TableError):
        common.write_table("bad.csv", "demo", ("corner", "value"), [("tt",)])


def test_unknown_table_name_is_refused():
    with pytest.raises(SystemExit):
        command.main(["nokit"])


@pytest.mark.parametrize("name", TABLE_FILES)
def test_committed_tables(name):
    path = common.TABLES / name
    assert path.is_file(), f"{name} has not been generated"
    assert path.read_text().splitlines()[0].startswith("# generated by `python3 -m khuren.sizing")
    rows = common.read_table(path)
    assert {row["corner"] for row in rows} == set(common.CORNERS)
