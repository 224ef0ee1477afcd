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

def fake_runs(monkeypatch, terms):
    """dco.band_runs replaced by the fit's own frequencies, one list of runs a session."""
    sessions = []

    def runs(corner, folder, asked, temp=None):
        asked = list(asked)
        sessions.append(asked)
        return table(terms, asked)

    monkeypatch.setattr(model.dco, "band_runs", runs)
    return sessions


def test_band_table_at_another_temperature_runs_the_same_codes_in_one_session(monkeypatch, tmp_path):
    sessions = fake_runs(monkeypatch, TERMS)
    first = model.band_table("tt", tmp_path)
    assert len(sessions) == 2
    codes = sorted(run for runs in sessions for run in runs)

    sessions.clear()
    again = model.band_table("tt", tmp_path, 125.0, tag="_+125", fine_coarse=first["fine_coarse"])
    assert len(sessions) == 1
    assert sorted(sessions[0]) == codes
    assert again["coarse"] == first["coarse"]
    assert again["runs"] == first["runs"]
    assert np.allclose(again["terms"], first["terms"])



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


class SineIsf:
    """Single-kick phase step per charge, sin(phase), in rad per coulomb."""

    def __call__(self, phases):
        return np.sin(np.asarray(phases, dtype=float))


def linearity_kicks(pairs, gain=2.0):
    """Phases and steps of the regular kicks and of the pairs [(single phase, double phase)]."""
    phases = list(np.linspace(0, 2 * np.pi, model.KICKS, endpoint=False))
    steps = [np.sin(phase) * 10e-15 for phase in phases]
    for single, double in pairs:
        phases += [single, double]
        steps += [np.sin(single) * 10e-15, gain * np.sin(double) * 10e-15]
    return np.array(phases), np.array(steps)


def test_linearity_takes_each_kick_at_its_own_phase():
    # on the steep side of the ISF the double kick lands 0.004 cycle later
    steep = 0.2
    phases, steps = linearity_kicks([(steep, steep + 2 * np.pi * 0.004), (1.6, 1.6)])
    assert not 1.9 <= steps[model.KICKS + 1] / steps[model.KICKS] <= 2.1
    assert model.kick_linearity(phases, steps, SineIsf()) == pytest.approx(2.0, rel=1e-9)


def test_linearity_shows_a_compressed_double_kick():
    phases, steps = linearity_kicks([(0.2, 0.21), (1.6, 1.61)], gain=1.8)
    assert model.kick_linearity(phases, steps, SineIsf()) == pytest.approx(1.8, rel=1e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_linearity_judges_the_pair_with_the_larger_step(order):
    pairs = [(0.2, 0.2), (1.6, 1.6)]
    phases, steps = linearity_kicks(pairs[::-1] if order else pairs)
    large = model.KICKS + 2 * (0 if order else 1)
    steps[large + 1] *= 0.9         # only the pair at 1.6 rad is compressed
    assert model.kick_linearity(phases, steps, SineIsf()) == pytest.approx(1.8, rel=1e-9)


def test_linearity_across_a_zero_of_the_isf_raises():
    phases, steps = linearity_kicks([(np.pi - 0.001, np.pi + 0.001), (np.pi, np.pi)])
    steps[model.KICKS + 2:] = 0
    with pytest.raises(model.BenchError):
        model.kick_linearity(phases, steps, SineIsf())


def test_linearity_with_a_garbled_step_raises():
    phases, steps = linearity_kicks([(0.2, 0.2), (1.6, 1.6)])
    steps[model.KICKS + 3] = np.nan
    with pytest.raises(model.BenchError):
        model.kick_linearity(phases, steps, SineIsf())


def test_linearity_with_a_missing_kick_raises():
    phases, steps = linearity_kicks([(0.2, 0.2), (1.6, 1.6)])
    with pytest.raises(model.BenchError):
        model.kick_linearity(phases[:-1], steps[:-1], SineIsf())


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


# ------------------------------------------------------------------ lock time over seeds

def cold(seed, lock, attempts=0, cal_fail=False):
    return {"seed": seed, "lock_time_us": lock, "attempts": attempts, "cal_fail": cal_fail}


@pytest.mark.parametrize("order", [1, -1])
def test_seed_summary_in_either_order(order):
    starts = [cold(1, 40.0), cold(2, 61.5, attempts=1), cold(3, 44.0), cold(4, 50.0, attempts=2)][::order]
    summary = model.seed_summary(starts, 125e6, 12500)
    assert summary["worst_us"] == 61.5 and summary["worst_seed"] == 2
    assert summary["median_us"] == 47.0
    assert summary["retried_share"] == 0.5 and summary["retried"] == 2
    assert summary["unlocked"] == []


def test_unlocked_start_counts_past_the_limit():
    starts = [cold(1, 40.0), cold(2, None, attempts=3), cold(3, 45.0, cal_fail=True)]
    summary = model.seed_summary(starts, 125e6, 12500)
    assert summary["worst_us"] == pytest.approx(12501 / 125)
    assert summary["median_us"] == pytest.approx(12501 / 125)
    assert summary["unlocked"] == [2, 3]


def test_seed_summary_refuses_a_missing_field():
    with pytest.raises(model.BenchError):
        model.seed_summary([], 125e6, 12500)
    with pytest.raises(model.BenchError):
        model.seed_summary([{"seed": 1, "lock_time_us": 40.0}], 125e6, 12500)


def test_sixteen_seeds_at_least():
    assert len(set(model.SEEDS)) >= 16


def test_cold_starts_share_one_process_in_seed_order(tmp_path, monkeypatch):
    from khuren import cosim

    calls = []

    def starts(params, seeds, folder=None):
        calls.append((list(seeds), folder))
        return [cold(seed, 40.0 + seed) for seed in seeds]

    monkeypatch.setattr(cosim, "cold_starts", starts)
    results = model.cold_starts(None, (5, 2, 9), tmp_path)
    assert [result["seed"] for result in results] == [5, 2, 9]
    assert calls == [([5, 2, 9], tmp_path / "cold_starts")]


@pytest.mark.parametrize("count", [0, -3, 2.5, True])
def test_lock_seeds_refuse_a_bad_count(tmp_path, count):
    with pytest.raises(model.BenchError):
        model.lock_seeds(tmp_path / "parameters.json", count, tmp_path)


def test_lock_seeds_need_the_parameters(tmp_path):
    from khuren.model.parameters import ParameterError
    with pytest.raises(ParameterError):
        model.lock_seeds(tmp_path / "nokit.json", 4, tmp_path)


def test_cold_starts_run_with_one_blas_thread(tmp_path, monkeypatch):
    monkeypatch.setenv("OPENBLAS_NUM_THREADS", "8")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert model.main(["--lock-seeds", "0", "--parameters", str(tmp_path / "parameters.json")]) == 1
    assert model.os.environ["OPENBLAS_NUM_THREADS"] == "1"


def test_digest_known_answer_and_order(tmp_path):
    first, second = tmp_path / "a.sv", tmp_path / "b.sv"
    first.write_text("abc")
    second.write_text("def")
    assert model.digest([first]) == "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad"
    whole = tmp_path / "whole.sv"
    whole.write_text("abcdef")
    assert model.digest([first, second]) == model.digest([whole])
    assert model.digest([first, second]) != model.digest([second, first])


def rtl_folder(tmp_path):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    for name in ("khuren_pkg.sv", "khuren_logic.sv", "sequencer.sv"):
        (rtl / name).write_text(f"// {name}\n")
    return rtl


def test_rtl_digest_follows_an_edit_and_needs_the_top(tmp_path):
    from khuren.cosim.sources import ToolError
    rtl = rtl_folder(tmp_path)
    before = model.rtl_digest(rtl)
    (rtl / "sequencer.sv").write_text("// sequencer.sv, edited\n")
    assert model.rtl_digest(rtl) != before
    (rtl / "khuren_logic.sv").unlink()
    with pytest.raises(ToolError):
        model.rtl_digest(rtl)


def test_lock_seeds_fail_when_the_rtl_changes_during_the_sweep(tmp_path, monkeypatch):
    from pathlib import Path

    rtl = rtl_folder(tmp_path)
    parameters = Path(__file__).parent / "cases" / "parameters_slow_example.json"

    def starts(params, seeds, folder, jobs=1, edit=False):
        if edit:
            (rtl / "sequencer.sv").write_text("// sequencer.sv, edited\n")
        return [cold(seed, 40.0 + seed) for seed in seeds]

    monkeypatch.setattr(model, "cold_starts", starts)
    text = model.lock_seeds(parameters, 3, tmp_path, rtl=rtl)
    assert "lock_time_worst_us = 43.000" in text and "lock_time_worst_seed = 3" in text
    assert f"rtl sha256 {model.rtl_digest(rtl)}" in text

    monkeypatch.setattr(model, "cold_starts", lambda *args, **kwargs: starts(*args, edit=True))
    with pytest.raises(model.BenchError):
        model.lock_seeds(parameters, 3, tmp_path, rtl=rtl)
    assert "the rtl changed during the sweep" in (tmp_path / "lock_seeds.txt").read_text()


# ------------------------------------------------------------------ temperature ramp

def test_ramp_parameters_hold_the_assumed_drift_in_every_band():
    from pathlib import Path

    from khuren.model.parameters import Parameters
    example = Parameters.from_json(Path(__file__).parent / "cases" / "parameters_slow_example.json")
    params = Parameters.from_dict({**example.to_dict(), "temp_coefficient": [-28e3] * 64})
    ramped = model.ramp_parameters(params, -120e3)
    assert np.all(ramped.temp_coefficient == -120e3)
    assert ramped.frequency(23, 64, temp=params.temperature + 10) - ramped.frequency(23, 64) == pytest.approx(-1.2e6)
    assert "assumed" in ramped.sources["temp_coefficient"]
    assert np.all(params.temp_coefficient == -28e3)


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
