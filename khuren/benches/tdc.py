# ==============================================================================
# tdc.py: TDC transfer and dither bench
# ==============================================================================
import argparse
import os
import re
import resource
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from khuren import spice
from khuren.measure import tdc as measure

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "tdc" / "transfer.sp"
SWEEP_DECK = ROOT / "benches" / "tdc" / "sweep.sp"
BUFFER_DECK = ROOT / "benches" / "tdc" / "ref_buffer.sp"
NOISE_DECK = ROOT / "benches" / "tdc" / "dither_noise.sp"

FIRST_EDGE = 0.4e-9
EDGE = 40e-12
# The clk edges of the output latch are ramps as long as the 20 to 80% fall
# of clk_1g in the divider bench at tt (43 ps), so 72 ps from rail to rail.
# The falls of slow (61 ps) and fast (33 ps) move no code edge by more than
# the 0.9 ps bracket of the bisection.
CLOCK_EDGE = 72e-12
CLOCK_LOW = 0.5e-9      # clk low after each edge, half the 1 GHz cycle
CLOCK_AHEAD = 0.2e-9    # clk rise before the first div edge
DIV_LEAD = 0.1e-9       # clk falls this far ahead of the requested delay
DITHER_LEAD = 60e-12    # div ahead of the source edge in the dither runs
EARLIEST_SETTLE = CLOCK_EDGE / 2 + CLOCK_AHEAD + DIV_LEAD - FIRST_EDGE
SUPPLIES = ("vdd", "vss")
CODE_EDGE = 50e-12
CODE_CHANGE = 0.75e-9
DITHER_CODES = 8


# ------------------------------------------------------------------ sweep plan
@dataclass(frozen=True)
class Plan:
    period: float        # compressed reference period of the sweep runs
    high: float          # high phase of ref and div in the sweep runs
    step_limit: float    # largest time step of the sweep runs
    spacing: float       # coarse grid of lags
    span: float          # coarse grid runs from -span to +span, widened until both flags show
    resolution: float    # bracket of every code threshold at the end
    flag_resolution: float
    rounds: int          # limit on bisection rounds
    dither_period: float
    dither_high: float
    dither_step_limit: float


# The low phase stays at 1 ns, because a 0.5 ns low phase moved the step by 7%
# and the early flag by 7 ps. A 0.7 ns high phase gives the step of a 1 ns one
# within 0.05 ps at tt and slow. The dither runs hold div far ahead of ref,
# where no arbiter races, so their period is set by the code lines. The grid
# ends 60 ps either side of zero lag, and a flag beyond it is reached by
# widening one to sixteen grid steps at a time, so a TDC of twice the range
# still shows both flags within a few rounds.
FAST = Plan(period=1.7e-9, high=0.7e-9, step_limit=8e-12, spacing=6e-12, span=60e-12, resolution=0.9e-12,
            flag_resolution=4e-12, rounds=10, dither_period=1.5e-9, dither_high=0.8e-9, dither_step_limit=5e-12)

# The earlier sweep, kept to check the fast plan against: 4 ps grid, three
# rounds of bisection and a 5 ps time step.
REFERENCE = replace(FAST, period=2e-9, high=1e-9, step_limit=5e-12, spacing=4e-12, span=72e-12, resolution=0.6e-12,
                    flag_resolution=2.5e-12, dither_period=2e-9, dither_high=1e-9, dither_step_limit=2e-12)


# ------------------------------------------------------------------ divider output stage
def spice_lines(text):
    """Lines of a SPICE text with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def output_stage(text, cell="tspc_div8", out="out"):
    """Subcircuit tdc_div_output(clk j3 out vdd vss): the devices of the cell that drive its out port.

    The stage is found from out backwards: every MOS whose channel touches a
    net already found, then that device's other channel net and its gate
    unless the gate is a port of the cell. The gates that are ports are the
    stage's inputs, and they must be clk and j3.
    """
    lines = spice_lines(text)
    heads = [n for n, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell]]
    if len(heads) != 1:
        raise RuntimeError(f"{len(heads)} definitions of {cell} in its netlist")
    start = heads[0]
    end = next((n for n in range(start + 1, len(lines)) if lines[n].lower().startswith(".ends")), None)
    if end is None:
        raise RuntimeError(f"{cell} has no .ends")
    ports = [word for word in lines[start].split()[2:] if "=" not in word]
    body = [line for line in lines[start + 1:end] if not line.startswith(".")]
    if out not in ports or not set(SUPPLIES) <= set(ports):
        raise RuntimeError(f"{cell} has no {out}, vdd and vss ports")

    mos = [line for line in body if len(line.split()) > 5 and line.split()[5].endswith("mos")]
    nets, inputs, stage = {out}, set(), []
    grown = True
    while grown:
        grown = False
        for line in mos:
            if line in stage:
                continue
            drain, gate, source = line.split()[1:4]
            if drain not in nets and source not in nets:
                continue
            stage.append(line)
            grown = True
            for net in (drain, source):
                if net not in SUPPLIES:
                    nets.add(net)
            if gate in ports:
                inputs.add(gate)
            elif gate not in SUPPLIES:
                nets.add(gate)
    if not any(line.split()[1] == out for line in stage):
        raise RuntimeError(f"no device of {cell} drives {out}")
    if inputs != {"clk", "j3"}:
        raise RuntimeError(f"the stage that drives {out} in {cell} takes {sorted(inputs)}, not clk and j3")
    if nets & (set(ports) - {out}):
        raise RuntimeError(f"the stage that drives {out} in {cell} reaches another port")
    wires = [line for line in body if "cparasitic" in line.split()
             and {*line.split()[1:3]} <= nets | set(SUPPLIES)]
    stage = sorted(stage, key=body.index) + wires
    return "\n".join([f".subckt tdc_div_output clk j3 {out} vdd vss", *stage, ".ends tdc_div_output", ""])


# ------------------------------------------------------------------ deck
def pwl(points):
    return " ".join(f"{time:.6e} {value:g}" for time, value in points)


def toggles(times, start, vdd, length):
    """PWL points of a line that starts at level start (0 or 1) and toggles at each time, ramps centred on it."""
    level, points = start, [(0.0, start * vdd)]
    for time in times:
        points += [(time - length / 2, level * vdd), (time + length / 2, (1 - level) * vdd)]
        level = 1 - level
    return points


def divider_stage(netlist):
    """The output latch of tspc_div8, cut from the netlist of the run, which must hold the cell."""
    return output_stage(netlist)


def divider_sources(delays, period, high, vdd):
    """clk and j3 of the output stage: each falling clk edge gives one div edge, at its own delay.

    clk starts low, so the open latch holds div low, and rises once before
    the first edge. It falls for each div edge and rises CLOCK_LOW later. j3
    falls between the clk rise and the clk fall that raise div, and rises
    between those that lower it, as it changes after the rising clk edge in
    the cell.
    """
    rises = FIRST_EDGE - DIV_LEAD + np.arange(len(delays)) * period + np.asarray(delays, dtype=float)
    falls = rises + high
    clock = [rises[0] - CLOCK_AHEAD]
    for rise, fall in zip(rises, falls):
        clock += [rise, rise + CLOCK_LOW, fall, fall + CLOCK_LOW]
    clock = np.array(clock)
    gaps = np.diff(clock)
    if clock[0] <= CLOCK_EDGE / 2:
        raise RuntimeError(f"the first clk edge of the div source falls before time zero at delay {delays[0]:.3e} s")
    if np.any(gaps < CLOCK_EDGE + EDGE):
        raise RuntimeError(f"the clk phases of the div source are too short ({gaps.min() * 1e12:.0f} ps) "
                           "for the requested delays")
    before_rise = (clock[0:-1:4] + clock[1::4]) / 2
    before_fall = (clock[2::4] + clock[3::4]) / 2
    j3 = np.column_stack([before_rise, before_fall]).ravel()
    return [f"vclk    clk   0     pwl({pwl(toggles(clock, 0, vdd, CLOCK_EDGE))})",
            f"vj3     j3    0     pwl({pwl(toggles(j3, 1, vdd, EDGE))})"]


def code_sources(codes, period, vdd):
    """Dither code lines, each code driven from 0.75 ns after the edge before its own."""
    lines = []
    for bit in range(3):
        levels = [vdd * ((code >> bit) & 1) for code in codes]
        points = [(0.0, levels[0])]
        for n in range(1, len(levels)):
            change = FIRST_EDGE + (n - 1) * period + CODE_CHANGE
            points += [(change, levels[n - 1]), (change + CODE_EDGE, levels[n])]
        lines.append(f"vd{bit}     d{bit}    0     pwl({pwl(points)})")
    return lines


def sweep_deck(header, netlist, delays, codes, period, high, step_limit, vdd, stage):
    title, body = SWEEP_DECK.read_text().split("\n", 1)
    cycles = len(delays)
    clock, j3 = divider_sources(delays, period, high, vdd)
    body = re.sub(r"(?m)^vclk .*$", clock, body)
    body = re.sub(r"(?m)^vj3 .*$", j3, body)
    for bit, line in enumerate(code_sources(codes, period, vdd)):
        body = re.sub(rf"(?m)^vd{bit} .*$", line, body)
    body = re.sub(r"(?m)^\.param period = .*$", f".param period = {period:g}", body)
    body = re.sub(r"(?m)^\.param high   = .*$", f".param high   = {high:g}", body)
    body = re.sub(r"(?m)^\.param cycles = .*$", f".param cycles = {cycles}", body)
    body = re.sub(r"(?m)^\.tran .*$", f".tran 1p {{0.4n+(cycles+1)*period}} 0 {step_limit:g}", body)
    body = re.sub(r"(?m)^let cycles = .*$", f"let cycles = {cycles}", body)
    body = re.sub(r"(?m)^let sample = .*$", f"let sample = {period - 30e-12:g}", body)
    body = re.sub(r"(?m)^let period = .*$", f"let period = {period:g}", body)
    return f"{title}\n{header}{netlist}{stage}{body}"


def cycles(log):
    """Measured lag (ps) and output bits of every cycle printed by a deck."""
    rows = re.findall(r"(?m)^cycle\s+(\d+)\s+(\S+)\s+(\S+)", log)
    if not rows:
        raise RuntimeError("the deck printed no cycles")
    lag = np.array([float(r[1]) for r in rows])
    bits = np.array([int(float(r[2])) for r in rows])
    return lag, bits


def timing(log):
    """Per cycle: centroid of the ref_clk rise, ref_clk crossing, div crossing (ps) and settled fraction."""
    rows = re.findall(r"(?m)^cycle\s+\d+\s+\S+\s+\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", log)
    if not rows:
        raise RuntimeError("the deck printed no edge times")
    return np.array(rows, dtype=float)


def decode(bits):
    """Count of ones, early and late, after checking the thermometer code and the flags."""
    q = (bits[:, None] >> np.arange(8)) & 1
    ones = q.sum(axis=1)
    early, late = (bits >> 8) & 1, (bits >> 9) & 1
    thermometer = np.array([list(row) == [1] * n + [0] * (8 - n) for row, n in zip(q, ones)])
    if not thermometer.all():
        raise RuntimeError(f"bubble in the code at {np.count_nonzero(~thermometer)} delays")
    if np.any(early & (ones > 0)) or np.any(late & (ones < 8)):
        raise RuntimeError("a flag is asserted inside the range")
    return ones, early, late


# ------------------------------------------------------------------ runs
class Session:
    """The runs of one transfer measurement, all in one folder."""

    def __init__(self, header, netlist, vdd, folder, plan):
        self.header, self.netlist, self.vdd = header, netlist, vdd
        self.folder, self.plan = Path(folder), plan
        self.stage = divider_stage(netlist)
        self.runs = []

    def simulate(self, name, delays, codes, period, high, step_limit):
        """One transient after a settling cycle, returning the printed rows of the requested cycles."""
        # The settling cycle repeats the first delay, or the run's latest where
        # the first is too early for the clk edge ahead of it in the deck.
        settle = delays[0] if delays[0] > EARLIEST_SETTLE else max(delays)
        delays = np.concatenate([[settle], delays])
        codes = [codes[0], *codes]
        deck = sweep_deck(self.header, self.netlist, delays, codes, period, high, step_limit, self.vdd, self.stage)
        start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        log = spice.run(deck, self.folder, name)
        self.runs.append((name, len(delays), resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start))
        lag, bits = cycles(log)
        edges = timing(log)
        if len(lag) != len(delays) or len(edges) != len(delays):
            raise RuntimeError(f"{name}: {len(lag)} cycles printed for {len(delays)} edges")
        return lag[1:], bits[1:], edges[1:]

    def dither(self, count=DITHER_CODES):
        """ref_clk delay at dither codes 0 to count - 1, and the source delay that puts div on ref_clk."""
        plan = self.plan
        # div leads the source edge by DITHER_LEAD and reaches the TDC about
        # 230 ps ahead of ref_clk, so every arbiter decides the same way at every
        # code, also in a TDC whose range has grown by a slow stage.
        codes = list(range(count))
        _, bits, edges = self.simulate("dither", np.full(count, -DITHER_LEAD), codes, plan.dither_period,
                                       plan.dither_high, plan.dither_step_limit)
        if np.any(edges[:, 3] < 0.95):
            raise RuntimeError("ref_clk has not completed its rise inside the timing window")
        _, early, _ = decode(bits)
        if not early.all():
            raise RuntimeError("the early flag is not asserted with div ahead of the source edge")
        centres = edges[:, 0] * 1e-12
        ref_delay = edges[0, 1] * 1e-12
        # div's delay from an unmoved source edge, with DITHER_LEAD added back
        div_delay = edges[:, 2] * 1e-12 - (FIRST_EDGE + np.arange(1, count + 1) * plan.dither_period) + DITHER_LEAD
        return centres, ref_delay - float(np.mean(div_delay))

    def sweep(self, offset, flags=True):
        """Coarse grid, widened until both flags show, then bisection of every code and flag edge.

        Without flags the grid is widened only until codes 0 and 8 show, and
        the flag edges are left at the grid's resolution.
        """
        plan = self.plan
        flag_resolution = plan.flag_resolution if flags else np.inf
        grid = np.arange(-plan.span, plan.span + plan.spacing / 2, plan.spacing)
        requested = grid + offset
        lag, bits, _ = self.simulate("coarse", requested, [0] * len(grid), plan.period, plan.high, plan.step_limit)
        samples = [requested, lag * 1e-12, *decode(bits)]

        for round_ in range(1, plan.rounds + 1):
            requested, lag, ones, early, late = samples
            wanted = list(measure.midpoints(lag, ones, early, late, plan.resolution, flag_resolution))
            shortest, longest = np.argmin(lag), np.argmax(lag)
            reach = plan.spacing * np.array([1, 2, 4, 8, 16])
            if not (early[shortest] if flags else ones[shortest] == 0):
                wanted += list(lag[shortest] - reach)
            if not (late[longest] if flags else ones[longest] == measure.CODES):
                wanted += list(lag[longest] + reach)
            if not wanted:
                return samples[1:]

            # The lag at the pins misses the requested source delay by up to 1 ps,
            # by an amount that changes along the sweep, so each request is
            # corrected by the error of the samples around it.
            wanted = np.unique(np.round(np.array(wanted) * 1e15) / 1e15)
            order = np.argsort(lag)
            error = np.interp(wanted, lag[order], (requested - lag)[order])
            new_requested = wanted + error
            new_lag, new_bits, _ = self.simulate(f"bisect{round_}", new_requested, [0] * len(wanted),
                                                 plan.period, plan.high, plan.step_limit)
            new = [new_requested, new_lag * 1e-12, *decode(new_bits)]
            samples = [np.concatenate([old, add]) for old, add in zip(samples, new)]
        raise RuntimeError(f"the thresholds are not resolved after {plan.rounds} rounds of bisection")


def transfer_run(header, netlist, vdd, folder, plan=FAST, codes_only=False):
    """TDC quantizer and dither step at one corner, from this bench's own runs in folder.

    edges_s are the lags (div minus ref at the TDC pins) where the count first
    reaches 1 to 8, dnl holds codes 1 to 7, and the dither figures come from the
    ref_clk delay at codes 0 to 7. With codes_only the same sweep resolves the
    code edges alone: the dither run holds code 0 only, to place the grid, and
    neither flags nor dither figures are returned.
    """
    session = Session(header, netlist, vdd, folder, plan)
    delays, offset = session.dither(1 if codes_only else DITHER_CODES)
    lag, ones, early, late = session.sweep(offset, flags=not codes_only)

    result = measure.transfer(lag, ones)
    found = {
        "edges_s": result["edges"],
        "step_s": result["step"],
        "dnl": result["dnl"],
        "centre_s": result["centre"],
        "cycles": len(lag) + len(delays),
        "runs": session.runs,
    }
    if codes_only:
        return found
    dither = measure.dither(delays, result["step"])
    return found | {
        "early_edge_s": measure.flag_edge(lag, early, asserted_below=True),
        "late_edge_s": measure.flag_edge(lag, late, asserted_below=False),
        "dither_step_s": dither["lsb"],
        "dither_delays_s": delays - delays[0],
        "dither_span_steps": dither["span_steps"],
        "dither_dnl_lsb": dither["dnl"],
    }


# ------------------------------------------------------------------ 125 MHz deck and ref_buffer
def linear(header, netlist, folder):
    """The 125 MHz deck as written: one cycle per 1 ps of lag, sampled at the falling ref edge."""
    title, body = DECK.read_text().split("\n", 1)
    log = spice.run(f"{title}\n{header}{netlist}{body}", folder, "transfer")
    lag, bits = cycles(log)
    ones, _, _ = decode(bits)
    figures = spice.values(log)
    print(f"TDC {figures['tdc_ma']:.3f} mA, ref_buffer {figures['ref_buffer_ma']:.3f} mA, "
          f"dither {figures['dither_ma']:.3f} mA at 125 MHz")
    return lag * 1e-12, ones


def spectrum(path):
    """Frequency and value columns written by wrdata."""
    data = np.loadtxt(path)
    return data[:, 0], data[:, 1]


def buffer_jitter(header, netlist, folder):
    """Added jitter of ref_buffer, an estimate: noise at each stage's trip point over that stage's slew."""
    title, body = BUFFER_DECK.read_text().split("\n", 1)
    log = spice.run(f"{title}\n{header}{netlist}{body}", folder, "ref_buffer")
    figures = spice.values(log)
    freq, first = spectrum(folder / "noise_stage1.txt")
    _, out = spectrum(folder / "noise_out.txt")
    _, mid = spectrum(folder / "noise_mid.txt")
    _, gain = spectrum(folder / "gain_stage2.txt")
    # The second stage's own noise is what remains at out once the first stage's
    # noise, carried through the second stage's gain, is taken away.
    stage1 = np.sqrt(np.trapezoid(first**2, freq)) / figures["slew_mid"]
    stage2 = np.sqrt(max(np.trapezoid(out**2 - (gain * mid) ** 2, freq), 0.0)) / figures["slew_out"]
    print(f"ref_buffer {figures['ref_buffer_ma']:.3f} mA, edges {figures['rise_ps']:.1f} and "
          f"{figures['fall_ps']:.1f} ps, delay {figures['delay_ps']:.1f} ps")
    print(f"added jitter (estimate): stage 1 {stage1 * 1e12:.3f} ps, stage 2 {stage2 * 1e12:.3f} ps, "
          f"total {np.hypot(stage1, stage2) * 1e12:.3f} ps rms")


def dither_jitter(header, netlist, folder):
    """Added jitter of the dither at code 7, an estimate: each stage's own noise at its trip point over its slew."""
    title, body = NOISE_DECK.read_text().split("\n", 1)
    log = spice.run(f"{title}\n{header}{netlist}{body}", folder, "dither_noise")
    figures = spice.values(log)
    freq, first = spectrum(folder / "dither_noise_x.txt")
    jitter = {"x": measure.stage_jitter(freq, first, figures["slew_x"])}
    for stage, previous in (("y", "x"), ("z", "y"), ("out", "z")):
        _, total = spectrum(folder / f"dither_noise_{stage}.txt")
        _, before = spectrum(folder / f"dither_noise_{stage}_{previous}.txt")
        _, gain = spectrum(folder / f"dither_gain_{stage}.txt")
        jitter[stage] = measure.stage_jitter(freq, total, figures[f"slew_{stage}"], before, gain)
    parts = ", ".join(f"{stage} {value * 1e12:.3f}" for stage, value in jitter.items())
    total = np.sqrt(sum(value**2 for value in jitter.values()))
    print(f"dither added jitter at code 7 (estimate): {parts}, total {total * 1e12:.3f} ps rms")


# ------------------------------------------------------------------ main
def main(argv=None):
    parser = argparse.ArgumentParser(description="TDC step and DNL, dither span and DNL")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, default=None, help="a mismatch sample, which resolves the code edges alone")
    parser.add_argument("--reference", action="store_true", help="the earlier 4 ps grid and 5 ps time step")
    parser.add_argument("--crossing", choices=sorted(spice.CROSSINGS), help="a crossing of the locked corners")
    parser.add_argument("--deck", action="store_true", help="run benches/tdc/transfer.sp at 125 MHz instead")
    parser.add_argument("--ref-buffer", action="store_true", help="current, edges and jitter estimate of ref_buffer")
    parser.add_argument("--dither-jitter", action="store_true", help="jitter estimate of the dither at code 7")
    args = parser.parse_args(argv)

    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    seed = int(os.environ["SIGNOFF_SEED"]) if os.environ.get("SIGNOFF_SEED") else args.seed
    if os.environ.get("SIGNOFF_CORNER"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        name = f"crossing_{args.crossing}" if args.crossing else corner + (f"_seed{seed}" if seed else "")
        name += ("_deck" if args.deck else "_buffer" if args.ref_buffer else "_jitter" if args.dither_jitter
                 else "_reference" if args.reference else "")
        folder = ROOT / "build" / "run" / "tdc" / "bench" / name

    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    try:
        if args.crossing:
            corner = args.crossing
        header = spice.header(corner, seed)
        vdd = float(os.environ.get("SIGNOFF_VDD") or spice.corner(corner)["vdd"])
        netlist = spice.netlist()
        if args.ref_buffer:
            buffer_jitter(header, netlist, folder)
            return 0
        if args.dither_jitter:
            dither_jitter(header, netlist, folder)
            return 0
        if args.deck:
            lag, ones = linear(header, netlist, folder)
            result = measure.transfer(lag, ones)
            result = {"step_s": result["step"], "dnl": result["dnl"], "centre_s": result["centre"]}
        else:
            # A mismatch sample is judged on its DNL alone, so it skips the
            # dither codes and the flag edges of the same sweep.
            result = transfer_run(header, netlist, vdd, folder, REFERENCE if args.reference else FAST,
                                  codes_only=bool(seed))
    except (RuntimeError, ValueError, OSError, spice.SimulationError) as error:
        print(f"tdc bench failed: {error}", file=sys.stderr)
        return 1
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start

    print(f"step_ps = {result['step_s'] * 1e12:.3f}")
    print(f"dnl_lsb = {np.max(np.abs(result['dnl'])):.3f}")
    if "dither_span_steps" in result:
        print(f"dither_span_steps = {result['dither_span_steps']:.3f}")
        print(f"dither_dnl_lsb = {result['dither_dnl_lsb']:.3f}")
    if "edges_s" in result:
        edges = " ".join(f"{edge * 1e12:+.2f}" for edge in result["edges_s"])
        if "early_edge_s" in result:
            edges += (f" ps, early below {result['early_edge_s'] * 1e12:+.2f} ps, "
                      f"late above {result['late_edge_s'] * 1e12:+.2f}")
        print(f"code edges {edges} ps, div from the output latch of tspc_div8")
    if "dither_delays_s" in result:
        print(f"dither delays {' '.join(f'{delay * 1e12:.2f}' for delay in result['dither_delays_s'])} ps")
    if "runs" in result:
        print("runs " + ", ".join(f"{name} {count} cycles {cpu:.1f} s" for name, count, cpu in result["runs"]))
    print(f"code 4 centre at {result['centre_s'] * 1e12:+.2f} ps")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
