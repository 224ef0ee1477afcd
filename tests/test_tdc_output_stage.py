# ==============================================================================
# test_tdc_output_stage.py: div source of the TDC sweep
# ==============================================================================
import re

import numpy as np
import pytest

from khuren.benches import tdc as bench

CELL = (bench.ROOT / "circuits" / "tspc_div8.sp").read_text()
LATCH = {"xp5a", "xp5k", "xn5a", "xp5b", "xp5l", "xn5b", "xp5i", "xn5i", "xwout"}


def devices(stage):
    return [line.split()[0] for line in stage.splitlines()[1:-1]]


def crossings(points, level, falling):
    """Times where a PWL line crosses level in one direction."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 > level > v1) if falling else (v0 < level < v1):
            found.append(t0 + (level - v0) / (v1 - v0) * (t1 - t0))
    return np.array(found)


def points(line):
    values = [float(word) for word in re.search(r"pwl\((.*)\)", line).group(1).split()]
    return list(zip(values[::2], values[1::2]))


def level_at(pwl, time):
    times, values = zip(*pwl)
    return np.interp(time, times, values)


# ------------------------------------------------------------------ stage cut from the cell

def test_stage_holds_the_output_latch_alone():
    stage = bench.output_stage(CELL)
    assert stage.splitlines()[0] == ".subckt tdc_div_output clk j3 out vdd vss"
    assert stage.splitlines()[-1] == ".ends tdc_div_output"
    assert set(devices(stage)) == LATCH
    assert "as=1.36p" in stage


def test_stage_follows_a_resized_device():
    resized = CELL.replace("xp5i   out   q5    vdd   vdd sg13_lv_pmos w=4u", "xp5i   out   q5    vdd   vdd sg13_lv_pmos w=8u")
    assert resized != CELL
    line = next(line for line in bench.output_stage(resized).splitlines() if line.startswith("xp5i"))
    assert " w=8u " in line


@pytest.mark.parametrize("garble", ["missing", "twice", "undriven", "other_input", "no_ends"])
def test_stage_refuses_a_garbled_cell(garble):
    text = CELL
    if garble == "missing":
        text = text.replace(".subckt tspc_div8 ", ".subckt tspc_div4 ")
    elif garble == "twice":
        text = text + "\n" + CELL
    elif garble == "undriven":
        text = re.sub(r"(?m)^xp5i .*\n\+.*\n", "", text)
        text = re.sub(r"(?m)^xn5i .*\n\+.*\n", "", text)
    elif garble == "other_input":
        text = re.sub(r"(?m)^(xp5a\s+u5\s+)j3", r"\1j2", text)
    elif garble == "no_ends":
        text = text.replace(".ends tspc_div8", "").replace(".ends tspc_div8_flop", "")
    with pytest.raises(RuntimeError):
        bench.output_stage(text)


# ------------------------------------------------------------------ clk and j3 sources

def test_clk_falls_at_each_requested_delay():
    delays = np.array([150e-12, 120e-12, 190e-12])
    period, high, vdd = 1.7e-9, 0.7e-9, 1.2
    clock, j3 = (points(line) for line in bench.divider_sources(delays, period, high, vdd))
    rises = bench.FIRST_EDGE - bench.DIV_LEAD + np.arange(3) * period + delays
    falling = crossings(clock, vdd / 2, falling=True)
    assert falling == pytest.approx(np.column_stack([rises, rises + high]).ravel(), abs=1e-15)

    # j3 low at the edges that raise div, high at those that lower it
    assert np.all(level_at(j3, rises) == 0.0)
    assert np.all(level_at(j3, rises + high) == vdd)
    assert level_at(j3, 0.0) == vdd and level_at(clock, 0.0) == 0.0


def test_later_delay_gives_a_later_clk_edge():
    early, late = ([points(line) for line in bench.divider_sources([delay], 1.7e-9, 0.7e-9, 1.2)][0]
                   for delay in (100e-12, 112e-12))
    shift = crossings(late, 0.6, True) - crossings(early, 0.6, True)
    assert shift == pytest.approx(np.full(2, 12e-12), abs=1e-15)


def test_squeezed_clk_phase_raises():
    with pytest.raises(RuntimeError, match="too short"):
        bench.divider_sources([150e-12, -250e-12], 1.7e-9, 0.7e-9, 1.2)
    with pytest.raises(RuntimeError, match="before time zero"):
        bench.divider_sources([-100e-12], 1.7e-9, 0.7e-9, 1.2)
    with pytest.raises(RuntimeError, match="too short"):
        bench.divider_sources([150e-12], 1.7e-9, 0.55e-9, 1.2)


def test_deck_drives_div_through_the_stage():
    stage = bench.output_stage(CELL)
    deck = bench.sweep_deck("", "", np.full(2, 150e-12), [0, 0], 1.7e-9, 0.7e-9, 8e-12, 1.2, stage)
    assert stage in deck
    assert re.search(r"(?m)^xdivout\s+clk\s+j3\s+div\s+vdd\s+0\s+tdc_div_output$", deck)
    assert re.search(r"(?m)^vclk\s+clk\s+0\s+pwl\(", deck) and re.search(r"(?m)^vj3\s+j3\s+0\s+pwl\(", deck)
    assert not re.search(r"(?m)^(vdiv|rdiv)\s", deck)


# ------------------------------------------------------------------ sweep on a known converter

class Converter(bench.Session):
    """Session whose runs answer from a known transfer instead of ngspice."""

    def __init__(self, edges, early, late, lead=170e-12):
        super().__init__("", CELL, 1.2, "/nonexistent", bench.FAST)
        self.edges, self.early, self.late, self.lead = np.asarray(edges), early, late, lead

    def simulate(self, name, delays, codes, period, high, step_limit):
        lag = np.asarray(delays, dtype=float) - self.lead
        ones = np.searchsorted(self.edges, lag, side="right")
        bits = (1 << ones) - 1 + 256 * (lag < self.early) + 512 * (lag > self.late)
        self.runs.append((name, len(lag) + 1, 0.0))
        edges = np.column_stack([np.full(len(lag), 250.0), np.full(len(lag), 240.0),
                                 (bench.FIRST_EDGE + np.arange(1, len(lag) + 1) * period + lag) * 1e12,
                                 np.ones(len(lag))])
        return lag * 1e12, bits, edges


EDGES_S = 12.3e-12 * (np.arange(1, 9) - 4.5) - 15e-12


@pytest.mark.parametrize("flags", [True, False])
def test_sweep_resolves_every_code_edge(flags):
    converter = Converter(EDGES_S, -71e-12, 40e-12)
    lag, ones, early, late = converter.sweep(converter.lead, flags=flags)
    found = bench.measure.thresholds(lag, ones)
    assert found == pytest.approx(EDGES_S, abs=bench.FAST.resolution / 2)
    if flags:
        assert bench.measure.flag_edge(lag, early, True) == pytest.approx(-71e-12, abs=bench.FAST.flag_resolution / 2)
        assert bench.measure.flag_edge(lag, late, False) == pytest.approx(40e-12, abs=bench.FAST.flag_resolution / 2)
    else:
        assert lag.min() >= -bench.FAST.span - 1e-15


def test_codes_only_sweep_costs_fewer_cycles():
    cycles = {}
    for flags in (True, False):
        converter = Converter(EDGES_S, -71e-12, 40e-12)
        converter.sweep(converter.lead, flags=flags)
        cycles[flags] = sum(count for _, count, _ in converter.runs)
    assert cycles[False] < cycles[True]


def test_stage_taken_from_a_netlist_that_holds_the_cell():
    netlist = "* cells\n.subckt other a b\nr1 a b 1k\n.ends other\n" + CELL.replace("w=4u", "w=6u", 1)
    session = bench.Session("", netlist, 1.2, "/nonexistent", bench.FAST)
    assert session.stage == bench.output_stage(netlist) != bench.output_stage(CELL)
    with pytest.raises(RuntimeError, match="0 definitions of tspc_div8"):
        bench.Session("", "* no divider\n", 1.2, "/nonexistent", bench.FAST)


def test_settling_cycle_limit_is_the_first_clk_edge():
    bench.divider_sources([bench.EARLIEST_SETTLE + 1e-12, -150e-12], 1.7e-9, 0.7e-9, 1.2)
    with pytest.raises(RuntimeError):
        bench.divider_sources([bench.EARLIEST_SETTLE - 1e-12, -150e-12], 1.7e-9, 0.7e-9, 1.2)


def test_dither_lead_keeps_the_first_clk_edge_after_time_zero():
    assert -bench.DITHER_LEAD > bench.EARLIEST_SETTLE
    bench.divider_sources([-bench.DITHER_LEAD] * 8, 1.5e-9, 0.8e-9, 1.2)
