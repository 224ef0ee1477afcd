# ==============================================================================
# test_vdd_push.py: pushing by vdd, decks and searches
# ==============================================================================
import json
import re

import numpy as np
import pytest

from khuren.benches import tdc as tdc_bench
from khuren.benches import vdd_push

HEADER = ".temp 27\n.param vdd=1.2\n.param vreg=2.5\n"
DIVIDER = (tdc_bench.ROOT / "circuits" / "tspc_div8.sp").read_text()
EDGES = np.array([-39.05, -27.65, -14.84, -3.10, 8.25, 20.32, 31.51, 45.74]) * 1e-12
DITHER = np.arange(8) * 1.56e-12


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_reference_deck_steps_vdd_but_not_ref_in():
    deck = vdd_push.reference_deck(HEADER, DIVIDER, 1.15, 1.2, [0.0, 5e-12], [0, 3])
    assert re.search(r"(?m)^\.param vdd=1\.15$", deck)
    assert re.search(r"(?m)^vref\s+src\s+0\s+pulse\(0 1\.2 ", deck)
    assert re.search(r"(?m)^vclk .* 1\.15 ", deck) and re.search(r"(?m)^vj3 .* 1\.15 ", deck)
    assert re.search(r"(?m)^xdivout\s+clk\s+j3\s+div\s+vdd\s+0\s+tdc_div_output\s*$", deck)
    assert "meas tran tb when v(buf)=$&half rise=$&k" in deck
    assert 'echo "buffer $&k $&buf_ps"' in deck


def test_reference_deck_without_its_source_fails(tmp_path, monkeypatch):
    garbled = tmp_path / "sweep.sp"
    garbled.write_text(tdc_bench.SWEEP_DECK.read_text().replace("vref    src", "vclock  src"))
    monkeypatch.setattr(tdc_bench, "SWEEP_DECK", garbled)
    with pytest.raises(vdd_push.PushError):
        vdd_push.reference_deck(HEADER, DIVIDER, 1.15, 1.2, [0.0], [0])


def test_header_without_vdd_fails():
    with pytest.raises(ValueError):
        vdd_push.reference_deck(".temp 27\n", DIVIDER, 1.15, 1.2, [0.0], [0])


def test_buffer_times():
    log = "buffer 1 104.45\ncycle 1 -242.3 256 258.0 251.3 409.0 0.999\nbuffer 2 104.5\n"
    assert list(vdd_push.buffer_times(log)) == pytest.approx([104.45e-12, 104.5e-12])
    with pytest.raises(vdd_push.PushError):
        vdd_push.buffer_times("cycle 1 -242.3 256 258.0 251.3 409.0 0.999\n")


def test_slope_over_the_two_levels():
    low, high = vdd_push.levels(1.2)
    assert (low, high) == pytest.approx((1.15, 1.25))
    assert vdd_push.slope(147e-12, 127e-12) == pytest.approx(-200e-12)


# ------------------------------------------------------------------------------
# Threshold search on a made-up TDC
# ------------------------------------------------------------------------------

class Fake(vdd_push.Search):
    """A TDC whose count steps at shifted edges, behind a ref path of known delay."""

    def __init__(self, shift=1.3e-12, ref=251e-12, div=9e-12, broken=False):
        super().__init__("", "", 1.15, 1.2, "/nonexistent", EDGES, DITHER)
        self.shift, self.ref, self.div, self.broken = shift, ref, div, broken

    def simulate(self, name, requested, codes, search=True):
        requested = np.asarray(requested, dtype=float)
        codes = np.array(codes)
        ref = self.ref + DITHER[codes] * 1.1
        lag = requested + self.div - ref
        ones = np.searchsorted(EDGES + self.shift, lag, side="right")
        if self.broken:
            ones = (np.arange(len(lag)) % 2) * 8
        self.runs.append((name, len(requested) + 1, 0.0))
        new = {"requested": requested, "lag": lag, "ones": ones, "code": codes, "ref": ref,
               "buffer": np.full(len(lag), 104e-12), "div": np.full(len(lag), self.div),
               "search": np.full(len(lag), search)}
        for key, values in new.items():
            self.rows[key] = np.concatenate([self.rows[key], values]) if len(self.rows[key]) else values


def test_search_finds_both_thresholds():
    result = Fake().run()
    for found, expected in zip(result["thresholds_s"], EDGES[3:5] + 1.3e-12):
        assert abs(found - expected) <= vdd_push.RESOLUTION / 2
    assert result["centre_s"] == pytest.approx(np.mean(EDGES[3:5]) + 1.3e-12, abs=vdd_push.RESOLUTION / 2)
    assert result["dither_s"] == pytest.approx(251e-12 - 104e-12 + DITHER * 1.1)


def test_search_widens_past_the_first_bracket():
    result = Fake(shift=-9e-12).run()
    assert result["thresholds_s"][0] == pytest.approx(EDGES[3] - 9e-12, abs=vdd_push.RESOLUTION / 2)


def test_search_fails_on_a_count_that_falls_with_lag():
    with pytest.raises(vdd_push.PushError):
        Fake(broken=True).run()


def test_search_fails_when_rounds_run_out(monkeypatch):
    monkeypatch.setattr(vdd_push, "SEARCH_ROUNDS", 1)
    with pytest.raises(vdd_push.PushError):
        Fake().run()


def test_transfer_without_eight_edges_fails(tmp_path):
    with pytest.raises(vdd_push.PushError):
        vdd_push.reference_pushing(HEADER, "", tmp_path, {"edges_s": EDGES[:7], "dither_delays_s": DITHER})


# ------------------------------------------------------------------------------
# Divided edge
# ------------------------------------------------------------------------------

def write_divider(path, launch, latch, vdd=1.2):
    """div2 crossings every 0.5 ns, clk_1g falling after each rising one, and div_clk once."""
    time = np.arange(0, 12e-9, 2e-12)
    div2 = np.sin(2 * np.pi * 1e9 * time)
    phase = (time % 1e-9)
    clock = np.where((phase >= launch) & (phase < launch + 0.5e-9), 0.0, vdd)
    output = np.where((time >= 8e-9 + launch + latch) & (time < 12e-9), vdd, 0.0)
    table = np.column_stack([time, 2.3 + div2 / 4, 2.3 - div2 / 4, clock, output])
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *vdd_push.DIVIDER_VECTORS]) + "\n")
        np.savetxt(handle, table)


def test_divider_delays(tmp_path):
    path = tmp_path / "edges.txt"
    write_divider(path, 0.1e-9, 0.2e-9)
    total, converter, count = vdd_push.divider_delays(path, 1.2)
    assert count == 1
    assert converter == pytest.approx(0.1e-9, abs=3e-12)
    assert total == pytest.approx(0.3e-9, abs=3e-12)


def test_divider_without_an_edge_fails(tmp_path):
    path = tmp_path / "edges.txt"
    write_divider(path, 0.1e-9, 5e-9)
    with pytest.raises(vdd_push.PushError):
        vdd_push.divider_delays(path, 1.2)


def test_missing_divider_table_fails(tmp_path):
    with pytest.raises(ValueError):
        vdd_push.divider_delays(tmp_path / "none.txt", 1.2)


# ------------------------------------------------------------------------------
# Model inputs and curves
# ------------------------------------------------------------------------------

def test_delay_pushing_and_curves(tmp_path):
    found = {"ref_buffer": -8e-12, "dither": -190e-12, "tdc": 29e-12, "divider": -400e-12, "extra": 1.0}
    assert vdd_push.delay_pushing(found) == {"ref_buffer": -8e-12, "dither": -190e-12, "tdc": 29e-12,
                                              "divider": -400e-12}
    with pytest.raises(KeyError):
        vdd_push.delay_pushing({"ref_buffer": -8e-12})
    path = tmp_path / "curves.json"
    frequency = np.array([1e5, 1e6])
    vdd_push.write_curves(path, "tt", (frequency, np.array([1e-13, 2e-13])), (frequency, np.array([1e-12, 3e-12])),
                          "model")
    curves = json.loads(path.read_text())
    assert curves["corner"] == "tt" and curves["vdd"]["jitter_ps_pp"] == pytest.approx([1.0, 3.0])


# ------------------------------------------------------------------------------
# Quiet rail
# ------------------------------------------------------------------------------

def test_reference_deck_on_vddq_keeps_the_codes_on_vdd():
    deck = vdd_push.reference_deck(HEADER, DIVIDER, 1.15, 1.2, [0.0, 5e-12], [0, 3], rail="vddq")
    for cell in ("ref_buffer", "dither", "tdc"):
        assert re.search(rf"(?m)^x\w+\s.*\svddq\s+0\s+{cell}\s*$", deck)
    assert re.search(r"(?m)^vclk .* 1\.2 ", deck) and not re.search(r"(?m)^vclk .* 1\.15 ", deck)
    assert re.search(r"(?m)^vj3 .* 1\.2 ", deck) and not re.search(r"(?m)^vj3 .* 1\.15 ", deck)
    assert re.search(r"(?m)^xdivout\s+clk\s+j3\s+div\s+vddq\s+0\s+tdc_div_output\s*$", deck)
    assert re.search(r"(?m)^vd0 .* 1\.15\)$", deck)
    assert "let half = vecmax(v(vddq)) / 2" in deck and "let full = vecmax(v(vddq))" in deck
    assert re.search(r"(?m)^xvddq\s+vqdda\s+vqref\s+vqreg\s+vqreg\s+0\s+vddq_reg$", deck)
    assert re.search(r"(?m)^vqload\s+vqreg\s+vddq\s+0$", deck)
    assert deck.index("xvddq") < deck.index("\n.control\n")


def test_default_rail_leaves_the_deck_as_it_was():
    deck = vdd_push.reference_deck(HEADER, DIVIDER, 1.15, 1.2, [0.0, 5e-12], [0, 3])
    assert "vddq" not in deck


def test_unknown_rail_fails():
    with pytest.raises(vdd_push.PushError):
        vdd_push.reference_deck(HEADER, DIVIDER, 1.15, 1.2, [0.0], [0], rail="vddx")


def test_quiet_reference_deck_without_its_tdc_fails(tmp_path, monkeypatch):
    garbled = tmp_path / "sweep.sp"
    garbled.write_text(tdc_bench.SWEEP_DECK.read_text().replace("xtdc    ref", "xconv   ref"))
    monkeypatch.setattr(tdc_bench, "SWEEP_DECK", garbled)
    vdd_push.reference_deck(HEADER, DIVIDER, 1.15, 1.2, [0.0], [0])
    with pytest.raises(vdd_push.PushError):
        vdd_push.reference_deck(HEADER, DIVIDER, 1.15, 1.2, [0.0], [0], rail="vddq")


def test_divider_deck_on_vddq(monkeypatch):
    monkeypatch.setattr(vdd_push.spice, "netlist", lambda extracted=True: "* netlist\n")
    deck = vdd_push.divider_deck(HEADER, 1.15, rail="vddq")
    assert re.search(r"(?m)^xc2c\s.*\svdda\s+vddq\s+0\s+cml2cmos\s*$", deck)
    assert re.search(r"(?m)^xdiv8\s.*\svddq\s+0\s+tspc_div8\s*$", deck)
    assert re.search(r"(?m)^vrst\s+rst_n\s+0\s+\{vdd\}", deck)
    assert re.search(r"(?m)^wrdata edges\.txt .* v\(vddq\)$", deck)
    assert "vddq" not in vdd_push.divider_deck(HEADER, 1.15)


def test_dco_deck_on_vddq(monkeypatch):
    text = ("Ven     en_src  0       {vdd}\nVc0     cs0     0       {vdd*cb0}\n"
            "Xbank   tank_p tank_n c0 c1 c2 c3 c4 c5 vdd 0       coarse_bank\n"
            "Xfine   tank_p tank_n f0 f1 f2 f3 f4 f5 f6 vdd 0    fine_array\n.control\ntran 1p 1n\n.endc\n")
    monkeypatch.setattr(vdd_push.dco, "pushing_deck", lambda header, coarse, fine, regulated=True: text)
    deck = vdd_push.dco_deck(HEADER, (28, 64), rail="vddq")
    assert "c5 vddq 0       coarse_bank" in deck and "f6 vddq 0    fine_array" in deck
    assert re.search(r"(?m)^Ven\s+en_src\s+vddq\s+0$", deck)
    assert "Vc0     cs0     0       {vdd*cb0}" in deck
    assert vdd_push.dco_deck(HEADER, (28, 64)) == text
    monkeypatch.setattr(vdd_push.dco, "pushing_deck", lambda header, coarse, fine, regulated=True:
                        text.replace("Xfine", "Xother"))
    with pytest.raises(vdd_push.PushError):
        vdd_push.dco_deck(HEADER, (28, 64), rail="vddq")


def write_rail(path, level):
    time = np.arange(0, 1e-9, 1e-11)
    with open(path, "w") as handle:
        handle.write("time v(vddq)\n")
        np.savetxt(handle, np.column_stack([time, np.full(time.size, level)]))


def test_rail_level(tmp_path):
    path = tmp_path / "edges.txt"
    write_rail(path, 1.198)
    assert vdd_push.rail_level(path) == pytest.approx(1.198)
    write_rail(path, 0.4)
    with pytest.raises(vdd_push.PushError):
        vdd_push.rail_level(path)


def test_rail_prime_from_the_calibration_log():
    log = "rail_mean           =  -1.064137e-03 from=  2.100000e-09 to=  8.900000e-09\n"
    assert vdd_push.rail_prime(log) == pytest.approx(1.064137e-3)
    with pytest.raises(vdd_push.PushError):
        vdd_push.rail_prime("rail_op = -9.4e-05\n")
    with pytest.raises(vdd_push.PushError):
        vdd_push.rail_prime("rail_mean = 2e-04 from= 0 to= 1e-09\n")


def test_quiet_supply_needs_a_control_block_and_a_finite_prime():
    deck = "* deck\nr1 a 0 1\n.control\ntran 1p 1n\n.endc\n"
    primed = vdd_push.with_quiet_supply(deck, 1e-3)
    assert "iprime  vqreg   0       pwl(0 0.001 1p 0)" in primed
    assert "bhold   0       vqreg   i = (time < 1e-12) ? i(vqload) : 0" in primed
    assert primed.index("iprime") < primed.index(".control")
    ideal = vdd_push.with_ideal_rail(deck, 1e-10, 9e-10)
    assert "tran 1p 1n\nmeas tran rail_mean avg i(vqideal) from=1e-10 to=9e-10\n" in ideal
    with pytest.raises(vdd_push.PushError):
        vdd_push.with_quiet_supply(deck, -1e-3)
    with pytest.raises(vdd_push.PushError):
        vdd_push.with_quiet_supply(deck, float("nan"))
    with pytest.raises(vdd_push.PushError):
        vdd_push.with_quiet_supply("* deck\nr1 a 0 1\n", 0.0)
    with pytest.raises(vdd_push.PushError):
        vdd_push.with_ideal_rail("* deck\n.control\nop\n.endc\n", 1e-10, 9e-10)


def test_ideal_rail_ignores_the_prime():
    deck = vdd_push.reference_deck(HEADER, DIVIDER, 1.15, 1.2, [0.0, 5e-12], [0, 3], rail="vddq_ideal",
                                   prime=1e-3)
    assert "vqideal vddq" in deck and "xvddq" not in deck and "iprime" not in deck


def test_seconds():
    assert vdd_push.seconds("3.5n") == pytest.approx(3.5e-9)
    assert vdd_push.seconds("5p") == pytest.approx(5e-12)
    with pytest.raises(vdd_push.PushError):
        vdd_push.seconds("5ps")
