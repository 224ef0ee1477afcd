# ==============================================================================
# test_tdc_dither.py: dither span and DNL, flag edges and bisection
# ==============================================================================
import numpy as np
import pytest

from khuren.benches import tdc as bench
from khuren.measure import tdc


def staircase(edges, start=-100.5, stop=100.5, spacing=1.0):
    delay = np.arange(start, stop + spacing / 2, spacing)
    code = np.searchsorted(np.asarray(edges, dtype=float), delay, side="right")
    return delay, code


# ------------------------------------------------------------------ dither span and DNL

def test_dither_ideal_staircase():
    result = tdc.dither(1.5 * np.arange(8), 12.0)
    assert result["lsb"] == pytest.approx(1.5)
    assert result["span"] == pytest.approx(12.0)
    assert result["span_steps"] == pytest.approx(1.0)
    assert result["dnl"] == pytest.approx(0.0, abs=1e-12)


def test_dither_factor_of_two():
    assert tdc.dither(3.0 * np.arange(8), 12.0)["span_steps"] == pytest.approx(2.0)
    assert tdc.dither(1.5 * np.arange(8), 24.0)["span_steps"] == pytest.approx(0.5)


def test_dither_offset_does_not_matter():
    assert tdc.dither(150.0 + 1.5 * np.arange(8), 12.0)["span_steps"] == pytest.approx(1.0)


@pytest.mark.parametrize("wide, narrow", [(1, 5), (5, 1)])
def test_dither_worst_step_either_order(wide, narrow):
    steps = np.full(7, 1.5)
    steps[wide] = 2.1
    steps[narrow] = 0.6
    delays = np.concatenate([[0.0], np.cumsum(steps)])
    lsb = steps.sum() / 7
    assert tdc.dither(delays, 12.0)["dnl"] == pytest.approx(1 - 0.6 / lsb)


def test_dither_swapped_codes_show_as_a_large_dnl():
    delays = 1.5 * np.arange(8)
    delays[[3, 4]] = delays[[4, 3]]
    assert tdc.dither(delays, 12.0)["dnl"] == pytest.approx(2.0)


def test_dither_reversed_order_raises():
    with pytest.raises(ValueError, match="rise"):
        tdc.dither(1.5 * np.arange(8)[::-1], 12.0)


@pytest.mark.parametrize("garble", ["short", "long", "nan", "step_zero", "step_nan", "flat"])
def test_dither_garbled_input_raises(garble):
    delays, step = 1.5 * np.arange(8), 12.0
    if garble == "short":
        delays = delays[:7]
    elif garble == "long":
        delays = np.append(delays, 12.0)
    elif garble == "nan":
        delays[4] = np.nan
    elif garble == "step_zero":
        step = 0.0
    elif garble == "step_nan":
        step = np.nan
    elif garble == "flat":
        delays = np.zeros(8)
    with pytest.raises(ValueError):
        tdc.dither(delays, step)


# ------------------------------------------------------------------ flag edges

def test_flag_edges_known():
    delay = np.arange(-80.0, 81.0, 2.0)
    early = (delay < -55).astype(int)
    late = (delay > 57).astype(int)
    assert tdc.flag_edge(delay, early, asserted_below=True) == pytest.approx(-55.0)
    assert tdc.flag_edge(delay, late, asserted_below=False) == pytest.approx(57.0)


def test_flag_edge_any_order():
    delay = np.arange(-80.0, 81.0, 2.0)
    early = (delay < -55).astype(int)
    shuffle = np.random.default_rng(3).permutation(len(delay))
    assert tdc.flag_edge(delay[shuffle], early[shuffle], asserted_below=True) == pytest.approx(-55.0)


def test_flag_edge_wrong_side_raises():
    delay = np.arange(-80.0, 81.0, 2.0)
    late = (delay > 57).astype(int)
    with pytest.raises(ValueError):
        tdc.flag_edge(delay, late, asserted_below=True)


@pytest.mark.parametrize("garble", ["never", "always", "value", "length", "nan"])
def test_flag_edge_garbled_raises(garble):
    delay = np.arange(-80.0, 81.0, 2.0)
    flag = (delay < -55).astype(int)
    if garble == "never":
        flag[:] = 0
    elif garble == "always":
        flag[:] = 1
    elif garble == "value":
        flag[3] = 2
    elif garble == "length":
        flag = flag[:-1]
    elif garble == "nan":
        delay[5] = np.nan
    with pytest.raises(ValueError):
        tdc.flag_edge(delay, flag, asserted_below=True)


# ------------------------------------------------------------------ bisection

def coarse(edges, early_edge, late_edge, spacing):
    delay, code = staircase(edges, -72.0, 72.0, spacing)
    return delay, code, (delay < early_edge).astype(int), (delay > late_edge).astype(int)


def test_midpoints_halve_every_bracket():
    edges = 12.0 * (np.arange(1, 9) - 4.5) + 0.7
    delay, code, early, late = coarse(edges, -55.3, 57.9, 8.0)
    wanted = tdc.midpoints(delay, code, early, late, 0.9, 4.0)
    assert len(wanted) == 10
    for edge, middle in zip(list(edges) + [-55.3, 57.9], wanted):
        assert abs(middle - edge) <= 4.0
        low, high = middle - 4.0, middle + 4.0
        assert low < edge < high


def test_midpoints_done_when_resolved():
    edges = 12.0 * (np.arange(1, 9) - 4.5)
    delay, code, early, late = coarse(edges, -55.3, 57.9, 0.5)
    assert tdc.midpoints(delay, code, early, late, 0.9, 4.0) == []


def test_midpoints_reject_a_falling_code():
    edges = 12.0 * (np.arange(1, 9) - 4.5)
    delay, code, early, late = coarse(edges, -55.3, 57.9, 4.0)
    code[20] = 0
    with pytest.raises(ValueError):
        tdc.midpoints(delay, code, early, late, 0.9, 4.0)


# ------------------------------------------------------------------ deck output

def test_decode_thermometer_and_flags():
    bits = np.array([256, 0, 1, 3, 7, 15, 31, 63, 127, 255, 767])
    ones, early, late = bench.decode(bits)
    assert list(ones) == [0, 0, 1, 2, 3, 4, 5, 6, 7, 8, 8]
    assert list(early) == [1] + [0] * 10
    assert list(late) == [0] * 10 + [1]


@pytest.mark.parametrize("bits", [[5], [256 + 1], [512 + 7]])
def test_decode_rejects_bubbles_and_flags_inside(bits):
    with pytest.raises(RuntimeError):
        bench.decode(np.array(bits))


def test_deck_rows_parsed():
    log = "cycle 1 -12.5 7 254.5 248.7 1308.9 0.99\ncycle 2 3.25 15 256.1 250.3 3308.9 0.99\n"
    lag, bits = bench.cycles(log)
    assert list(lag) == [-12.5, 3.25] and list(bits) == [7, 15]
    assert bench.timing(log)[1, 0] == pytest.approx(256.1)


@pytest.mark.parametrize("log", ["", "tr = 1e-9\n"])
def test_deck_rows_missing_raise(log):
    with pytest.raises(RuntimeError):
        bench.cycles(log)


def test_deck_edge_times_missing_raise():
    with pytest.raises(RuntimeError):
        bench.timing("cycle 1 -12.5 7\n")


# ------------------------------------------------------------------ stage jitter

def white(level, count=1001, top=1e9):
    freq = np.linspace(0.0, top, count)
    return freq, np.full(count, level)


def test_stage_jitter_white_noise():
    freq, total = white(1e-8)
    assert tdc.stage_jitter(freq, total, 1e10) == pytest.approx(1e-8 * np.sqrt(1e9) / 1e10)


def test_stage_jitter_factor_of_two():
    freq, total = white(1e-8)
    assert tdc.stage_jitter(freq, 2 * total, 1e10) == pytest.approx(2 * tdc.stage_jitter(freq, total, 1e10))
    assert tdc.stage_jitter(freq, total, 2e10) == pytest.approx(0.5 * tdc.stage_jitter(freq, total, 1e10))


def test_stage_jitter_removes_the_stage_before():
    freq, before = white(1e-8)
    gain = np.full_like(freq, 3.0)
    own = 4e-8
    total = np.sqrt(own**2 + (gain * before) ** 2)
    assert tdc.stage_jitter(freq, total, 1e10, before, gain) == pytest.approx(own * np.sqrt(1e9) / 1e10)


@pytest.mark.parametrize("garble", ["length", "nan", "slew", "falling", "gain_only"])
def test_stage_jitter_garbled_raises(garble):
    freq, total = white(1e-8)
    before, gain, slew = total.copy(), np.ones_like(freq), 1e10
    if garble == "length":
        before = before[:-1]
    elif garble == "nan":
        total = total.copy()
        total[7] = np.nan
    elif garble == "slew":
        slew = 0.0
    elif garble == "falling":
        freq = freq[::-1]
    elif garble == "gain_only":
        before = None
    with pytest.raises((ValueError, TypeError)):
        tdc.stage_jitter(freq, total, slew, before, gain)
