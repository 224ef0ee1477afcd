# ==============================================================================
# test_bandgap_bench.py: bandgap measurements on known inputs
# ==============================================================================
import numpy as np
import pytest

from khuren.benches import bandgap as bench
from khuren.measure import bandgap as measure
from khuren.measure.edges import MeasurementError


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

def test_first_attempt_passes_a_direct_operating_point():
    measure.first_attempt("Circuit: bandgap\nDoing analysis at TEMP = 27\nvref_dc = 1.2\n")


@pytest.mark.parametrize("note", ["Note: Starting dynamic gmin stepping", "Note: Starting source stepping",
                                  "Note: Transient op started"])
def test_first_attempt_rejects_stepping(note):
    with pytest.raises(MeasurementError):
        measure.first_attempt(f"Circuit: bandgap\n{note}\nvref_dc = 1.2\n")


@pytest.mark.parametrize("log", ["", "   \n", None])
def test_first_attempt_rejects_missing_log(log):
    with pytest.raises(MeasurementError):
        measure.first_attempt(log)


# ------------------------------------------------------------------------------
# Mismatch spread
# ------------------------------------------------------------------------------

def test_spread_of_known_samples():
    mean, deviation, worst = measure.spread([1.19, 1.20, 1.21, 1.20], 1.2)
    assert mean == pytest.approx(1.20)
    assert deviation == pytest.approx(np.sqrt(0.0002 / 3))
    assert worst == pytest.approx(100 * 0.01 / 1.2)


@pytest.mark.parametrize("values", [(1.176, 1.206), (1.206, 1.176)])
def test_spread_takes_worst_of_both_orders(values):
    assert measure.spread(values, 1.2)[2] == pytest.approx(2.0)


@pytest.mark.parametrize("values", [[], [1.2], [1.2, np.nan], [1.2, np.inf]])
def test_spread_rejects_garbled_samples(values):
    with pytest.raises(MeasurementError):
        measure.spread(values, 1.2)


def test_spread_rejects_bad_nominal():
    with pytest.raises(MeasurementError):
        measure.spread([1.2, 1.21], 0)


# ------------------------------------------------------------------------------
# Seeds and library sections
# ------------------------------------------------------------------------------

def write_raw(path, names, rows):
    head = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data)


def test_seeds_take_the_last_sample_of_bandgap_nodes(tmp_path):
    path = tmp_path / "startup.raw"
    write_raw(path, ["time", "v(xbg.x)", "v(vref)", "v(other)", "i(vvin)"],
              [[0, 0.0, 0.0, 3.0, 0.0], [1e-6, 2.25, 1.209, 3.1, -2e-5]])
    assert bench.seeds(path) == [".nodeset v(xbg.x)=2.25", ".nodeset v(vref)=1.209"]


def test_seeds_reject_a_run_without_bandgap_nodes(tmp_path):
    path = tmp_path / "startup.raw"
    write_raw(path, ["time", "v(other)"], [[0, 1.0], [1e-6, 1.0]])
    with pytest.raises(MeasurementError):
        bench.seeds(path)


def test_sections_found_and_missing(tmp_path):
    library = tmp_path / "cornerRES.lib"
    library.write_text(".LIB res_typ\n.ENDL res_typ\n.LIB res_typ_mismatch\n.ENDL res_typ_mismatch\n")
    header = f".lib {library} res_typ_mismatch\n.lib {library} res_wcs_mismatch\n.temp 27\n"
    assert bench.mismatch_sections(header) == [("cornerRES.lib", "res_typ_mismatch", True),
                                              ("cornerRES.lib", "res_wcs_mismatch", False)]


def test_sections_need_a_library_line():
    with pytest.raises(MeasurementError):
        bench.mismatch_sections(".temp 27\n.param vdd=1.2\n")

