# ==============================================================================
# test_loop_bench.py: edge measures of the loop bench
# ==============================================================================
import numpy as np
import pytest

from khuren.benches.loop import crossing_error, dither_delays, pair_offsets
from khuren.measure.edges import MeasurementError, crossings

PERIOD = 8e-9


# ------------------------------------------------------------------ pairing

def test_pair_offsets_keep_the_sign_of_a_late_edge():
    reference = np.arange(10) * PERIOD + 1e-9
    assert np.allclose(pair_offsets(reference, reference + 30e-12), 30e-12)
    assert np.allclose(pair_offsets(reference, reference - 30e-12), -30e-12)


def test_pair_offsets_take_the_nearest_of_unequal_neighbours():
    reference = np.arange(4) * PERIOD + 1e-9
    divided = np.sort(np.concatenate([reference + 20e-12, reference[1:2] + 1.5e-9]))
    assert np.allclose(pair_offsets(reference, divided), 20e-12)
    divided = np.sort(np.concatenate([reference - 20e-12, reference[1:2] - 1.5e-9]))
    assert np.allclose(pair_offsets(reference, divided), -20e-12)


def test_pair_offsets_reject_a_missing_or_garbled_edge():
    reference = np.arange(6) * PERIOD + 1e-9
    with pytest.raises(MeasurementError):
        pair_offsets(reference, np.delete(reference, 3) + 10e-12)
    with pytest.raises(MeasurementError):
        pair_offsets(reference[::-1], reference)
    with pytest.raises(MeasurementError):
        pair_offsets(reference, [])


# ------------------------------------------------------------------ crossing accuracy

def edge(step, level, width=20e-12, centre=101.3e-12):
    time = np.arange(0, 200e-12, step)
    wave = np.tanh((time - centre) / width)
    exact = centre + width * np.arctanh(level)
    return time, wave, exact


def test_crossing_error_bounds_the_linear_reading():
    time, wave, exact = edge(5e-12, 0.6)
    linear = crossings(time, wave, 0.6)
    truth = abs(linear[0] - exact)
    assert truth > 0.02e-12
    assert crossing_error(time, wave, 0.6, linear) == pytest.approx(truth, rel=0.3)


def test_crossing_error_falls_with_the_step():
    coarse = crossing_error(*edge(10e-12, 0.6)[:2], 0.6, crossings(*edge(10e-12, 0.6)[:2], 0.6))
    fine = crossing_error(*edge(2.5e-12, 0.6)[:2], 0.6, crossings(*edge(2.5e-12, 0.6)[:2], 0.6))
    assert fine < coarse / 4


def test_crossing_error_of_a_straight_edge_is_zero():
    time = np.arange(0, 100e-12, 5e-12)
    wave = (time - 42e-12) * 1e10
    assert crossing_error(time, wave, 0.0, crossings(time, wave, 0.0)) < 1e-18


def test_crossing_error_rejects_an_edge_at_the_end():
    time, wave, _ = edge(5e-12, 0.6)
    with pytest.raises(MeasurementError):
        crossing_error(time, wave, 0.6, [time[1]])


# ------------------------------------------------------------------ dither delay

def test_dither_delays_fit_both_signs():
    codes = np.array([0, 2, 5, 7, 1, 3, 6, 4])
    zero, step = dither_delays(50e-12 + 1.5e-12 * codes, codes)
    assert zero == pytest.approx(50e-12) and step == pytest.approx(1.5e-12)
    zero, step = dither_delays(50e-12 - 1.5e-12 * codes, codes)
    assert step == pytest.approx(-1.5e-12)


def test_dither_delays_need_a_moving_code():
    with pytest.raises(MeasurementError):
        dither_delays(np.full(5, 50e-12), np.zeros(5))
    with pytest.raises(MeasurementError):
        dither_delays(np.full(5, 50e-12), np.arange(4))
    with pytest.raises(MeasurementError):
        dither_delays([50e-12, np.nan], [0, 1])


# ------------------------------------------------------------------ plot input

def test_plot_refuses_a_missing_or_garbled_run(tmp_path):
    from khuren.plots import read_run
    with pytest.raises(ValueError):
        read_run(tmp_path)
    (tmp_path / "offsets.csv").write_text("# schematic, loop bench, tt, dither on\n1.0 64\n")
    (tmp_path / "model.csv").write_text("# header\n1.0 2.0\n")
    with pytest.raises(ValueError):
        read_run(tmp_path)


def test_plot_reads_its_source_line(tmp_path):
    from khuren.plots import read_run
    (tmp_path / "offsets.csv").write_text("# schematic, loop bench, slow, dither off\n# columns\n1.0 64 0\n2.0 65 0\n")
    (tmp_path / "model.csv").write_text("# header\n1.0 2.0\n3.0 4.0\n")
    source, deck, model = read_run(tmp_path)
    assert source == "schematic, loop bench, slow, dither off"
    assert deck.shape == (2, 3) and model.shape == (2, 2)


# ------------------------------------------------------------------ in-loop TDC counts

EDGES = np.array([-39.0, -27.6, -14.8, -3.1, 8.3, 20.3, 31.5, 45.7]) * 1e-12


# The deck's codes answer the samples of cycles 2 to 11 one cycle later, as
# pi_cosim registers the sample of cycle 2 while it loads the preset.
def test_decoded_ones_replay_the_filter():
    from khuren.benches.loop import decoded_ones
    from khuren.model.loop import PiFilter
    counts = [4, 3, 5, 1, 2, 4, 6, 4, 4, 3]
    dither = [0, 0, 0, 0, 2, 4, 0, 1, 3, 6, 0, 0, 0]
    pi = PiFilter(8.75, 0.359375, integral=101 - 64, fine=101)
    codes = [101, 101, 101] + [pi.answer(count, False, False, d) for count, d in zip(counts, dither[2:])]
    assert list(decoded_ones(codes, dither, 8.75, 0.359375, 101)) == counts

    # codes of a filter that answers within the half cycle fit no count
    pi = PiFilter(8.75, 0.359375, integral=101 - 64, fine=101)
    direct = [101, 101, 101] + [pi.answer(count, False, False, d) for count, d in zip(counts, dither[3:])]
    with pytest.raises(MeasurementError):
        decoded_ones(direct, dither, 8.75, 0.359375, 101)


def test_decoded_ones_reject_a_code_no_count_gives():
    from khuren.benches.loop import decoded_ones
    with pytest.raises(MeasurementError):
        decoded_ones([101, 101, 101, 104], [0, 0, 0, 0], 8.75, 0.359375, 101)
    with pytest.raises(MeasurementError):
        decoded_ones([101, 101], [0, 0, 0], 8.75, 0.359375, 101)


def test_codes_agree_up_to_the_first_difference():
    from khuren.benches.loop import codes_agree
    model = [86, 86, 86, 88, 89, 86, 86, 66, 65, 65, 64, 70]
    assert codes_agree(model, model) == 12
    assert codes_agree(model[:11] + [63], model) == 11
    late = [86] + model[:-1]
    assert codes_agree(late, model) == 3
    assert codes_agree(model, late) == 3


@pytest.mark.parametrize("deck", [[86, 86], [], [[86, 86, 86]]])
def test_codes_agree_refuse_unequal_or_garbled_input(deck):
    from khuren.benches.loop import codes_agree
    with pytest.raises(MeasurementError):
        codes_agree(deck, [86, 86, 86])


def test_quantizer_shift_finds_either_sign():
    from khuren.benches.loop import quantizer_shift
    lags = np.linspace(-30e-12, 40e-12, 29)
    for shift in (-4.1e-12, 6.0e-12):
        ones = np.searchsorted(EDGES + shift, lags, side="right")
        found, missed = quantizer_shift(lags, ones, EDGES)
        assert missed == 0
        assert found == pytest.approx(shift, abs=0.6e-12)


def test_quantizer_shift_rejects_garbled_input():
    from khuren.benches.loop import quantizer_shift
    with pytest.raises(MeasurementError):
        quantizer_shift(np.zeros(5), np.full(6, 4), EDGES)
    with pytest.raises(MeasurementError):
        quantizer_shift(np.zeros(6), np.full(6, 4), EDGES[::-1])
    with pytest.raises(MeasurementError):
        quantizer_shift(np.zeros(6), np.full(6, -1), EDGES)


# ------------------------------------------------------------------ fine bit weights

def test_fine_weights_take_the_carry_from_the_runs():
    from khuren.benches.loop import fine_weights
    step = 120e3
    light = 0.5 * step
    runs = {48: 4.0e9, 64: 4.0e9 + 16 * step - light}
    weights = fine_weights(runs, step)
    assert weights[:6] == pytest.approx(step * 2.0 ** np.arange(6))
    assert weights[6] == pytest.approx(64 * step - light)


def test_fine_weights_need_both_runs():
    from khuren.benches.loop import BenchError, fine_weights
    with pytest.raises(BenchError, match="fine code 48"):
        fine_weights({64: 4.0e9}, 120e3)


def test_fine_weights_refuse_a_falling_carry():
    from khuren.benches.loop import BenchError, fine_weights
    with pytest.raises(BenchError, match="does not raise"):
        fine_weights({48: 4.0e9, 64: 4.0e9 - 20e6}, 120e3)


# ------------------------------------------------------------------ model parameters

def test_model_takes_the_sweep_edges_unmoved():
    from types import SimpleNamespace

    from khuren.benches.loop import model_parameters
    ctx = SimpleNamespace(source="schematic", corner="tt")
    step = 130e3
    runs = {48: 3.996e9, 64: 3.996e9 + 16 * step, 80: 3.996e9 + 32 * step, 86: 3.996e9 + 38 * step}
    tdc = {"edges": EDGES - 4.5e-12, "early": -56e-12, "late": 52e-12, "dither_step": 1.57e-12}
    params = model_parameters(ctx, (28, 86), runs, step, tdc)
    assert np.array_equal(params.tdc_edges, tdc["edges"])
    assert (params.early_edge, params.late_edge) == (tdc["early"], tdc["late"])
    assert "moved" not in params.sources["tdc_edges"] and "output latch" in params.sources["tdc_edges"]

# ------------------------------------------------------------------ coarse search

def bisected(band, target):
    low, high = 0, 63
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (middle, high) if band(middle) > target else (low, middle)
    return low, high


@pytest.mark.parametrize("top, step, bow", [(4.30e9, 9.0e6, 0.0), (4.21e9, 12.5e6, 4e4), (4.52e9, 10.2e6, -3e4)])
def test_find_codes_brackets_the_target_as_bisection_does(monkeypatch, top, step, bow):
    from khuren.benches import loop
    band = lambda coarse: top - step * coarse - bow * coarse ** 2
    fine_step = 250e3
    runs = []

    def oscillator(ctx, coarse, fine):
        runs.append((coarse, fine))
        return band(coarse) + (fine - 64) * fine_step

    monkeypatch.setattr(loop, "oscillator_frequency", oscillator)
    coarse, preset, hertz_per_code, fine = loop.find_codes(None, {31: band(31)})
    low, high = bisected(band, loop.F_TARGET)
    assert coarse == min((low, high), key=lambda code: abs(band(code) - loop.F_TARGET))
    assert hertz_per_code == pytest.approx(fine_step)
    assert len({code for code, fine in runs if fine == 64}) <= 4


def test_next_coarse_stays_inside_the_bracket():
    from khuren.benches.loop import next_coarse
    assert next_coarse({31: 3.0e9}, 0, 31) == 1
    assert next_coarse({31: 5.0e9}, 31, 63) == 62
    assert next_coarse({10: 4.05e9, 20: 3.95e9}, 10, 20) == 15


# ------------------------------------------------------------------ seeds under KLU

NETLIST = """
.subckt core a b vss
xr1 a mid vss rhigh w=1u l=3u
xr2 mid vss vss rppd w=1u l=9u
xr3 b tap vss rhigh w=1u l=3u
xq1 tap a vss vss npn13G2 nx=1
xinner a vss cell
.ends core
.subckt cell p vss
xr4 p hidden vss rsil w=1u l=1u
xr5 hidden
+ vss vss rsil w=1u l=1u
c1 p vss 1f
.ends cell
"""


def test_resistor_nodes_find_nodes_between_resistors_alone():
    from khuren.benches.loop import resistor_nodes
    assert resistor_nodes(NETLIST, [("xdco", "core")]) == {"xdco.mid", "xdco.xinner.hidden"}


def test_klu_seeds_leave_out_nodes_between_resistors(tmp_path):
    from types import SimpleNamespace
    from khuren.benches.loop import klu_seeds
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    seeds = [".nodeset v(xdco.mid)=1.2", ".nodeset v(xdco.tap)=0.8", ".nodeset v(other)=0.1"]
    kept = klu_seeds(SimpleNamespace(netlist=netlist), seeds, "xdco tank_p tank_n 0 core\nvvdd vdd 0 1.2")
    assert kept == seeds[1:]
