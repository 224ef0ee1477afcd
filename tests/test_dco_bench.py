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
