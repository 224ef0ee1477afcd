# ==============================================================================
# loop.py: closed-loop transistor bench of the PLL
# ==============================================================================
import argparse
import os
import re
import resource
import sys
import time as clock
from pathlib import Path

import numpy as np

from khuren import spice
from khuren.measure import loop as figures
from khuren.measure.edges import MeasurementError, crossings
from khuren.measure.waves import read_wrdata

F_TARGET = 4.0e9
F_REF = 125e6
T_REF = 1 / F_REF
RATIO = 32
STEP = 5e-12
REF_STEP = 40e-12
BANDWIDTH = 5e6
DAMPING = 1.0
CYCLES_BEFORE = 16
CYCLES_SETTLE = 16
CYCLES_JUDGED = 32
REF_EDGE = 200e-12
COSIM = spice.ROOT / "build" / "cosim" / "pi_cosim.so"
SHUNTS = (1e10, 1e9, 1e11, 1e12)
OPERATING_POINT_LOST = re.compile(r"Transient op failed|initial timepoint")
BEHAVIOURAL_TDC = spice.ROOT / "benches" / "behavioural" / "tdc.sp"


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Run context
# ------------------------------------------------------------------------------

class Context:
    """Corner, folder and the header and netlist files that every deck includes."""

    def __init__(self, corner, folder):
        self.corner = corner
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.values = spice.corner(corner)
        self.vdd = float(self.values["vdd"])
        self.params = self.values["params"]
        if os.environ.get("SIGNOFF_HEADER"):
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        else:
            self.header = self.folder / "header.spice"
            self.netlist = self.folder / "cells.spice"
            self.header.write_text(spice.header(corner))
            self.netlist.write_text(spice.netlist())
        self.cpu = 0.0
        self.tdc_cell = "tdc"
        self.bias_seeds = []

    def simulate(self, name, body, reltol=1e-3):
        extra = [f".include {BEHAVIOURAL_TDC}"] if self.tdc_cell != "tdc" else []
        start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        # rshunt puts a large resistor from every node to ground (at most 2.5 nA at
        # vdda). Newton loses the bias block's operating point at the slow and fast
        # corners without it, and which value lets it converge varies from deck to
        # deck, so a failed operating point is retried with the next one.
        for shunt in SHUNTS:
            options = f".options method=trap reltol={reltol:g} itl1=500 abstol=1e-11 vntol=1e-5 rshunt={shunt:g}"
            deck = "\n".join([f"* {name}", f".include {self.header}", f".include {self.netlist}", *extra,
                              options, body, ".end", ""])
            try:
                log = spice.run(deck, self.folder, name)
                break
            except spice.SimulationError as error:
                if not OPERATING_POINT_LOST.search(str(error)) or shunt == SHUNTS[-1]:
                    raise BenchError(str(error)) from None
        self.cpu += resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start
        return log


# ------------------------------------------------------------------------------
# Netlist pieces
# ------------------------------------------------------------------------------

def tie(node, level, name):
    cell = "sg13g2_tiehi" if level else "sg13g2_tielo"
    return f"xtie_{name} {node} vdd 0 {cell}"


def code_ties(prefix, code, width):
    return [tie(f"{prefix}{bit}", (code >> bit) & 1, f"{prefix}{bit}") for bit in range(width)]


def supplies(ctx):
    return ["vvdda vdda 0 {vreg}", "vvdd vdd 0 {vdd}", tie("en", 1, "en")]


def tank(ctx, coarse):
    """Oscillator with every load that hangs on the tank in the loop."""
    lines = [
        "xcoil tank_p tank_n vdda coil",
        "xbias en ibias_dco ibias_div1 ibias_div2 ibias_c2c ibias_out vdda 0 bias",
        "xdco tank_p tank_n ibias_dco en vdda 0 dco_core",
        "xcoarse tank_p tank_n c0 c1 c2 c3 c4 c5 vdd 0 coarse_bank",
        "xfine tank_p tank_n f0 f1 f2 f3 f4 f5 f6 vdd 0 fine_array",
        "xout tank_p tank_n clk_out_p clk_out_n ibias_out vdda 0 out_buffer",
        "xspine_p clk_out_p 0 cparasitic c={150f/cap_cpara}",
        "xspine_n clk_out_n 0 cparasitic c={150f/cap_cpara}",
        "xdiv1 tank_p tank_n d2g_p d2g_n ibias_div1 vdda 0 cml_div2",
        *ctx.bias_seeds,
    ]
    return lines + code_ties("c", coarse, 6)


def chain():
    return [
        "xdiv2 d2g_p d2g_n d1g_p d1g_n ibias_div2 vdda 0 cml_div2 ntail=14",
        "xc2c d1g_p d1g_n clk_1g ibias_c2c vdda vdd 0 cml2cmos",
        tie("rst_n", 1, "rst_n"),
        "xdiv8 clk_1g rst_n div_clk j0 j1 j2 j3 vdd 0 tspc_div8",
        "xwire_div div_clk 0 cparasitic c={8f/cap_cpara}",
        *(f"xwire_j{bit} j{bit} 0 cparasitic c={{5f/cap_cpara}}" for bit in range(4)),
    ]


def tank_start(ctx):
    # Small differential .ic: the forced operating point then carries the coil's
    # steady peak current, so the tank starts at an upward zero crossing.
    return ".ic v(tank_p)={vreg-0.05} v(tank_n)={vreg+0.05}"


def reference(ctx, first_edge, step_after, stop):
    """Reference PWL behind 50 ohm with 200 ps edges, delayed by REF_STEP from edge step_after."""
    points, level = ["0 0"], ctx.vdd
    for cycle in range(int((stop - first_edge) / T_REF) + 2):
        start = first_edge + cycle * T_REF + (REF_STEP if cycle >= step_after else 0.0) - REF_EDGE / 2
        if start < 0:
            raise BenchError("the first reference edge falls before time zero")
        points += [f"{start:.6e} 0", f"{start + REF_EDGE:.6e} {level}",
                   f"{start + T_REF / 2:.6e} {level}", f"{start + T_REF / 2 + REF_EDGE:.6e} 0"]
    return [f"vref ref_source 0 pwl({' '.join(points)})", "rref ref_source ref_in 50",
            "xrefbuf ref_in ref_clk vdd 0 ref_buffer"]


def logic(preset, kp_field, ki_field):
    """PI filter through d_cosim, its codes entering the fine array's own driver cells."""
    fields = [(preset, 7), (kp_field, 7), (ki_field, 6)]
    constant = []
    for value, width in fields:
        if not 0 <= value < 1 << width:
            raise BenchError(f"{value} does not fit {width} bits of the logic's inputs")
        constant += ["d_one" if (value >> bit) & 1 else "d_zero" for bit in reversed(range(width))]
    inputs = "d_ref d_one d_early d_late " + " ".join(f"d_q{bit}" for bit in reversed(range(8)))
    return [
        "abridge [ref_clk early late q7 q6 q5 q4 q3 q2 q1 q0] "
        "[d_ref d_early d_late d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0] logic_in",
        "aone d_one logic_one",
        "azero d_zero logic_zero",
        f"alogic [{inputs} {' '.join(constant)}] "
        "[d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_e3 d_e2 d_e1 d_e0 d_i6 d_i5 d_i4 d_i3 d_i2 d_i1 d_i0] pi_logic",
        "adac [d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0] [f6 f5 f4 f3 f2 f1 f0] logic_out",
        ".model logic_in adc_bridge in_low={vdd/2-0.05} in_high={vdd/2+0.05} rise_delay=1p fall_delay=1p",
        ".model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p",
        ".model logic_one d_pullup",
        ".model logic_zero d_pulldown",
        f'.model pi_logic d_cosim simulation="{COSIM}" delay=10p',
    ]


def transient(stop, vectors, table, raw=None):
    keep = [f"write {raw}"] if raw else []
    return [".control", "set wr_singlescale", "set wr_vecnames", f"tran {STEP} {stop:.6e} 0 {STEP}",
            f"wrdata {table} {' '.join(vectors)}", *keep, ".endc"]


def nodesets(raw, point=0, within=""):
    """.nodeset of every node (or every node under within) at one point of a run, to seed another deck."""
    from khuren.benches.divider_ic import read_raw

    lines = []
    for name, wave in read_raw(raw).items():
        node = name[2:-1] if name.startswith("v(") else name
        if name == "time" or "#" in node or name.startswith("i(") or not node.startswith(within):
            continue
        lines.append(f".nodeset v({node})={wave[point]:.9g}")
    if not lines:
        raise BenchError(f"{raw} holds no node voltages{' under ' + within if within else ''}")
    return lines


# ------------------------------------------------------------------------------
# Bias operating point
# ------------------------------------------------------------------------------

def bias_start(ctx, stop=1.0e-6):
    """Node voltages of the bias block after a supply ramp, to seed every later deck.

    The self-biased reference has a dead state and its operating point is hard for
    Newton from a cold guess, so it is found the way the chip finds it.
    """
    raw = ctx.folder / "bias.raw"
    sinks = [f"xsink_{name} ibias_{name} 0 0 rppd w=1u l=30u" for name in ("dco", "div1", "div2", "c2c", "out")]
    body = ["vvdda vdda 0 pwl(0 0 0.5u {vreg})", "vvdd vdd 0 {vdd}", tie("en", 1, "en"),
            "xbias en ibias_dco ibias_div1 ibias_div2 ibias_c2c ibias_out vdda 0 bias", *sinks,
            ".control", f"tran 0.5n {stop:.3e} 0 0.5n uic", f"write {raw}", ".endc"]
    ctx.simulate("bias", "\n".join(body))
    return nodesets(raw, point=-1, within="xbias.")


# ------------------------------------------------------------------------------
# Oscillator codes at the deck's own step
# ------------------------------------------------------------------------------

def oscillator_frequency(ctx, coarse, fine, stop=14e-9, settle=4e-9):
    name = f"dco_c{coarse}_f{fine}"
    table = ctx.folder / f"{name}.txt"
    body = supplies(ctx) + tank(ctx, coarse) + chain() + code_ties("f", fine, 7) + [tank_start(ctx)]
    body += transient(stop, ["v(tank_p)", "v(tank_n)"], table)
    ctx.simulate(name, "\n".join(body))
    wave = read_wrdata(table, ["v(tank_p)", "v(tank_n)"])
    keep = wave["time"] >= settle
    edges = crossings(wave["time"][keep], (wave["v(tank_p)"] - wave["v(tank_n)"])[keep], 0.0)
    if edges.size < 10:
        raise BenchError(f"the oscillator gave {edges.size} edges at coarse {coarse}, fine {fine}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def find_codes(ctx):
    """Coarse code nearest the target at mid fine code, then the fine step and the preset."""
    low, high = 0, 63
    measured = {}
    # more capacitance at a higher coarse code, so frequency falls with the code
    while high - low > 1:
        middle = (low + high) // 2
        measured[middle] = oscillator_frequency(ctx, middle, 64)
        if measured[middle] > F_TARGET:
            low = middle
        else:
            high = middle
    for code in (low, high):
        if code not in measured:
            measured[code] = oscillator_frequency(ctx, code, 64)
    coarse = min((low, high), key=lambda code: abs(measured[code] - F_TARGET))
    upper = oscillator_frequency(ctx, coarse, 80)
    lower = oscillator_frequency(ctx, coarse, 48)
    hertz_per_code = (upper - lower) / 32
    if hertz_per_code <= 0:
        raise BenchError("the fine code does not raise the frequency")
    preset = int(round(64 + (F_TARGET - measured[coarse]) / hertz_per_code))
    if not 16 <= preset <= 112:
        raise BenchError(f"the fine preset {preset} lies too near a rail at coarse {coarse}")
    return coarse, preset, hertz_per_code, measured[coarse]


# ------------------------------------------------------------------------------
# TDC step
# ------------------------------------------------------------------------------

def clock_pwl(edges, period, level):
    points = ["0 0"]
    for rise in edges:
        points += [f"{rise - REF_EDGE / 2:.6e} 0", f"{rise + REF_EDGE / 2:.6e} {level}",
                   f"{rise + period / 2 - REF_EDGE / 2:.6e} {level}", f"{rise + period / 2 + REF_EDGE / 2:.6e} 0"]
    return " ".join(points)


def tdc_step_at(ctx, span=56e-12, increment=4e-12, period=4e-9):
    """Mean TDC step from a sweep of the divided-edge lag, one lag a cycle.

    Both edges come through a ref_buffer from 50 ohm sources with 200 ps edges, so
    lag 0 is close to zero phase error at the TDC inputs.
    """
    from khuren.measure.tdc import transfer

    lags = np.arange(-span, span + increment / 2, increment)
    first = 2e-9
    edges = first + np.arange(lags.size) * period
    stop = edges[-1] + 0.75 * period
    table = ctx.folder / "tdc_step.txt"
    body = ["vvdd vdd 0 {vdd}",
            f"vref ref_source 0 pwl({clock_pwl(edges, period, ctx.vdd)})", "rref ref_source ref_in 50",
            "xrefbuf ref_in ref_clk vdd 0 ref_buffer",
            f"vdiv div_source 0 pwl({clock_pwl(edges + lags, period, ctx.vdd)})", "rdiv div_source div_in 50",
            "xdivbuf div_in div_clk vdd 0 ref_buffer",
            "xtdc ref_clk div_clk q0 q1 q2 q3 q4 q5 q6 q7 early late vdd 0 tdc",
            *(f"xwire_q{bit} q{bit} 0 cparasitic c={{5f/cap_cpara}}" for bit in range(8))]
    vectors = ["v(ref_clk)", *(f"v(q{bit})" for bit in range(8))]
    body += transient(stop, vectors, table)
    ctx.simulate("tdc_step", "\n".join(body))
    wave = read_wrdata(table, vectors)
    falling = crossings(wave["time"], wave["v(ref_clk)"], ctx.vdd / 2, rising=False)
    if falling.size < lags.size:
        raise BenchError(f"{falling.size} reference cycles in the TDC run, {lags.size} lags swept")
    ones = sum((np.interp(falling[:lags.size], wave["time"], wave[f"v(q{bit})"]) > ctx.vdd / 2).astype(int)
               for bit in range(8))
    try:
        return transfer(lags, ones)["step"]
    except ValueError as error:
        raise BenchError(f"the TDC sweep gave no step: {error}; codes {ones.tolist()}") from None


# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------

def divider_start(ctx, frequency):
    """.ic lines of every divider and retiming node at an upward tank crossing, from the divider bench."""
    from khuren.benches import divider_ic

    nets = {"div1_p": "d2g_p", "div1_n": "d2g_n", "div2_p": "d1g_p", "div2_n": "d1g_n"}
    lines, _, _ = divider_ic.chain_ic(ctx.corner, frequency, names=("xdiv1", "xdiv2", "xc2c", "xdiv8"), nets=nets)
    return lines


VECTORS = ["v(tank_p)", "v(tank_n)", "v(ref_clk)", "v(div_clk)", "v(early)", "v(late)",
           *(f"v(f{bit})" for bit in range(7)), "i(vvdda)", "i(vvdd)"]


def loop_deck(ctx, codes, fields, start_lines, first_edge, stop, table, raw=None):
    coarse, preset = codes
    body = supplies(ctx) + tank(ctx, coarse) + chain()
    body += reference(ctx, first_edge, CYCLES_BEFORE, stop)
    body += [f"xtdc ref_clk div_clk q0 q1 q2 q3 q4 q5 q6 q7 early late vdd 0 {ctx.tdc_cell}"]
    body += [f"xwire_{name} {name} 0 cparasitic c={{3f/cap_cpara}}" for name in (*(f"q{bit}" for bit in range(8)), "early", "late")]
    body += logic(preset, *fields)
    body += [tank_start(ctx), *start_lines]
    body += transient(stop, VECTORS, table, raw)
    return "\n".join(body)


def alignment(ctx, codes, fields, start_lines):
    """First divided edge and the reference buffer's delay, from a short run of the whole deck."""
    table = ctx.folder / "align.txt"
    probe = 3e-9
    raw = ctx.folder / "align.raw"
    ctx.simulate("align", loop_deck(ctx, codes, fields, start_lines, probe, probe + 9e-9, table, raw))
    wave = read_wrdata(table, VECTORS)
    threshold = ctx.vdd / 2
    divided = crossings(wave["time"], wave["v(div_clk)"], threshold)
    referenced = crossings(wave["time"], wave["v(ref_clk)"], threshold)
    if divided.size == 0 or referenced.size == 0:
        raise BenchError("no divided or reference edge in the alignment run")
    buffer_delay = referenced[0] - probe
    edge = divided[0]
    while edge - buffer_delay < 1e-9:
        edge += T_REF
    return edge - buffer_delay, buffer_delay, divided[0], nodesets(raw)


def judge(ctx, table, hertz_per_code):
    wave = read_wrdata(table, VECTORS)
    time, threshold = wave["time"], ctx.vdd / 2
    referenced = crossings(time, wave["v(ref_clk)"], threshold)
    divided = crossings(time, wave["v(div_clk)"], threshold)
    oscillator = crossings(time, wave["v(tank_p)"] - wave["v(tank_n)"], 0.0)
    if referenced.size < CYCLES_BEFORE + CYCLES_SETTLE + CYCLES_JUDGED:
        raise BenchError(f"only {referenced.size} reference edges in the run")

    # flags before the step
    falling = crossings(time, wave["v(ref_clk)"], threshold, rising=False)
    before = falling[(falling > referenced[1]) & (falling < referenced[CYCLES_BEFORE])]
    flagged = [name for name in ("early", "late") if np.any(np.interp(before, time, wave[f"v({name})"]) > threshold)]
    if flagged:
        raise BenchError(f"the TDC raised {' and '.join(flagged)} before the reference step")

    offsets = figures.edge_offsets(referenced, divided[divided > referenced[0] - T_REF / 2])
    bits = [wave[f"v(f{bit})"] for bit in range(7)]
    codes = figures.sample_code(time, bits, referenced[1:], threshold)
    move = figures.code_move(codes, CYCLES_BEFORE, before=8)
    window = time >= referenced[1]
    volts_at_input = float(ctx.params["vin"])
    power = figures.mean_power(time[window], [-wave["i(vvdda)"][window], -wave["i(vvdd)"][window]],
                               [volts_at_input, ctx.vdd])
    return {
        "lock_error_ps": figures.lock_error(offsets, CYCLES_JUDGED) * 1e12,
        "count_error": figures.count_error(oscillator, divided, RATIO),
        "correction_sign": figures.correction_sign(move, hertz_per_code, -1.0),
        "power_mw": power * 1e3,
        "settled_offset_ps": float(np.median(offsets[-CYCLES_JUDGED:]) - np.median(offsets[CYCLES_BEFORE - 8:CYCLES_BEFORE])) * 1e12,
        "first_move_codes": move,
    }, offsets, codes


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def fields(kp, ki):
    """Logic input fields: Kp unsigned 4.3, Ki unsigned 0.6."""
    kp_field, ki_field = int(round(kp * 8)), int(round(ki * 64))
    if not 0 < kp_field < 128 or not 0 < ki_field < 64:
        raise BenchError(f"gains Kp {kp:.3f} and Ki {ki:.3f} do not fit the logic's fields")
    return kp_field, ki_field


def run(corner, folder, behavioural_tdc=None):
    from khuren import loop_gain

    ctx = Context(corner, folder)
    started = clock.time()
    ctx.bias_seeds = bias_start(ctx)
    coarse, preset, hertz_per_code, frequency = find_codes(ctx)
    if behavioural_tdc:
        ctx.tdc_cell, tdc_step = f"tdc_behavioural step={behavioural_tdc}", behavioural_tdc
    else:
        tdc_step = tdc_step_at(ctx)
    kp, ki = loop_gain.gains(BANDWIDTH, DAMPING, hertz_per_code, tdc_step, F_TARGET)
    kp_field, ki_field = fields(kp, ki)
    start_lines = divider_start(ctx, frequency)
    codes = (coarse, preset)

    # The main run uses a tighter reltol, at which trap survives the whole run but the
    # self-biased reference no longer finds its operating point unaided, so every node
    # is seeded from the alignment run.
    first_edge, buffer_delay, _, seeds = alignment(ctx, codes, (kp_field, ki_field), start_lines)
    stop = first_edge + (CYCLES_BEFORE + CYCLES_SETTLE + CYCLES_JUDGED + 0.5) * T_REF
    table = ctx.folder / "loop.txt"
    deck_cpu = ctx.cpu
    ctx.simulate("loop", loop_deck(ctx, codes, (kp_field, ki_field), start_lines + seeds, first_edge, stop, table),
                 reltol=5e-4)
    deck_cpu = ctx.cpu - deck_cpu
    result, offsets, code_trace = judge(ctx, table, hertz_per_code)
    np.savetxt(ctx.folder / "offsets.csv", offsets * 1e12, header="divided-edge offset (ps), one per cycle", fmt="%.4f")
    np.savetxt(ctx.folder / "codes.csv", code_trace, header="fine code at each rising ref_clk edge", fmt="%d")
    result |= {
        "coarse_code": coarse, "fine_preset": preset, "fine_step_khz": hertz_per_code / 1e3,
        "preset_frequency_ghz": frequency / 1e9, "tdc_step_ps": tdc_step * 1e12,
        "kp": kp_field / 8, "ki": ki_field / 64, "deck_cpu_s": deck_cpu, "bench_cpu_s": ctx.cpu,
        "wall_s": clock.time() - started,
    }
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed-loop transistor bench")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--behavioural-tdc", type=float, metavar="STEP",
                        help="close the loop on the behavioural TDC of this step (s), for trials only")
    args = parser.parse_args(argv)
    folder = args.folder or spice.ROOT / "build" / "run" / "loop" / args.corner
    try:
        result = run(args.corner, folder, args.behavioural_tdc)
    except (BenchError, MeasurementError, spice.SimulationError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
