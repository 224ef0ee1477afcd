#!/usr/bin/env python3
# ==============================================================================
# vdd_push.py: delay and frequency pushing by the 1.2 V supply
# ==============================================================================
import argparse
import json
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from khuren import spice
from khuren.benches import dco
from khuren.benches import tdc as tdc_bench
from khuren.measure.edges import MeasurementError, crossings
from khuren.measure.frequency import frequency
from khuren.measure.waves import read_wrdata

# vdd is held at the corner's own level plus and minus STEP, one transient a
# level. Every pushing is the slope between the two levels.
STEP = 0.05                                   # V
PLAN = tdc_bench.FAST
THRESHOLDS = (4, 5)                           # counts that bound code 4
BRACKET = 4e-12                               # first search either side of the nominal threshold
RESOLUTION = 1.2e-12                          # bracket of each threshold at the end
SEARCH_ROUNDS = 6
FIRST_CYCLES = 4                              # per threshold in the first search round
LATER_CYCLES = 2                              # per threshold in each later round
DITHER_CODES = 8

DIVIDER_DECK = spice.ROOT / "benches" / "model" / "divider_noise.sp"
DIVIDER_STOP = 12e-9
DIVIDER_SETTLE = 4e-9
DIVIDER_STEP = 4e-12


class PushError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Quiet rail
# ------------------------------------------------------------------------------
# With rail vddq every cell that times an edge or tunes the tank runs from the
# vddq regulator on an ideal vdda and vref, and with vddq_ideal from an ideal
# 1.2 V source. vdd then reaches those cells only through the logic-side
# levels of their code and reset inputs, and every threshold that times an
# edge is taken at half of vddq.
#
RAILS = ("vdd", "vddq", "vddq_ideal")
QUIET_LEVEL = 1.2                             # V, vref of the vddq regulator
QUIET_SUPPLY = ["* quiet rail", "vqdda   vqdda   0       {vreg}", f"vqref   vqref   0       {QUIET_LEVEL:g}",
                "xvddq   vqdda   vqref   vqreg   vqreg   0       vddq_reg",
                "vqload  vqreg   vddq    0"]


def check_rail(rail):
    if rail not in RAILS:
        raise PushError(f"no rail named {rail!r}, only {', '.join(RAILS)}")
    return rail


def rewrite(deck, moves):
    """Each pattern replaced exactly once."""
    for pattern, replacement in moves:
        deck, count = re.subn(pattern, replacement, deck)
        if count != 1:
            raise PushError(f"the deck holds {count} lines matching {pattern}, not one")
    return deck


# The regulator's loop settles in about 0.1 us, while a deck runs for a few
# tens of ns from an operating point, so the pass device keeps the current it
# had there. The cells draw a different current at the operating point than
# on average, and Newton can leave a TDC latch drawing 0.1 mA more or less,
# which drifted vddq by up to 7 mV within a run. A calibration run on an
# ideal vddq therefore finds the mean current of the run. At the operating
# point only, a sink draws that current from the regulator and a source in
# its place feeds the cells, so the pass device starts at the mean.

def with_quiet_supply(deck, prime=0.0):
    """The vddq regulator started at prime (A), its ideal supplies, placed ahead of the first control block."""
    head, mark, tail = deck.partition("\n.control\n")
    if not mark:
        raise PushError("the deck holds no control block")
    if not np.isfinite(prime) or prime < 0:
        raise PushError(f"the starting current of vddq is {prime!r}")
    lines = QUIET_SUPPLY + [f"iprime  vqreg   0       pwl(0 {prime:.6g} 1p 0)",
                            "bhold   0       vqreg   i = (time < 1e-12) ? i(vqload) : 0"]
    return head + "\n" + "\n".join(lines) + mark + tail


def with_ideal_rail(deck, start, stop):
    """vddq from an ideal source, with its mean current from start to stop."""
    head, mark, tail = deck.partition("\n.control\n")
    if not mark:
        raise PushError("the deck holds no control block")
    measures = [f"meas tran rail_mean avg i(vqideal) from={start:.6g} to={stop:.6g}"]
    tail, count = re.subn(r"(?m)^(run|tran .*)$", lambda match: "\n".join([match.group(1), *measures]), tail,
                          count=1)
    if count != 1:
        raise PushError("the deck's control block starts no transient")
    return head + f"\n* quiet rail, ideal\nvqideal vddq    0       {QUIET_LEVEL:g}" + mark + tail


def rail_prime(log):
    """Mean current (A) that the run draws from vddq."""
    values = spice.values(log)
    if "rail_mean" not in values:
        raise PushError("the calibration run printed no rail_mean")
    current = -values["rail_mean"]
    if not current > 0:
        raise PushError(f"the cells draw {current!r} A from vddq in the calibration run")
    return current


def quiet_deck(deck, rail, prime, window):
    """A deck already on vddq: on the regulator primed with prime, or on the ideal rail with vddq_ideal or prime None."""
    if rail == "vddq_ideal" or prime is None:
        return with_ideal_rail(deck, *window)
    return with_quiet_supply(deck, prime)


def levels(nominal):
    return (nominal - STEP, nominal + STEP)


def slope(low, high):
    return (high - low) / (2 * STEP)


# ------------------------------------------------------------------------------
# Reference path and TDC decision
# ------------------------------------------------------------------------------

REFERENCE_FIRST = 0.4e-9                      # first window of the sweep deck
REFERENCE_CALIBRATION = 4                     # cycles of the rail's calibration run
REFERENCE_MOVES = [(r"(?m)^(xbuf\s+in\s+buf\s+)vddb(\s+0\s+ref_buffer\s*)$", r"\1vddq\2"),
                   (r"(?m)^(xdither\s+buf\s+ref\s+d0\s+d1\s+d2\s+)vdd(\s+0\s+dither\s*)$", r"\1vddq\2"),
                   (r"(?m)^(xtdc\s+ref\s+div(?:\s+q\d){8}\s+early\s+late\s+)vdd(\s+0\s+tdc\s*)$", r"\1vddq\2"),
                   (r"(?m)^let half = vecmax\(v\(vdd\)\) / 2$", "let half = vecmax(v(vddq)) / 2"),
                   (r"(?m)^let full = vecmax\(v\(vdd\)\)$", "let full = vecmax(v(vddq))")]
DIVIDER_MOVE = r"(?m)^(xdivout\s+clk\s+j3\s+div\s+)vdd(\s+0\s+tdc_div_output\s*)$"


def reference_deck(header, netlist, vdd, nominal, delays, codes, rail="vdd", prime=0.0):
    """The tdc bench's sweep deck on a vdd of its own, ref_in at the corner's level, and the ref_buffer edge."""
    deck = tdc_bench.sweep_deck(dco.with_parameter(header, "vdd", vdd), netlist, delays, codes, PLAN.period,
                                PLAN.high, PLAN.step_limit, vdd, tdc_bench.divider_stage(netlist))
    if check_rail(rail) != "vdd":
        # div comes from tspc_div8's latch on vddq, while the dither codes keep the logic's vdd
        clock, j3 = tdc_bench.divider_sources(delays, PLAN.period, PLAN.high, QUIET_LEVEL)
        deck = rewrite(deck, REFERENCE_MOVES + [(r"(?m)^vclk .*$", lambda match: clock),
                                                (r"(?m)^vj3 .*$", lambda match: j3),
                                                (DIVIDER_MOVE, r"\1vddq\2")])
        first = REFERENCE_FIRST + PLAN.period
        deck = quiet_deck(deck, rail, prime, (first, REFERENCE_FIRST + len(delays) * PLAN.period))

    # ref_in comes from the board, so its swing does not follow vdd
    deck, count = re.subn(r"(?m)^(vref\s+src\s+0\s+pulse\(0 )\{vdd\}", lambda match: f"{match.group(1)}{nominal:g}",
                          deck)
    if count != 1:
        raise PushError(f"the sweep deck holds {count} ref_in sources, not one")

    # ref_buffer output crossing of every cycle, after the div crossing
    buffer = ["  meas tran tb when v(buf)=$&half rise=$&k", "  let buf_ps = (tb - w0) * 1e12",
              '  echo "buffer $&k $&buf_ps"']
    deck, count = re.subn(r"(?m)^(\s*meas tran td when v\(div\)=\$&half rise=\$&k\s*)$",
                          lambda match: match.group(1) + "\n" + "\n".join(buffer), deck)
    if count != 1:
        raise PushError(f"the sweep deck holds {count} div crossings, not one")
    return deck


def buffer_times(log):
    rows = re.findall(r"(?m)^buffer\s+\d+\s+(\S+)\s*$", log)
    if not rows:
        raise PushError("the deck printed no ref_buffer edge times")
    return np.array(rows, dtype=float) * 1e-12


class Search:
    """Runs at one vdd: the ref path delay at every dither code and the lags where the count reaches 4 and 5."""

    def __init__(self, header, netlist, vdd, nominal, folder, edges, dither_delays, rail="vdd"):
        self.header, self.netlist, self.vdd, self.nominal = header, netlist, vdd, nominal
        self.rail = check_rail(rail)
        self.prime = 0.0
        self.folder, self.edges, self.dither_delays = Path(folder), edges, dither_delays
        self.rows = {name: [] for name in ("requested", "lag", "ones", "code", "ref", "buffer", "div", "search")}
        self.runs = []
        self.next_code = 0

    def simulate(self, name, requested, codes, search=True):
        """One transient after a settling cycle at the first request."""
        delays = np.concatenate([[requested[0]], requested])
        codes = [codes[0], *codes]
        deck = reference_deck(self.header, self.netlist, self.vdd, self.nominal, delays, codes, self.rail,
                              self.prime)
        start = resource.getrusage(resource.RUSAGE_CHILDREN)
        log = spice.run(deck, self.folder, name)
        end = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.runs.append((name, len(delays), end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime))

        lag, bits = tdc_bench.cycles(log)
        timing = tdc_bench.timing(log)
        buffer = buffer_times(log)
        if not len(lag) == len(timing) == len(buffer) == len(delays):
            raise PushError(f"{name}: {len(lag)} cycles printed for {len(delays)} edges")
        if np.any(timing[1:, 3] < 0.95):
            raise PushError(f"{name}: ref_clk has not completed its rise inside the timing window")
        ones, _, _ = tdc_bench.decode(bits[1:])

        # source edges of cycle n sit at FIRST_EDGE + n period, the div one later by its request
        sources = tdc_bench.FIRST_EDGE + np.arange(1, len(delays)) * PLAN.period
        new = {"requested": np.asarray(requested, dtype=float), "lag": lag[1:] * 1e-12, "ones": ones,
               "code": np.array(codes[1:]), "ref": timing[1:, 1] * 1e-12, "buffer": buffer[1:],
               "div": timing[1:, 2] * 1e-12 - sources - np.asarray(requested, dtype=float),
               "search": np.full(len(requested), search)}
        for key, values in new.items():
            self.rows[key] = np.concatenate([self.rows[key], values]) if len(self.rows[key]) else values

    def codes(self, count):
        codes = [(self.next_code + index) % DITHER_CODES for index in range(count)]
        self.next_code += count
        return codes

    def request(self, lags, codes):
        """Source delays that put div at each lag after ref_clk, from the delays seen so far at this vdd."""
        div = float(np.mean(self.rows["div"]))
        ref = []
        for code in codes:
            seen = self.rows["code"] == code
            if np.any(seen):
                ref.append(float(np.mean(self.rows["ref"][seen])))
            else:
                first = self.rows["code"] == self.rows["code"][0]
                base = float(np.mean(self.rows["ref"][first])) - self.dither_delays[self.rows["code"][0]]
                ref.append(base + self.dither_delays[code])
        return np.asarray(lags) - div + np.array(ref)

    def bracket(self, count):
        """Largest lag below count and smallest lag at or above it, either missing as None."""
        search = self.rows["search"]
        lag, ones = self.rows["lag"][search], self.rows["ones"][search]
        below, above = lag[ones < count], lag[ones >= count]
        return (float(below.max()) if below.size else None, float(above.min()) if above.size else None)

    def wanted(self, count, cycles):
        low, high = self.bracket(count)
        nominal = self.edges[count - 1]
        if low is None and high is None:
            return list(nominal + np.linspace(-BRACKET, BRACKET, cycles))
        if low is None:
            return list(high - BRACKET * 2.0 ** np.arange(1, cycles + 1))
        if high is None:
            return list(low + BRACKET * 2.0 ** np.arange(1, cycles + 1))
        if high < low:
            raise PushError(f"at vdd {self.vdd:.3f} V the count reaches {count} at {high * 1e12:.2f} ps but not "
                            f"at {low * 1e12:.2f} ps")
        if high - low <= RESOLUTION:
            return []
        return list(low + (high - low) * np.arange(1, cycles + 1) / (cycles + 1))

    def calibrate(self):
        """Mean current of the reference path on an ideal vddq, over cycles that step through the codes."""
        codes = [index % DITHER_CODES for index in range(REFERENCE_CALIBRATION + 1)]
        deck = reference_deck(self.header, self.netlist, self.vdd, self.nominal,
                              np.zeros(REFERENCE_CALIBRATION + 1), codes, self.rail, prime=None)
        start = resource.getrusage(resource.RUSAGE_CHILDREN)
        log = spice.run(deck, self.folder, "calibrate")
        end = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.runs.append(("calibrate", len(codes), end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime))
        return rail_prime(log)

    def run(self):
        if self.rail == "vddq":
            self.prime = self.calibrate()
        # the probe cycle holds div far ahead, so every arbiter agrees
        self.simulate("probe", [0.0], self.codes(1), search=False)
        for round_ in range(1, SEARCH_ROUNDS + 1):
            cycles = FIRST_CYCLES if round_ == 1 else LATER_CYCLES
            lags = [lag for count in THRESHOLDS for lag in self.wanted(count, cycles)]
            if not lags:
                break
            codes = self.codes(len(lags))
            self.simulate(f"search{round_}", self.request(lags, codes), codes)
        else:
            if any(self.wanted(count, LATER_CYCLES) for count in THRESHOLDS):
                raise PushError(f"at vdd {self.vdd:.3f} V the thresholds are not resolved after {SEARCH_ROUNDS} "
                                "rounds")
        return self.result()

    def result(self):
        thresholds = [float(np.mean(self.bracket(count))) for count in THRESHOLDS]
        code = self.rows["code"]
        missing = [value for value in range(DITHER_CODES) if not np.any(code == value)]
        if missing:
            raise PushError(f"at vdd {self.vdd:.3f} V no cycle ran at dither code {missing[0]}")
        through = self.rows["ref"] - self.rows["buffer"]
        return {"thresholds_s": thresholds, "centre_s": float(np.mean(thresholds)), "prime_a": self.prime,
                "buffer_s": float(np.mean(self.rows["buffer"])),
                "dither_s": np.array([float(np.mean(through[code == value])) for value in range(DITHER_CODES)]),
                "cycles": sum(count for _, count, _ in self.runs), "runs": self.runs}


def reference_pushing(header, netlist, folder, transfer, rail="vdd"):
    """Delay pushing (s/V) of ref_buffer, of the dither at each code and of the TDC centre."""
    nominal = dco.header_parameter(header, "vdd")
    edges = np.asarray(transfer["edges_s"], dtype=float)
    dither_delays = np.asarray(transfer["dither_delays_s"], dtype=float)
    if edges.size != 8 or dither_delays.size != DITHER_CODES:
        raise PushError("the TDC transfer holds no eight code edges and eight dither delays")
    found = [Search(header, netlist, vdd, nominal, Path(folder, f"vdd_{index}"), edges, dither_delays, rail).run()
             for index, vdd in enumerate(levels(nominal))]
    low, high = found
    dither = slope(low["dither_s"], high["dither_s"])
    return {"ref_buffer": slope(low["buffer_s"], high["buffer_s"]), "dither": float(np.mean(dither)),
            "dither_codes": dither, "tdc": slope(low["centre_s"], high["centre_s"]),
            "thresholds": [slope(a, b) for a, b in zip(low["thresholds_s"], high["thresholds_s"])],
            "levels": found}


# ------------------------------------------------------------------------------
# Divided edge
# ------------------------------------------------------------------------------
# cml2cmos turns the second divider's output into clk_1g on vdd, and the
# output latch of tspc_div8 launches div_clk on vdd. The CML stages stay on
# vdda, so the delay from the second divider's crossing to div_clk is the
# part that vdd moves.

DIVIDER_VECTORS = ["v(div2_p)", "v(div2_n)", "v(clk_1g)", "v(div_clk)"]
DIVIDER_MOVES = [(r"(?m)^(xc2c\s+div2_p\s+div2_n\s+clk_1g\s+bias_c2c\s+vdda\s+)vdd(\s+0\s+cml2cmos\s*)$", r"\1vddq\2"),
                 (r"(?m)^(xdiv8\s+clk_1g\s+rst_n\s+div_clk(?:\s+j\d){4}\s+)vdd(\s+0\s+tspc_div8\s*)$", r"\1vddq\2")]


def divider_deck(header, vdd, rail="vdd", prime=0.0):
    title, body = DIVIDER_DECK.read_text().split("\n", 1)
    quiet = check_rail(rail) != "vdd"
    vectors = DIVIDER_VECTORS + (["v(vddq)"] if quiet else [])
    control = ["set wr_singlescale", "set wr_vecnames",
               f"tran {DIVIDER_STEP:g} {DIVIDER_STOP:g} 0 {DIVIDER_STEP:g}",
               f"wrdata edges.txt {' '.join(vectors)}"]
    deck = (f"{title}\n{dco.with_parameter(header, 'vdd', vdd)}{spice.netlist()}{body}\n.control\n"
            + "\n".join(control) + "\n.endc\n.end\n")
    if quiet:
        deck = quiet_deck(rewrite(deck, DIVIDER_MOVES), rail, prime, (DIVIDER_SETTLE, DIVIDER_STOP - DIVIDER_STEP))
    return deck


def rail_level(path):
    """Mean of vddq over a divider run, whose half is the threshold of its CMOS edges."""
    waves = read_wrdata(path, ["v(vddq)"])
    level = float(np.mean(waves["v(vddq)"]))
    if not abs(level - QUIET_LEVEL) < 0.1 * QUIET_LEVEL:
        raise PushError(f"vddq sits at {level:.3f} V in {path}, not near {QUIET_LEVEL:g} V")
    return level


def divider_delays(path, vdd):
    """Delays (s) from the second divider's last crossing to clk_1g falling and to div_clk rising."""
    waves = read_wrdata(path, DIVIDER_VECTORS)
    time = waves["time"]
    inputs = np.sort(np.concatenate([crossings(time, waves["v(div2_p)"] - waves["v(div2_n)"], 0.0, rising=rising)
                                     for rising in (True, False)]))
    clock = crossings(time, waves["v(clk_1g)"], vdd / 2, rising=False)
    outputs = crossings(time, waves["v(div_clk)"], vdd / 2, rising=True)
    outputs = outputs[outputs >= DIVIDER_SETTLE]
    if outputs.size == 0:
        raise PushError(f"no div_clk rise after {DIVIDER_SETTLE * 1e9:g} ns at vdd {vdd:.3f} V")
    total, converter = [], []
    for edge in outputs:
        launched = clock[clock < edge]
        if launched.size == 0:
            raise PushError("a div_clk rise with no clk_1g fall before it")
        before = inputs[inputs < launched[-1]]
        if before.size == 0:
            raise PushError("a clk_1g fall with no divider crossing before it")
        total.append(edge - before[-1])
        converter.append(launched[-1] - before[-1])
    return float(np.mean(total)), float(np.mean(converter)), outputs.size


def divider_pushing(header, folder, rail="vdd"):
    nominal = dco.header_parameter(header, "vdd")
    found, primes = [], []
    for index, vdd in enumerate(levels(nominal)):
        run = Path(folder, f"divider_{index}")
        prime = 0.0
        if rail == "vddq":
            prime = rail_prime(spice.run(divider_deck(header, vdd, rail, prime=None), run, "calibrate"))
        primes.append(prime)
        spice.run(divider_deck(header, vdd, rail, prime), run, "divider")
        swing = vdd if rail == "vdd" else rail_level(run / "edges.txt")
        found.append(divider_delays(run / "edges.txt", swing))
    (low, low_c2c, low_edges), (high, high_c2c, high_edges) = found
    # a quarter of the second divider's half period tells a moved edge from a different one
    if abs(high - low) > 125e-12:
        raise PushError(f"the divided edge moves {abs(high - low) * 1e12:.1f} ps between the vdd levels, "
                        "so the two runs time different edges")
    return {"divider": slope(low, high), "cml2cmos": slope(low_c2c, high_c2c),
            "tspc_div8": slope(low - low_c2c, high - high_c2c), "delay_s": (low + high) / 2,
            "edges": min(low_edges, high_edges), "divider_prime_a": primes}


# ------------------------------------------------------------------------------
# DCO through the bank drivers
# ------------------------------------------------------------------------------
# The fine array's drivers and its gate bias divider sit on vdd, as do the
# coarse bank's gates and the code lines, so the DCO testbench's own vdd is
# stepped with vdda held at vreg.

# On vddq the banks' vdd pins and the level of dco_core's en move to the rail,
# and the code lines keep the logic's vdd.

DCO_MOVES = [(r"(?m)^(Xbank\s+tank_p\s+tank_n(?:\s+c\d){6}\s+)vdd(\s+0\s+coarse_bank\s*)$", r"\1vddq\2"),
             (r"(?m)^(Xfine\s+tank_p\s+tank_n(?:\s+f\d){7}\s+)vdd(\s+0\s+fine_array\s*)$", r"\1vddq\2"),
             (r"(?m)^Ven\s+en_src\s+0\s+\{vdd\}\s*$", "Ven     en_src  vddq    0")]


def seconds(text):
    found = re.fullmatch(r"([0-9.]+(?:[eE][-+]?\d+)?)([munp]?)", str(text).strip())
    if not found:
        raise PushError(f"{text!r} is not a time")
    return float(found.group(1)) * {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}[found.group(2)]


def dco_deck(header, codes, rail="vdd", prime=0.0):
    deck = dco.pushing_deck(header, *codes, regulated=False)
    if check_rail(rail) != "vdd":
        stop = seconds(dco.STOP) - seconds(dco.STEP)
        deck = quiet_deck(rewrite(deck, DCO_MOVES), rail, prime, (dco.SETTLE, stop))
    return deck


def dco_pushing(header, folder, codes, rail="vdd"):
    nominal = dco.header_parameter(header, "vdd")
    found = []
    for index, vdd in enumerate(levels(nominal)):
        run = Path(folder, f"dco_{index}")
        stepped = dco.with_parameter(header, "vdd", vdd)
        prime = 0.0
        if rail == "vddq":
            prime = rail_prime(spice.run(dco_deck(stepped, codes, rail, prime=None), run, "calibrate"))
        spice.run(dco_deck(stepped, codes, rail, prime), run, "pushing")
        waves = read_wrdata(run / "push.txt", [*dco.TANK[:2], "v(vdda)", "i(vcore)"])
        found.append(frequency(waves["time"], waves["v(tank_p)"] - waves["v(tank_n)"], dco.SETTLE))
    return {"hz_per_v": dco.supply_slope(levels(nominal), found), "f_hz": float(np.mean(found))}


# ------------------------------------------------------------------------------
# All blocks
# ------------------------------------------------------------------------------

def cpu():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def measure(corner, folder, codes, transfer, header=None, netlist=None, rail="vdd"):
    """Pushing by vdd of every block the loop sees, at one corner, with the timing cells on vdd or on vddq."""
    header = spice.header(corner) if header is None else header
    netlist = spice.netlist() if netlist is None else netlist
    folder = Path(folder)
    check_rail(rail)
    start = cpu()
    found = reference_pushing(header, netlist, folder, transfer, rail)
    found |= divider_pushing(header, folder, rail)
    found["dco_hz_per_v"] = dco_pushing(header, folder, codes, rail)["hz_per_v"]
    found["codes"] = tuple(codes)
    found["rail"] = rail
    found["step_v"] = STEP
    found["cpu_s"] = cpu() - start
    return found


def delay_pushing(found):
    """The four edge pushings the model takes, by block."""
    return {name: found[name] for name in ("ref_buffer", "dither", "tdc", "divider")}


def summary(found):
    codes = " ".join(f"{value * 1e12:+.1f}" for value in found["dither_codes"])
    cycles = sum(level["cycles"] for level in found["levels"])
    rail = {"vdd": "", "vddq": ", timing cells on vddq", "vddq_ideal": ", timing cells on an ideal vddq"}[
        found.get("rail", "vdd")]
    return (f"delay pushing by vdd (ps/V, +-{found['step_v'] * 1e3:.0f} mV{rail}): ref_buffer {found['ref_buffer'] * 1e12:+.1f}, "
            f"dither {found['dither'] * 1e12:+.1f} (codes 0 to 7: {codes}), TDC centre {found['tdc'] * 1e12:+.1f} "
            f"(count 4 {found['thresholds'][0] * 1e12:+.1f}, count 5 {found['thresholds'][1] * 1e12:+.1f}), "
            f"divided edge {found['divider'] * 1e12:+.1f} (cml2cmos {found['cml2cmos'] * 1e12:+.1f}, tspc_div8 "
            f"{found['tspc_div8'] * 1e12:+.1f}); DCO pushing by vdd at coarse {found['codes'][0]}, fine "
            f"{found['codes'][1]}: {found['dco_hz_per_v'] / 1e6:+.3f} MHz/V; {cycles} TDC cycles, "
            f"{found['cpu_s']:.1f} CPU-s")


def write_curves(path, corner, vin, vdd, source):
    """Both supply jitter curves of one corner, for doc/plots/supply_jitter.py."""
    curves = {"corner": corner, "source": source}
    for name, (frequency, peak_to_peak) in (("vin", vin), ("vdd", vdd)):
        curves[name] = {"frequency_hz": [float(value) for value in frequency],
                        "jitter_ps_pp": [float(value) * 1e12 for value in peak_to_peak]}
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(curves, indent=1) + "\n")


# ------------------------------------------------------------------------------
# Alone
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="pushing by vdd of the blocks the loop sees")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", required=True)
    parser.add_argument("--coarse", type=int, required=True, help="preset band")
    parser.add_argument("--fine", type=int, default=64)
    parser.add_argument("--transfer", help="transfer.json of an earlier run at the same corner, for its nominal edges")
    parser.add_argument("--rail", choices=RAILS, default="vdd", help="supply of the cells that time an edge or tune the tank")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    os.environ.setdefault("SIGNOFF_DIR", str(folder))
    try:
        header = spice.header(args.corner)
        netlist = spice.netlist()
        if args.transfer:
            transfer = json.loads(Path(args.transfer).read_text())
            print(f"nominal edges from {Path(args.transfer).resolve()}")
        else:
            start = cpu()
            transfer = tdc_bench.transfer_run(header, netlist, dco.header_parameter(header, "vdd"), folder / "tdc")
            print(f"tdc transfer for the nominal edges: {cpu() - start:.1f} CPU-s")
            edges = {key: [float(value) for value in transfer[key]] for key in ("edges_s", "dither_delays_s")}
            (folder / "transfer.json").write_text(json.dumps(edges, indent=1) + "\n")
        found = measure(args.corner, folder, (args.coarse, args.fine), transfer, header, netlist, args.rail)
    except (PushError, MeasurementError, spice.SimulationError, RuntimeError, OSError, ValueError) as error:
        print(f"vdd pushing failed: {error}", file=sys.stderr)
        return 1
    print(summary(found))
    for level in found["levels"]:
        print("runs " + ", ".join(f"{name} {count} cycles {seconds:.1f} s" for name, count, seconds in level["runs"]))
    print(f"cpu_s = {found['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
