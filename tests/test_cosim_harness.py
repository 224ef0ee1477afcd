# ==============================================================================
# test_cosim_harness.py: harness pieces, reset test and bench tally
# ==============================================================================
import json
import shutil

import numpy as np
import pytest

from khuren.cosim import bench, reset
from khuren.cosim.bands import lc_table, parameters
from khuren.cosim.harness import END_OF_LIST, HarnessError, decode, divider_events, quantize, thermometer
from khuren.cosim.sequence import residual_params, start_values
from khuren.cosim.sources import ROOT
from khuren.model.plant import Plant

CASES = ROOT / "tests" / "cases"


# ------------------------------------------------------------------ bands

def test_lc_table_ends_and_span():
    low, high = lc_table(3.679e9, 4.311e9, 1.46)
    assert high[0] == pytest.approx(4.311e9)
    assert low[63] == pytest.approx(3.679e9)
    assert np.all(np.diff(high) < 0)
    step = high[27] - high[28]
    assert (high[27] - low[27]) / step == pytest.approx(1.46, rel=0.02)


# ------------------------------------------------------------------ bench words

def test_thermometer_and_decode():
    assert thermometer(0) == 0
    assert thermometer(4) == 0x0F
    assert thermometer(8) == 0xFF
    word = 27 | 96 << 6 | 5 << 13 | 1 << 20 | 0xBEEF << 23 | 0b0100 << 40 | 3 << 44
    fields = decode(word)
    assert (fields["coarse"], fields["fine"], fields["dither"]) == (27, 96, 5)
    assert fields["locked"] == 1 and fields["lost_lock"] == 0
    assert fields["reg_rdata"] == 0xBEEF
    assert fields["johnson_at_release"] == 0b0100
    assert fields["illegal"] == 3


def test_quantize_edges_and_flags():
    params = parameters("tt")
    step = 12.15e-12
    assert quantize(params, 0.0) == (4, False, False)
    assert quantize(params, 0.6 * step) == (5, False, False)
    assert quantize(params, -0.6 * step) == (3, False, False)
    assert quantize(params, 5 * step) == (8, False, True)
    assert quantize(params, -5 * step) == (0, True, False)


# ------------------------------------------------------------------ divider replay

def slots(bus):
    values = []
    for index in range(32):
        value = bus >> (16 * index) & 0xFFFF
        if value & 0x3FFF == END_OF_LIST:
            break
        values.append(value)
    return values


def test_divider_events_at_4ghz():
    params = parameters("tt")
    plant = Plant(params, 1, phase_s=0.0)
    coarse = int(np.argmin(np.abs(params.table()[:, 64] - 4e9)))
    releases = []
    shifts = 0
    for cycle in range(8):
        switch = plant.cycle_count * plant.period + plant.delay
        plant.cycle(coarse, 64, 0)
        bus, offsets = divider_events(plant, switch, switch + plant.period, 0.0, switch)
        values = slots(bus)
        latches = [value for value in values if value & 1 << 14]
        rises = [value for value in values if not value & 1 << 14]
        # one rising and one falling 1 GHz edge in turn, eight of each a cycle
        assert abs(len(latches) - len(rises)) <= 1
        assert 7 <= len(rises) <= 9
        assert len(offsets) == len(rises)
        assert all(0 <= value & 0x3FFF <= 8100 for value in values)
        releases += [shifts + index for index, value in enumerate(rises) if value & 1 << 15]
        shifts += len(rises)
    # the release candidate is every eighth shift
    assert len(releases) >= 7
    assert set(np.diff(releases)) == {8}


def test_divider_events_overflow():
    class Fast:
        def edge_times(self, t0, t1, every):
            return np.linspace(t0, t1, 40, endpoint=False)

        def phase_cycles(self, time):
            return 0.0

    with pytest.raises(HarnessError):
        divider_events(Fast(), 0.0, 8e-9, 0.0, 0.0)


# ------------------------------------------------------------------ start values

def test_start_values_and_residual():
    params = parameters("tt")
    assert start_values(params, 5) == start_values(params, 5)
    assert start_values(params, 5) != start_values(params, 6)
    phase, fraction = start_values(params, 5)
    assert abs(phase) < 0.5 / params.f_ref and abs(fraction) <= 0.5
    moved = residual_params(params, 1.0)
    step = params.band_low[27] - params.band_low[28]
    assert moved.frequency(27, 64) - params.frequency(27, 64) == pytest.approx(step, rel=0.05)
    assert params.frequency(27, 64) == parameters("tt").frequency(27, 64)


# ------------------------------------------------------------------ reset test

GOOD_LOG = "unknown bit 14 at cycle 2 (in reset)\nchecked 4128 cycles\nunknown mask " + "0" * 25 + "1" + "0" * 14 + "\n"


def test_reset_parse_known_answer():
    assert reset.parse(GOOD_LOG) == ["dither[1]"]
    assert reset.parse(GOOD_LOG.replace("1" + "0" * 14, "0" * 15)) == []


@pytest.mark.parametrize("log", ["", "checked 4128 cycles\n", GOOD_LOG.replace("0" * 24, "0" * 20),
                                 GOOD_LOG.replace("0" * 24, "x" + "0" * 23), GOOD_LOG + "unknown mask " + "0" * 40 + "\n",
                                 GOOD_LOG.replace("checked 4128 cycles\n", "")])
def test_reset_parse_garbled(log):
    with pytest.raises(reset.ResetError):
        reset.parse(log)


def test_reset_finds_unreset_flops(tmp_path):
    log = reset.simulate(tmp_path, rtl=CASES / "reset_unknown")
    assert reset.parse(log) == ["dither[0]", "dither[1]"]


def test_reset_missing_rtl(tmp_path):
    with pytest.raises(reset.ToolError):
        reset.simulate(tmp_path, rtl=tmp_path)


# ------------------------------------------------------------------ bench tally

def write(folder, name, checks, error=None):
    (folder / f"{name}.json").write_text(json.dumps({"name": name, "checks": checks, "figures": {}, "error": error}))


def test_collect_counts_failed_checks(tmp_path):
    write(tmp_path, "good", [{"label": "a", "passed": True, "detail": ""}])
    write(tmp_path, "bad", [{"label": "a", "passed": False, "detail": "x"}, {"label": "b", "passed": False, "detail": ""}])
    failures, missing, misses = bench.collect(tmp_path, ["good", "bad"])
    assert [label for _, label, _ in failures] == ["a", "b"] and missing == [] and misses == []
    failures, missing, misses = bench.collect(tmp_path, ["bad", "good"])
    assert len(failures) == 2


def test_collect_listed_miss(tmp_path):
    write(tmp_path, "hops", [{"label": "a", "passed": False, "detail": "", "miss": "carry"},
                             {"label": "b", "passed": False, "detail": "", "miss": "other"},
                             {"label": "c", "passed": True, "detail": "", "miss": "carry"}])
    failures, missing, misses = bench.collect(tmp_path, ["hops"], {"carry"})
    assert [label for _, label, _ in failures] == ["b"]
    assert [(label, key) for _, label, _, key in misses] == [("a", "carry")]
    failures, missing, misses = bench.collect(tmp_path, ["hops"])
    assert [label for _, label, _ in failures] == ["a", "b"] and misses == []


def test_pending_keys(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# rows\n\nkhuren:spec:x  a reason\ncarry   light carries\n")
    assert bench.pending_keys(path) == {"khuren:spec:x", "carry"}
    path.write_text("carry\n")
    with pytest.raises(bench.BenchError):
        bench.pending_keys(path)
    with pytest.raises(bench.BenchError):
        bench.pending_keys(tmp_path / "absent")


def test_collect_missing_empty_and_garbled(tmp_path):
    write(tmp_path, "empty", [])
    write(tmp_path, "crashed", [{"label": "case ran to its end", "passed": False, "detail": "boom"}], error="boom")
    (tmp_path / "garbled.json").write_text("{not json")
    failures, missing, misses = bench.collect(tmp_path, ["absent", "empty", "crashed", "garbled"])
    assert len(failures) == 4
    assert set(missing) == {"absent", "crashed", "garbled"}


# ------------------------------------------------------------------ cold starts in one process

def test_cold_starts_in_one_process_match_starts_alone(tmp_path):
    from khuren import cosim
    from khuren.model.parameters import Parameters

    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog is not installed")
    params = Parameters.from_json(CASES / "parameters_slow_example.json")
    together = cosim.cold_starts(params, (3, 1), cycle_limit=1500, folder=tmp_path / "together")
    alone = [cosim.cold_starts(params, (seed,), cycle_limit=1500, folder=tmp_path / f"alone_{seed}")[0]
             for seed in (3, 1)]
    assert together == alone
    assert [result["seed"] for result in together] == [3, 1]


# ------------------------------------------------------------------ divider replay in Icarus

def test_replay_in_icarus(tmp_path):
    import sys

    from khuren.cosim import simulate

    folder = CASES / "replay"
    sys.path.insert(0, str(folder))
    try:
        runner = simulate.build(tmp_path, rtl=folder)
        simulate.run(runner, tmp_path, "replay_checks")
    finally:
        sys.path.remove(str(folder))
    result = json.loads((tmp_path / "results" / "replay.json").read_text())

    # a stopped divider keeps its leaked state, a held one flushes to 0000
    assert result["stopped"] == 0b0100
    assert result["held"] == [0, 0]
    assert result["johnson_at_release"] == 0 and result["illegal"] == 0

    # the output edge is the plant's divided edge, and j steps at DCO/4
    assert result["edges"] >= 60
    assert -1.0 <= result["skew_ps"][0] and result["skew_ps"][1] <= 1.0
    assert result["shifts"][0] >= int(result["dco4_per_cycle"]) and result["shifts"][1] <= int(result["dco4_per_cycle"]) + 1
