# ==============================================================================
# test_model_bench.py: band fit, kick plan and stage sums of the model bench
# ==============================================================================
import re

import numpy as np
import pytest

from khuren.benches import model

# Terms in the bench's own form: a, kappa, six coarse weights, seven fine weights, lambda.
TERMS = np.array([0.8600, -0.11,
                  0.0051, 0.0102, 0.0203, 0.0405, 0.0810, 0.1615,
                  -1.2e-4, -1.7e-4, -2.9e-4, -5.2e-4, -9.8e-4, -1.9e-3, -3.7e-3, -0.4])


def table(terms, codes):
    return {code: float(model.fit_frequency(terms, *code)) for code in codes}


def plan(target):
    coarse = [(code, fine) for code in (0, 1, 2, 4, 8, 16, 32, 63) for fine in (0, 127)]
    fine = [(target, code) for code in (0, 1, 2, 4, 8, 16, 32, 64, 127)]
    return coarse + fine


# ------------------------------------------------------------------ band fit

def test_fit_recovers_every_code():
    measured = table(TERMS, plan(27))
    terms = model.fit_bands(measured)
    held = table(TERMS, [(26, 96), (28, 32), (48, 127), (45, 64)])
    worst, _ = model.fit_error(terms, held)
    assert worst < 1e3


def test_fit_recovers_the_bend():
    measured = table(TERMS, plan(27))
    flat = model.fit_bands(measured)
    assert flat[1] == pytest.approx(TERMS[1], rel=1e-3)


def test_fine_span_falling_with_the_coarse_code_keeps_binary_weights():
    binary = TERMS.copy()
    binary[8:15] = -6.0e-5 * 2.0 ** np.arange(7)
    binary[15] = -1.24
    terms = model.fit_bands(table(binary, plan(27)))
    assert terms[15] == pytest.approx(-1.24, rel=1e-3)
    assert terms[8:15] / terms[14] == pytest.approx(2.0 ** np.arange(7) / 64, rel=1e-3)


def test_fine_part_scales_with_the_coarse_part():
    span_low = model.fit_frequency(TERMS, 0, 127) - model.fit_frequency(TERMS, 0, 0)
    flat = TERMS.copy()
    flat[15] = 0.0
    assert span_low == pytest.approx(model.fit_frequency(flat, 0, 127) - model.fit_frequency(flat, 0, 0))
    shrunk = model.fit_frequency(TERMS, 63, 127) - model.fit_frequency(TERMS, 63, 0)
    kept = model.fit_frequency(flat, 63, 127) - model.fit_frequency(flat, 63, 0)
    assert shrunk < 0.9 * kept


def test_wrong_bit_weight_shows():
    measured = table(TERMS, plan(27))
    wrong = TERMS.copy()
    wrong[7] *= 2
    held = table(TERMS, [(32, 64), (48, 127)])
    worst, code = model.fit_error(wrong, held)
    assert worst > 50e6
    assert code[0] >= 32


@pytest.mark.parametrize("first, second", [((10, 5), (40, 100)), ((40, 100), (10, 5))])
def test_worst_code_in_either_order(first, second):
    terms = TERMS
    measured = {first: model.fit_frequency(terms, *first) + 1e6, second: model.fit_frequency(terms, *second) - 3e6}
    worst, code = model.fit_error(terms, measured)
    assert code == second
    assert worst == pytest.approx(3e6, rel=1e-6)


def test_binary_fine_fit_from_coarse_runs():
    measured = table(TERMS, plan(27)[:16])
    terms = model.fit_bands(measured, binary_fine=True)
    coarse, step = model.target_band(terms)
    assert coarse == model.target_band(TERMS)[0]
    assert 5e6 < step < 20e6


def test_target_band_and_its_step():
    coarse, step = model.target_band(TERMS)
    middle = [model.fit_frequency(TERMS, code, 64) for code in range(64)]
    assert coarse == int(np.argmin(np.abs(np.array(middle) - 4e9)))
    assert step == pytest.approx(abs(middle[coarse + 1] - middle[coarse - 1]) / 2, rel=0.05)


def test_band_at_the_edge_raises():
    shifted = TERMS.copy()
    shifted[0] -= 0.3
    with pytest.raises(model.BenchError, match="edge"):
        model.target_band(shifted)


def test_too_few_codes_raise():
    with pytest.raises(model.BenchError, match="too few"):
        model.fit_bands(table(TERMS, plan(27)[:10]))


def test_unset_bit_raises():
    codes = [code for code in plan(27) if not code[1] & 8] + [(coarse, 0) for coarse in (3, 5, 9, 17)]
    with pytest.raises(model.BenchError, match="every bit"):
        model.fit_bands(table(TERMS, codes))


def test_garbled_frequency_raises():
    measured = table(TERMS, plan(27))
    measured[(4, 0)] = float("nan")
    with pytest.raises(model.BenchError, match="positive"):
        model.fit_bands(measured)


def test_no_held_codes_raise():
    with pytest.raises(model.BenchError):
        model.fit_error(TERMS, {})


# ------------------------------------------------------------------ kicks

def test_kick_plan_covers_the_cycle_and_pairs():
    period = 250e-12
    times, charges = model.kick_plan(period)
    phases = ((times - model.START) / period) % 1
    regular = np.sort(phases[:model.KICKS])
    assert np.max(np.diff(np.append(regular, regular[0] + 1))) < 0.125
    assert np.all(np.diff(times) >= model.KICK_SPACING * period - period)
    for index, phase in enumerate(model.LINEAR_PHASES):
        single, double = model.KICKS + 2 * index, model.KICKS + 2 * index + 1
        assert phases[single] == pytest.approx(phase, abs=1e-9)
        assert phases[double] == pytest.approx(phase, abs=1e-9)
        assert charges[double] == pytest.approx(2 * charges[single])


def test_kick_source_carries_the_charge():
    line = model.kick_source([1e-9, 2e-9], [10e-15, 20e-15])
    numbers = re.findall(r"([-\d.e+]+) \{kick\*([-\d.e+]+)\}", line)
    peaks = [float(peak) for _, peak in numbers]
    assert [peak * model.KICK_WIDTH / 2 for peak in peaks] == pytest.approx([10e-15, 20e-15])


# ------------------------------------------------------------------ stage sums

def test_stage_sum_weights_each_count():
    jitter = {"a": (3e-15, 1.0), "b": (4e-15, 4.0)}
    assert model.combined(jitter, ["a", "b"]) == pytest.approx(np.sqrt(9 + 64) * 1e-15)
    assert model.combined(jitter, ["a"]) == pytest.approx(3e-15)


def test_missing_stage_raises():
    with pytest.raises(KeyError):
        model.combined({"a": (1e-15, 1.0)}, ["a", "b"])


def test_edge_deck_holds_every_stage():
    deck = model.edge_deck("* header\n", "tdc_noise", model.TDC_STAGES, 0.6, 3e-9, ["v(ref)"])
    for stage in model.TDC_STAGES:
        assert f"wrdata noise_{stage.name}.txt" in deck
        assert f"meas dc trip_{stage.name} " in deck
    assert deck.count("= 1e-3") == deck.count("= 1e12")


# ------------------------------------------------------------------ worst cold start

def start(lock, bandwidth, peaking):
    return {"lock_time_us": lock}, {"bandwidth_mhz": bandwidth, "peaking_db": peaking}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_start_in_either_order(order):
    starts = [start(40.0, 1.30, 0.9), start(48.0, 1.00, 1.2), start(42.0, 0.75, 1.0)][::order]
    slowest, bandwidth, peaking = model.worst_starts(starts)
    assert slowest["lock_time_us"] == 48.0
    assert bandwidth["bandwidth_mhz"] == 0.75
    assert peaking["peaking_db"] == 1.2


def test_no_starts_raise():
    with pytest.raises(model.BenchError):
        model.worst_starts([])


# ------------------------------------------------------------------ fine weights in the target band

def test_fine_weights_are_the_single_bit_steps():
    steps = 118e3 * 2.0 ** np.arange(7)
    steps[6] -= 60e3
    measured = {(28, 0): 3.99e9, (27, 0): 4.0e9}
    measured |= {(28, 1 << bit): 3.99e9 + steps[bit] for bit in range(7)}
    assert model.fine_weights(measured, 28) == pytest.approx(steps)


def test_fine_weights_need_every_single_bit():
    measured = {(28, 0): 3.99e9} | {(28, 1 << bit): 3.99e9 + 1e5 * 2**bit for bit in range(6)}
    with pytest.raises(model.BenchError, match="fine 64"):
        model.fine_weights(measured, 28)


def test_fine_weights_refuse_a_falling_bit():
    measured = {(28, 0): 3.99e9} | {(28, 1 << bit): 3.99e9 + 1e5 * 2**bit for bit in range(7)}
    measured[28, 4] = 3.98e9
    with pytest.raises(model.BenchError, match="does not raise"):
        model.fine_weights(measured, 28)


def test_figure_of_merit_known_answer():
    assert model.figure_of_merit(-119.2, 4e9, 1e6, 12.5e-3) == pytest.approx(-180.272, abs=0.002)
    assert model.figure_of_merit(-119.2, 4e9, 1e6, 25e-3) == pytest.approx(-177.262, abs=0.002)


@pytest.mark.parametrize("args", [(float("nan"), 4e9, 1e6, 1e-2), (-120.0, 4e9, 1e6, 0.0), (-120.0, 0.0, 1e6, 1e-2)])
def test_figure_of_merit_refuses_bad_input(args):
    with pytest.raises(model.BenchError):
        model.figure_of_merit(*args)
