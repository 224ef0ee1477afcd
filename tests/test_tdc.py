# ==============================================================================
# test_tdc.py: TDC step and DNL measurement
# ==============================================================================
import numpy as np
import pytest

from khuren.measure import tdc


def staircase(edges, start=-100.5, stop=100.5, spacing=1.0):
    delay = np.arange(start, stop + spacing / 2, spacing)
    code = np.searchsorted(np.asarray(edges, dtype=float), delay, side="right")
    return delay, code


def ideal_edges(step):
    return step * (np.arange(1, 9) - 4.5)


# ------------------------------------------------------------------ known staircase

def test_ideal_staircase():
    delay, code = staircase(ideal_edges(12))
    step, dnl = tdc.step_and_dnl(delay, code)
    assert step == pytest.approx(12.0)
    assert dnl == pytest.approx(0.0, abs=1e-12)
    assert tdc.transfer(delay, code)["centre"] == pytest.approx(0.0)


def test_one_wide_code():
    edges = ideal_edges(12)
    edges[3:] += 6
    delay, code = staircase(edges)
    result = tdc.transfer(delay, code)
    step = (edges[-1] - edges[0]) / 7
    assert result["step"] == pytest.approx(step)
    assert result["dnl"][2] == pytest.approx(18 / step - 1)
    assert result["centre"] == pytest.approx(6.0)


def test_samples_in_any_order():
    delay, code = staircase(ideal_edges(12))
    shuffle = np.random.default_rng(7).permutation(len(delay))
    assert tdc.step_and_dnl(delay[shuffle], code[shuffle]) == pytest.approx(tdc.step_and_dnl(delay, code))


def test_factor_of_two_step():
    delay, code = staircase(ideal_edges(12))
    wide_delay, wide_code = staircase(ideal_edges(24), -200.5, 200.5)
    assert tdc.step_and_dnl(wide_delay, wide_code)[0] == pytest.approx(2 * tdc.step_and_dnl(delay, code)[0])


# ------------------------------------------------------------------ worst code

@pytest.mark.parametrize("wide, narrow", [(1, 5), (5, 1)])
def test_worst_dnl_either_order(wide, narrow):
    widths = np.full(7, 12.0)
    widths[wide] = 15.0
    widths[narrow] = 7.0
    edges = np.concatenate([[-42.0], -42.0 + np.cumsum(widths)])
    delay, code = staircase(edges)
    step, worst = tdc.step_and_dnl(delay, code)
    assert step == pytest.approx(widths.sum() / 7)
    assert worst == pytest.approx(1 - 7.0 / step)


# ------------------------------------------------------------------ bad input

def test_swapped_sign_raises():
    delay, code = staircase(ideal_edges(12))
    with pytest.raises(ValueError, match="falls"):
        tdc.step_and_dnl(-delay, code)


@pytest.mark.parametrize("garble", ["nan", "length", "fraction", "range", "bubble", "short", "repeat"])
def test_garbled_input_raises(garble):
    delay, code = staircase(ideal_edges(12))
    delay, code = delay.astype(float), code.astype(float)
    if garble == "nan":
        code[50] = np.nan
    elif garble == "length":
        code = code[:-1]
    elif garble == "fraction":
        code[100] += 0.5
    elif garble == "range":
        code[-1] = 9
    elif garble == "bubble":
        code[100] = code[100] - 2
    elif garble == "short":
        delay, code = delay[:120], code[:120]
    elif garble == "repeat":
        delay[101] = delay[100]
    with pytest.raises(ValueError):
        tdc.step_and_dnl(delay, code)
