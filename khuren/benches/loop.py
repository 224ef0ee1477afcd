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

from khuren import regulated, spice
from khuren.benches import flow
from khuren.cosim.activity import ActivityError
from khuren.measure import loop as figures
from khuren.measure.edges import MeasurementError, crossings
from khuren.measure.flow import ReportError
from khuren.measure.waves import read_wrdata

F_TARGET = 4.0e9
F_REF = 125e6
T_REF = 1 / F_REF
RATIO = 32
STEP = 5e-12
REF_STEP = 40e-12
# loop_gain.gains() places 5 MHz with the 1.5-cycle loop delay included. The
# extra cycle of the retimed filter leaves that loop 60 degrees of phase margin,
# 15 dB of gain margin and 1.5 dB of peaking at tt, so the bandwidth and
# damping stand.
BANDWIDTH = 5e6
DAMPING = 1.0
REF_EDGE = 200e-12

# The reference steps after CYCLES_BEFORE cycles, the preset cycles included,
# and the deck runs CYCLES_AFTER more. The agreement is judged over the first
# CYCLES_AGREED cycles after the step, and lock_error_ps over the last
# CYCLES_JUDGED, which begin 16 cycles after the step, once the 5 MHz loop has
# settled.
CYCLES_BEFORE = 8
CYCLES_AFTER = 48
CYCLES_AGREED = 24
CYCLES_JUDGED = 32

# pi_cosim loads the preset on the third falling ref_clk edge and registers the
# TDC sample of cycle 2 there. Its first code answers that sample at the
# falling edge after cycle 3, where the LFSR also steps first.
PRESET_CYCLES = 3
FIRST_SAMPLE = PRESET_CYCLES - 1

COSIM = {True: spice.ROOT / "build" / "cosim" / "pi_cosim.so",
         False: spice.ROOT / "build" / "cosim" / "pi_cosim_nodither.so"}
OPTIONS = ".options method=trap reltol={reltol:g} itl1=500 abstol=1e-11 vntol=1e-5"
STEPPED = re.compile(r"^Note: Starting (dynamic gmin|true gmin|source) stepping", re.M)

# Newton finds the operating point of npn13G2 directly only below about 105 C,
# even from the exact solution, so below that a deck that needs stepping has a
# fault.
NEWTON_LIMIT_C = 105

RESISTORS = ("rhigh", "rppd", "rsil")

# defaults of the model where this bench measures nothing
BAND_STEP = 10.2e6          # architecture, section 3

# The power row is set at the typical corner, where the routed logic has its
# typical Liberty view.
POWER_CORNER = "tt"


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Run context
# ------------------------------------------------------------------------------

def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


class Context:
    """Corner, folder and the header and netlist files that every deck includes."""

    def __init__(self, corner, folder, dither=True):
        self.corner = corner
        self.dither = dither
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
        self.source = spice.source(self.netlist.read_text())
        self.cosim = COSIM[dither]
        if not self.cosim.is_file():
            raise BenchError(f"no d_cosim library {self.cosim}; run make cosim")
        self.bias_seeds = []
        self.chain_lines = []
        self.cpu = {}
        self.stepped = []
        self.swing = None
        self.load_ohm = None
        self.vdda_level = None
        self.overhead = 0.0

    def part(self, name):
        return Part(self, name)

    def simulate(self, name, body, reltol=1e-3, klu=False):
        options = OPTIONS.format(reltol=reltol) + (" klu" if klu else "")
        deck = "\n".join([f"* {name}", f".include {self.header}", f".include {self.netlist}", options, body,
                          ".end", ""])
        try:
            log = spice.run(deck, self.folder, name)
        except spice.SimulationError as error:
            raise BenchError(str(error)) from None

        stepped = STEPPED.findall(log)
        if stepped:
            self.stepped.append(f"{name} ({', '.join(stepped)})")
            if float(self.values["temp"]) <= NEWTON_LIMIT_C:
                raise BenchError(f"{name}: the operating point needed {stepped[-1]} stepping at {self.corner}")
        return log


class Part:
    """CPU seconds of one part of the bench, ngspice and Python together."""

    def __init__(self, ctx, name):
        self.ctx, self.name = ctx, name

    def __enter__(self):
        self.start = cpu_seconds()
        return self

    def __exit__(self, *_):
        self.ctx.cpu[self.name] = self.ctx.cpu.get(self.name, 0.0) + cpu_seconds() - self.start
        return False


# ------------------------------------------------------------------------------
# Netlist pieces
# ------------------------------------------------------------------------------

def tie(node, level, name):
    cell = "sg13g2_tiehi" if level else "sg13g2_tielo"
    return f"xtie_{name} {node} vdd 0 {cell}"


def code_ties(prefix, code, width):
    return [tie(f"{prefix}{bit}", (code >> bit) & 1, f"{prefix}{bit}") for bit in range(width)]


def supplies(ctx):
    return ["vvin vin 0 {vin}", "vvdd vdd 0 {vdd}", tie("en", 1, "en"), "xbg vin en vref 0 bandgap",
            "xreg vin vdda vdda en vref pgood vdd 0 regulator"]


def tank(ctx, coarse):
    """Oscillator with every load that hangs on the tank in the loop."""
    lines = [
        "xcoil tank_p tank_n vdda coil",
        "xbias en bias_ref ibias_dco ibias_div1 ibias_div2 ibias_c2c ibias_out vdda 0 bias",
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
    # steady peak current, so the tank starts at an upward zero crossing. The
    # common level is vdda as the regulator's start-up run left it, because a
    # tank held above vdda drives tens of mA through the coil at the start.
    level = ctx.vdda_level
    return f".ic v(tank_p)={level - 0.05:.6f} v(tank_n)={level + 0.05:.6f}"


def reference_path(source, buffered, out, codes):
    """ref_buffer and dither cell from a 50 ohm source to the TDC input."""
    return [f"rref_{out} {source} {buffered}_in 50",
            f"xrefbuf_{out} {buffered}_in {buffered} vdd 0 ref_buffer",
            f"xdither_{out} {buffered} {out} {' '.join(codes)} vdd 0 dither",
            f"xwire_{buffered} {buffered} 0 cparasitic c={{3f/cap_cpara}}"]


def reference(ctx, first_edge, step_after, stop):
    """Reference PWL with 200 ps edges, delayed by REF_STEP from edge step_after."""
    points, level = ["0 0"], ctx.vdd
    for cycle in range(int((stop - first_edge) / T_REF) + 2):
        start = first_edge + cycle * T_REF + (REF_STEP if cycle >= step_after else 0.0) - REF_EDGE / 2
        if start < 0:
            raise BenchError("the first reference edge falls before time zero")
        points += [f"{start:.6e} 0", f"{start + REF_EDGE:.6e} {level}",
                   f"{start + T_REF / 2:.6e} {level}", f"{start + T_REF / 2 + REF_EDGE:.6e} 0"]
    return [f"vref ref_source 0 pwl({' '.join(points)})",
            *reference_path("ref_source", "ref_buf", "ref_clk", ["d0", "d1", "d2"])]


def logic(ctx, preset, kp_field, ki_field):
    """PI filter and dither LFSR through d_cosim, driving the fine array and the dither cell."""
    fields = [(preset, 7), (kp_field, 7), (ki_field, 6)]
    constant = []
    for value, width in fields:
        if not 0 <= value < 1 << width:
            raise BenchError(f"{value} does not fit {width} bits of the logic's inputs")
        constant += ["d_one" if (value >> bit) & 1 else "d_zero" for bit in reversed(range(width))]
    inputs = "d_ref d_one d_early d_late " + " ".join(f"d_q{bit}" for bit in reversed(range(8)))

    # outputs: fine[6:0], d[2:0], error[6:0], integrator[6:0]
    outputs = [*(f"d_f{bit}" for bit in reversed(range(7))), *(f"d_d{bit}" for bit in reversed(range(3))),
               *(f"d_e{bit}" for bit in reversed(range(7))), *(f"d_i{bit}" for bit in reversed(range(7)))]
    codes = [*(f"d_f{bit}" for bit in reversed(range(7))), *(f"d_d{bit}" for bit in reversed(range(3)))]
    pins = [*(f"f{bit}" for bit in reversed(range(7))), *(f"d{bit}" for bit in reversed(range(3)))]
    return [
        "abridge [ref_clk early late q7 q6 q5 q4 q3 q2 q1 q0] "
        "[d_ref d_early d_late d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0] logic_in",
        "aone d_one logic_one",
        "azero d_zero logic_zero",
        f"alogic [{inputs} {' '.join(constant)}] [{' '.join(outputs)}] pi_logic",
        f"adac [{' '.join(codes)}] [{' '.join(pins)}] logic_out",
        ".model logic_in adc_bridge in_low={vdd/2-0.05} in_high={vdd/2+0.05} rise_delay=1p fall_delay=1p",
        ".model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p",
        ".model logic_one d_pullup",
        ".model logic_zero d_pulldown",
        f'.model pi_logic d_cosim simulation="{ctx.cosim}" delay=10p',
    ]


def transient(stop, vectors, table, raw=None):
    # Without a raw file only the table's vectors are kept, because every node
    # of the whole deck over 56 cycles would take about 3 GB.
    keep = [f"write {raw}"] if raw else []
    save = [] if raw else [f"save {' '.join(vectors)}"]
    return [".control", "set wr_singlescale", "set wr_vecnames", *save, f"tran {STEP} {stop:.6e} 0 {STEP}",
            f"wrdata {table} {' '.join(vectors)}", *keep, ".endc"]


def resistor_nodes(text, instances):
    """Nodes inside the given instances that touch nothing but the two ends of kit resistors.

    Under KLU a .nodeset needs the node's diagonal in the matrix, which such
    a node lacks, so the deck leaves its seed out. Its neighbours set it.
    """
    lines = re.sub(r"\n\+", " ", text).splitlines()
    subcircuits, current = {}, None
    for line in lines:
        words = line.split("$")[0].split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            subcircuits[current] = {"ports": [w.lower() for w in words[2:] if "=" not in w], "devices": []}
        elif keyword == ".ends":
            current = None
        elif current and not keyword.startswith("."):
            subcircuits[current]["devices"].append([w.lower() for w in words if "=" not in w])

    def inside(name, prefix):
        found = set()
        cell = subcircuits.get(name)
        if cell is None:
            return found
        touches = {}
        for device in cell["devices"]:
            resistor = device[0].startswith("x") and device[-1] in RESISTORS
            nodes = device[1:-1] if device[0].startswith("x") else device[1:3]
            for pin, node in enumerate(nodes):
                touches.setdefault(node, []).append(resistor and pin < 2)
            if device[0].startswith("x") and device[-1] in subcircuits:
                found |= inside(device[-1], f"{prefix}{device[0]}.")
        found |= {f"{prefix}{node}" for node, ends in touches.items()
                  if all(ends) and node not in cell["ports"] and node not in ("0", "gnd")}
        return found

    found = set()
    for instance, name in instances:
        found |= inside(name.lower(), f"{instance.lower()}.")
    return found


def klu_seeds(ctx, seeds, body):
    """The seeds that KLU can take in a deck."""
    instances = []
    for line in body.splitlines():
        words = [word for word in line.split() if "=" not in word]
        if words and words[0].lower().startswith("x"):
            instances.append((words[0], words[-1]))
    skipped = resistor_nodes(ctx.netlist.read_text(), instances)
    return [line for line in seeds if line.split("(", 1)[1].split(")", 1)[0].lower() not in skipped]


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
# Start-up state
# ------------------------------------------------------------------------------

def bias_start(ctx, load_ohm=200.0, stop=14e-6):
    """Node voltages of the regulator, its bandgap and the bias block after start-up from en, to seed every later deck.

    The bandgap, the regulator's bias cell and the bias block each have a
    dead state, so they are found the way the chip finds them: vin ramps up
    with en low, and en rises at 2 us. The regulator's and bandgap's nodes
    and vdda are held as .ic, because the whole deck's Newton did not find
    them from .nodeset, and the load resistor stands in for the vdda blocks so
    that the held pass-device gate carries their current. The run ends after
    the regulator has opened its reference filter.
    """
    raw = ctx.folder / "bias.raw"
    sinks = [f"xsink_{name} ibias_{name} 0 0 rppd w=1u l=30u" for name in ("dco", "div1", "div2", "c2c", "out")]
    body = ["vvin vin 0 pwl(0 0 1u {vin})", "vvdd vdd 0 {vdd}", "ven en_source 0 pwl(0 0 2u 0 2.0001u {vdd})",
            "ren en_source en 1k", "xbg vin en vref 0 bandgap", "xreg vin vdda vdda en vref pgood vdd 0 regulator",
            "xbias en bias_ref ibias_dco ibias_div1 ibias_div2 ibias_c2c ibias_out vdda 0 bias", *sinks,
            f"rload vdda 0 {load_ohm:.6g}",
            ".control", f"tran 2n {stop:.3e} 0 2n uic", f"write {raw}", ".endc"]
    ctx.simulate("bias", "\n".join(body))
    from khuren.benches.divider_ic import read_raw

    waves = read_raw(raw)
    try:
        current = waves["i(vvin)"] if "i(vvin)" in waves else waves["vvin#branch"]
        supplied, level = -float(current[-1]), float(waves["v(vdda)"][-1])
    except KeyError as missing:
        raise BenchError(f"the start-up run wrote no {missing}") from None
    # vin current that does not reach the load: the regulator's, the bandgap's and the bias block's
    ctx.overhead = supplied - level / load_ohm
    held = [line.replace(".nodeset", ".ic", 1) for line in nodesets(raw, point=-1)
            if line.startswith((".nodeset v(xreg.", ".nodeset v(xbg.", ".nodeset v(vdda)", ".nodeset v(vref)"))
            and regulated.held(line)]
    ctx.vdda_level = next(float(line.split("=", 1)[1]) for line in held if line.startswith(".ic v(vdda)="))
    return nodesets(raw, point=-1, within="xbias.") + held


def divider_start(ctx, swing=0.95, frequency=F_TARGET):
    """.ic lines of every divider and retiming node at an upward tank crossing, from the divider bench.

    Every deck carries them. Left free, the CML latches and the floating
    TSPC nodes have no unique DC state, and Newton did not find one at -40 C.
    """
    from khuren.benches import divider_ic

    nets = {"div1_p": "d2g_p", "div1_n": "d2g_n", "div2_p": "d1g_p", "div2_n": "d1g_n"}
    try:
        lines, _, _ = divider_ic.chain_ic(ctx.corner, frequency, names=("xdiv1", "xdiv2", "xc2c", "xdiv8"),
                                          nets=nets, settle=30e-9, swing=swing, runs=ctx.folder,
                                          case=f"divider_{swing:.3f}V")
    except (ValueError, spice.SimulationError) as error:
        raise BenchError(f"divider start-up state: {error}") from None
    return lines


def logic_side_start(ctx, ramp=0.5e-9, stop=3e-9):
    """Node voltages of the reference path, dither cell and TDC at time zero of the loop deck.

    The TDC arbiters are latches whose operating point alone Newton finds
    only by gmin stepping, so their state is found the way the chip finds it:
    vdd ramps up from zero with div_clk held at its start level, and the
    latches settle before the run ends.
    """
    raw = ctx.folder / "logic_side.raw"
    level = next((line.split("=")[1] for line in ctx.chain_lines if line.startswith(".ic v(div_clk)=")), None)
    if level is None:
        raise BenchError("the divider start-up state holds no div_clk level")
    body = [f"vvdd vdd 0 pwl(0 0 {ramp:.3e} {{vdd}})", "vref ref_source 0 0",
            *reference_path("ref_source", "ref_buf", "ref_clk", ["d0", "d1", "d2"]),
            *(tie(f"d{bit}", 0, f"d{bit}") for bit in range(3)),
            f"vdivlevel div_clk 0 {level}",
            "xtdc ref_clk div_clk q0 q1 q2 q3 q4 q5 q6 q7 early late vdd 0 tdc",
            *(f"xwire_{name} {name} 0 cparasitic c={{3f/cap_cpara}}"
              for name in (*(f"q{bit}" for bit in range(8)), "early", "late")),
            ".control", f"tran {STEP} {stop:.3e} 0 {STEP} uic", f"write {raw}", ".endc"]
    ctx.simulate("logic_side", "\n".join(body))
    return [line for line in nodesets(raw, point=-1)
            if not line.startswith((".nodeset v(div_clk)", ".nodeset v(vdd)"))]


# ------------------------------------------------------------------------------
# Oscillator codes at the deck's own step
# ------------------------------------------------------------------------------

def oscillator_frequency(ctx, coarse, fine, stop=14e-9, settle=4e-9):
    name = f"dco_c{coarse}_f{fine}"
    table = ctx.folder / f"{name}.txt"
    body = supplies(ctx) + tank(ctx, coarse) + chain() + code_ties("f", fine, 7)
    body += [tank_start(ctx), *ctx.chain_lines]
    body += transient(stop, ["v(tank_p)", "v(tank_n)", "v(vdda)", "i(vvin)"], table)
    ctx.simulate(name, "\n".join(body))
    wave = read_wrdata(table, ["v(tank_p)", "v(tank_n)", "v(vdda)", "i(vvin)"])
    keep = wave["time"] >= settle
    ctx.load_ohm = float(np.mean(wave["v(vdda)"][keep]) / (np.mean(-wave["i(vvin)"][keep]) - ctx.overhead))
    edges = crossings(wave["time"][keep], (wave["v(tank_p)"] - wave["v(tank_n)"])[keep], 0.0)
    if edges.size < 10:
        raise BenchError(f"the oscillator gave {edges.size} edges at coarse {coarse}, fine {fine}")
    swing = wave["v(tank_p)"][keep] - wave["v(tank_n)"][keep]
    ctx.swing = 0.5 * float(swing.max() - swing.min())
    return (edges.size - 1) / (edges[-1] - edges[0])


def next_coarse(measured, low, high):
    """Coarse code to run next, strictly between the bracket low and high.

    The code is predicted from the run nearest the target with the band step
    between the two nearest runs (the nominal step while there is one run),
    so the bracket closes in two or three runs rather than six.
    """
    nearest = sorted(measured, key=lambda code: abs(measured[code] - F_TARGET))
    step = BAND_STEP
    if len(nearest) > 1 and nearest[0] != nearest[1]:
        slope = (measured[nearest[0]] - measured[nearest[1]]) / (nearest[1] - nearest[0])
        if slope > 0:
            step = slope
    guess = nearest[0] + int(round((measured[nearest[0]] - F_TARGET) / step))
    return min(max(guess, low + 1), high - 1)


def find_codes(ctx, measured):
    """Coarse code nearest the target at mid fine code, then the fine step and the preset."""
    low, high = 0, 63
    measured = dict(measured)
    # more capacitance at a higher coarse code, so frequency falls with the code
    for code, frequency in measured.items():
        if frequency > F_TARGET:
            low = max(low, code)
        else:
            high = min(high, code)
    while high - low > 1:
        code = next_coarse(measured, low, high)
        measured[code] = oscillator_frequency(ctx, code, 64)
        if measured[code] > F_TARGET:
            low = code
        else:
            high = code
    for code in (low, high):
        if code not in measured:
            measured[code] = oscillator_frequency(ctx, code, 64)
    coarse = min((low, high), key=lambda code: abs(measured[code] - F_TARGET))
    fine = {64: measured[coarse], 80: oscillator_frequency(ctx, coarse, 80), 48: oscillator_frequency(ctx, coarse, 48)}
    if fine[80] <= fine[48]:
        raise BenchError("the fine code does not raise the frequency")
    preset = int(round(64 + (F_TARGET - fine[64]) / ((fine[80] - fine[48]) / 32)))
    if not 16 <= preset <= 112:
        raise BenchError(f"the fine preset {preset} lies too near a rail at coarse {coarse}")

    # The varactors are not linear over the span, so the step is taken at the
    # preset from a quadratic through every fine code run.
    if preset not in fine:
        fine[preset] = oscillator_frequency(ctx, coarse, preset)
    codes = np.array(sorted(fine))
    curve = np.polyfit(codes, [fine[code] for code in codes], 2)
    hertz_per_code = float(np.polyval(np.polyder(curve), preset))
    if hertz_per_code <= 0:
        raise BenchError(f"the fine step at code {preset} is not positive")
    return coarse, preset, hertz_per_code, fine


def fine_weights(runs, hertz_per_code):
    """Weight of each fine bit (Hz): binary at the step at the preset, with the carry into bit 6 from the runs.

    Code 64 against code 48 is bit 6 against bits 4 and 5, so the carry into bit 6,
    the largest step error of the drawn array, comes from the oscillator runs at
    fine codes 48 and 64.
    """
    missing = [code for code in (48, 64) if code not in runs]
    if missing:
        raise BenchError(f"no oscillator run at fine code {missing[0]}")
    weights = hertz_per_code * 2.0 ** np.arange(7)
    weights[6] = runs[64] - runs[48] + weights[4] + weights[5]
    if np.any(weights <= 0):
        raise BenchError("a fine bit does not raise the frequency in the oscillator runs")
    return weights


# ------------------------------------------------------------------------------
# TDC transfer
# ------------------------------------------------------------------------------

def tdc_transfer(ctx):
    """TDC edges, step, flag edges and dither step at the TDC pins, from the tdc bench's sweep."""
    from khuren.benches import tdc

    try:
        found = tdc.transfer_run(ctx.header.read_text(), ctx.netlist.read_text(), ctx.vdd, ctx.folder / "tdc")
    except (RuntimeError, ValueError, spice.SimulationError) as error:
        raise BenchError(f"TDC sweep: {error}") from None
    return {"edges": np.asarray(found["edges_s"], dtype=float), "step": float(found["step_s"]),
            "early": float(found["early_edge_s"]), "late": float(found["late_edge_s"]),
            "dither_step": float(found["dither_step_s"])}


# ------------------------------------------------------------------------------
# Edge measures
# ------------------------------------------------------------------------------

def pair_offsets(reference, divided, window=T_REF / 4):
    """Divided edge minus reference edge for every reference edge, from the divided edge nearest it."""
    reference = np.asarray(reference, dtype=float)
    divided = np.asarray(divided, dtype=float)
    if reference.size < 1 or divided.size < 1:
        raise MeasurementError("too few edges to pair")
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(divided) <= 0):
        raise MeasurementError("edge times must rise strictly")
    index = np.searchsorted(divided, reference)
    left = divided[np.clip(index - 1, 0, divided.size - 1)]
    right = divided[np.clip(index, 0, divided.size - 1)]
    nearest = np.where(np.abs(left - reference) <= np.abs(right - reference), left, right)
    offsets = nearest - reference
    far = np.flatnonzero(np.abs(offsets) > window)
    if far.size:
        raise MeasurementError(f"reference edge {far[0]} has no divided edge within {window * 1e12:.0f} ps")
    return offsets


def crossing_error(time, wave, level, edges):
    """Largest change of the crossing times when the linear interpolation is made cubic.

    Each edge is solved again on the cubic through the two samples either
    side of it, which bounds the interpolation error of the linear reading.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    worst = 0.0
    for edge in np.asarray(edges, dtype=float):
        index = np.searchsorted(time, edge)
        if index < 2 or index + 2 > time.size:
            raise MeasurementError("an edge lies too near the end of the waveform")
        span = slice(index - 2, index + 2)
        centre = time[index - 1]
        scale = time[index] - time[index - 1]
        polynomial = np.polyfit((time[span] - centre) / scale, wave[span] - level, 3)
        roots = np.roots(polynomial)
        real = roots[np.abs(roots.imag) < 1e-9].real
        real = real[(real >= -0.5) & (real <= 1.5)]
        if not real.size:
            raise MeasurementError("no cubic crossing beside a linear one")
        cubic = centre + scale * real[np.argmin(np.abs(centre + scale * real - edge))]
        worst = max(worst, abs(cubic - edge))
    return worst


def dither_delays(delays, codes):
    """Delay at code 0 and the step per code, a straight-line fit of the dither cell's delay."""
    delays = np.asarray(delays, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if delays.shape != codes.shape or delays.size < 2 or not np.all(np.isfinite(delays)):
        raise MeasurementError("each delay needs one code")
    if np.unique(codes).size < 2:
        raise MeasurementError("the dither code never changed")
    step, zero = np.polyfit(codes, delays, 1)
    return float(zero), float(step)


def decoded_ones(codes, dither, kp, ki, preset, first=FIRST_SAMPLE):
    """TDC count of every sample from cycle first on, by replaying the logic's filter on the codes.

    The code driven after cycle k + 1 answers the sample of cycle k, and
    each count moves it by Kp, so exactly one count (or flag) gives the code
    the deck shows. A flag reads as -1 (early) or 9 (late). At a rail of the
    fine code several counts fit, and the replay stops there.
    """
    from khuren.model.loop import PiFilter

    codes = np.asarray(codes, dtype=int)
    dither = np.asarray(dither, dtype=int)
    if codes.shape != dither.shape or codes.size <= first + 1:
        raise MeasurementError("each fine code needs one dither code")
    pi = PiFilter(kp, ki, integral=preset - 64, fine=preset)
    read = []
    for code, applied in zip(codes[first + 1:], dither[first:]):
        found = []
        for ones, early, late in [(count, False, False) for count in range(9)] + [(0, True, False), (8, False, True)]:
            trial = PiFilter(kp, ki, fine=pi.fine, fields=(pi.kp_field, pi.ki_field))
            trial.integral = pi.integral
            if trial.answer(ones, early, late, applied) == code:
                found.append(-1 if early else 9 if late else ones)
        if not found:
            raise MeasurementError(f"fine code {code} after cycle {first + 1 + len(read)} fits no count")
        if len(found) > 1:
            break
        count = found[0]
        pi.answer(min(max(count, 0), 8), count < 0, count > 8, applied)
        read.append(count)
    return np.array(read)


def quantizer_shift(lags, ones, edges, span=24e-12, resolution=0.05e-12):
    """Shift of the TDC edges that best explains the counts read in the loop, and the cycles it misses.

    A diagnostic of the sweep's edges, never a model parameter. Flagged
    cycles are left out. The shift is the middle of the run of shifts with
    the fewest misses.
    """
    lags = np.asarray(lags, dtype=float)
    ones = np.asarray(ones, dtype=int)
    edges = np.asarray(edges, dtype=float)
    if lags.shape != ones.shape or edges.shape != (8,) or np.any(np.diff(edges) <= 0):
        raise MeasurementError("each lag needs one count, and the edges must be eight rising values")
    keep = (ones >= 0) & (ones <= 8)
    if np.count_nonzero(keep) < 4 or not np.all(np.isfinite(lags)):
        raise MeasurementError("too few unflagged cycles to place the TDC edges")
    shifts = np.arange(-span, span + resolution / 2, resolution)
    misses = np.array([np.count_nonzero(np.searchsorted(edges + shift, lags[keep], side="right") != ones[keep])
                       for shift in shifts])
    best = np.flatnonzero(misses == misses.min())
    runs = np.split(best, np.flatnonzero(np.diff(best) > 1) + 1)
    widest = max(runs, key=len)
    return float(shifts[widest].mean()), int(misses.min())


# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------

VECTORS = ["v(tank_p)", "v(tank_n)", "v(ref_buf)", "v(ref_clk)", "v(div_clk)", "v(early)", "v(late)",
           *(f"v(f{bit})" for bit in range(7)), *(f"v(d{bit})" for bit in range(3)), "i(vvin)", "i(vvdd)"]


def loop_deck(ctx, codes, fields, start_lines, first_edge, stop, table, raw=None):
    coarse, preset = codes
    body = supplies(ctx) + tank(ctx, coarse) + chain()
    body += reference(ctx, first_edge, CYCLES_BEFORE, stop)
    body += ["xtdc ref_clk div_clk q0 q1 q2 q3 q4 q5 q6 q7 early late vdd 0 tdc"]
    body += [f"xwire_{name} {name} 0 cparasitic c={{3f/cap_cpara}}"
             for name in (*(f"q{bit}" for bit in range(8)), "early", "late")]
    body += logic(ctx, preset, *fields)
    body += [tank_start(ctx), *ctx.chain_lines, *start_lines]
    body += transient(stop, VECTORS, table, raw)
    return "\n".join(body)


def alignment(ctx, codes, fields, seeds):
    """First divided edge and the reference path's delay, from a short run of the whole deck."""
    table = ctx.folder / "align.txt"
    probe = 3e-9
    raw = ctx.folder / "align.raw"
    ctx.simulate("align", loop_deck(ctx, codes, fields, seeds, probe, probe + 9e-9, table, raw))
    wave = read_wrdata(table, VECTORS)
    threshold = ctx.vdd / 2
    divided = crossings(wave["time"], wave["v(div_clk)"], threshold)
    referenced = crossings(wave["time"], wave["v(ref_clk)"], threshold)
    if divided.size == 0 or referenced.size == 0:
        raise BenchError("no divided or reference edge in the alignment run")
    path_delay = referenced[0] - probe
    edge = divided[0]
    while edge - path_delay < 1e-9:
        edge += T_REF
    return edge - path_delay, nodesets(raw)


def dither_sequence(cycles):
    """Dither code at each reference edge of the deck: 0 until the LFSR steps first, after the preset cycles."""
    from khuren.model import constants
    from khuren.model.loop import Lfsr

    lfsr = Lfsr(constants.package().lfsr_track_seed)
    codes = np.zeros(cycles, dtype=int)
    for cycle in range(PRESET_CYCLES + 1, cycles):
        codes[cycle] = lfsr.step()
    return codes


def judge(ctx, table, hertz_per_code):
    wave = read_wrdata(table, VECTORS)
    time, threshold = wave["time"], ctx.vdd / 2
    buffered = crossings(time, wave["v(ref_buf)"], threshold)
    referenced = crossings(time, wave["v(ref_clk)"], threshold)
    divided = crossings(time, wave["v(div_clk)"], threshold)
    oscillator = crossings(time, wave["v(tank_p)"] - wave["v(tank_n)"], 0.0)
    cycles = CYCLES_BEFORE + CYCLES_AFTER
    if buffered.size < cycles or referenced.size < cycles:
        raise BenchError(f"only {min(buffered.size, referenced.size)} reference edges in the run, {cycles} wanted")
    buffered, referenced = buffered[:cycles], referenced[:cycles]

    # flags before the step
    falling = crossings(time, wave["v(ref_clk)"], threshold, rising=False)
    before = falling[(falling > referenced[0]) & (falling < referenced[CYCLES_BEFORE])]
    flagged = [name for name in ("early", "late") if np.any(np.interp(before, time, wave[f"v({name})"]) > threshold)]
    if flagged:
        raise BenchError(f"the TDC raised {' and '.join(flagged)} before the reference step")

    # dither code applied to each reference edge, and the delay it adds
    dither = figures.sample_code(time, [wave[f"v(d{bit})"] for bit in range(3)], buffered - 0.5e-9, threshold)
    delays = referenced - buffered
    if ctx.dither:
        zero, dither_step = dither_delays(delays, dither)
        expected = dither_sequence(cycles)
        if not np.array_equal(dither, expected):
            parted = int(np.flatnonzero(dither != expected)[0])
            raise BenchError(f"the dither code departs from the LFSR sequence at cycle {parted}: "
                             f"{dither[parted]} where {expected[parted]} was due")
    else:
        if np.any(dither):
            raise BenchError("the dither code moved in a run without dither")
        zero, dither_step = float(np.mean(delays)), None

    # edges against the buffered reference, and against the undelayed, unstepped one for the model
    offsets = pair_offsets(buffered + zero, divided)
    if offsets.size < cycles:
        raise BenchError(f"{offsets.size} divided edges paired with {cycles} reference edges")
    stepped = np.where(np.arange(cycles) >= CYCLES_BEFORE, REF_STEP, 0.0)
    unstepped = offsets + stepped
    accuracy = crossing_error(time, wave["v(div_clk)"], threshold, buffered + zero + offsets) \
        + crossing_error(time, wave["v(ref_buf)"], threshold, buffered)
    if accuracy > 0.5e-12:
        raise BenchError(f"edge offsets read to {accuracy * 1e12:.2f} ps, not 0.5 ps")

    # The code that answers the stepped edge is driven at the second falling edge after it.
    bits = [wave[f"v(f{bit})"] for bit in range(7)]
    codes = figures.sample_code(time, bits, referenced + T_REF / 2 + 1e-9, threshold)
    move = figures.code_move(codes, CYCLES_BEFORE + 1, before=CYCLES_BEFORE - PRESET_CYCLES - 1)
    window = time >= referenced[0]
    volts_at_input = float(ctx.params["vin"])
    power = figures.mean_power(time[window], [-wave["i(vvin)"][window], -wave["i(vvdd)"][window]],
                               [volts_at_input, ctx.vdd])
    result = {
        "lock_error_ps": figures.lock_error(offsets, CYCLES_JUDGED) * 1e12,
        "count_error": figures.count_error(oscillator, divided, RATIO),
        "correction_sign": figures.correction_sign(move, hertz_per_code, -1.0),
        "power_transistor_mw": power * 1e3,
        "power_vin_mw": figures.mean_power(time[window], [-wave["i(vvin)"][window]], [volts_at_input]) * 1e3,
        "power_vdd_mw": figures.mean_power(time[window], [-wave["i(vvdd)"][window]], [ctx.vdd]) * 1e3,
        "settled_offset_ps": float(np.median(unstepped[-CYCLES_JUDGED:])
                                   - np.median(unstepped[PRESET_CYCLES:CYCLES_BEFORE])) * 1e12,
        "first_move_codes": move,
        "offset_read_ps": accuracy * 1e12,
        "dither_zero_ps": zero * 1e12,
    }
    trace = {"offsets": offsets, "unstepped": unstepped, "codes": codes, "dither": dither,
             "dither_step": dither_step, "pin_lags": pair_offsets(referenced, divided)}
    return result, trace


# ------------------------------------------------------------------------------
# Model from the deck's own state
# ------------------------------------------------------------------------------

def model_parameters(ctx, codes, runs, hertz_per_code, tdc):
    """Model parameters from this bench's block runs, with stated defaults elsewhere, none from the deck."""
    from khuren.model.parameters import Parameters

    # The measured band passes through the run at the preset with the bit
    # weights of the fine runs, and every other band is that one moved by the
    # nominal band step.
    coarse, preset = codes
    weights = fine_weights(runs, hertz_per_code)
    low = runs[preset] - ((preset >> np.arange(7)) & 1) @ weights
    band_low = low + (coarse - np.arange(64)) * BAND_STEP
    band_high = band_low + weights.sum()
    run = f"{ctx.source}, loop bench at {ctx.corner}"
    return Parameters(
        corner=ctx.corner, band_low=band_low, band_high=band_high, fine_weights=weights, tdc_edges=tdc["edges"],
        early_edge=tdc["early"], late_edge=tdc["late"], dither_step=tdc["dither_step"],
        sources={
            "band_low": f"{run}, oscillator runs at coarse {coarse} (other bands: default {BAND_STEP / 1e6:g} MHz step)",
            "band_high": f"{run}, oscillator runs at fine codes 48, 64, 80 and {preset}",
            "fine_weights": f"{run}, binary at the fine step at the preset, the carry into bit 6 from codes 48 and 64",
            "tdc_edges": f"{run}, TDC sweep of the tdc bench with div from a copy of tspc_div8's output latch, "
                         "lags at the TDC pins",
            "early_edge": f"{run}, TDC sweep of the tdc bench, as the edges",
            "late_edge": f"{run}, TDC sweep of the tdc bench, as the edges",
            "dither_step": f"{run}, dither codes 0 to 7 in the tdc bench's deck",
            "loop_delay": "default, 1.5 reference cycles: the filter's sample register and the falling edge "
                          "that drives the codes",
            "noise": "none, the deck is noiseless",
        })


def model_step(ctx, params, kp, ki, codes, first_offset):
    """Divided-edge offsets and fine codes of the model started from the deck's state at its first sample."""
    from khuren.model import constants
    from khuren.model.loop import step_run

    coarse, preset = codes
    seed = constants.package().lfsr_track_seed
    record = step_run(params, kp, ki, first_offset, coarse, preset, preset - 64, seed,
                      step_s=REF_STEP, before=CYCLES_BEFORE - FIRST_SAMPLE, after=CYCLES_AGREED,
                      dither=ctx.dither, dither_applied=0, record=True)
    return np.asarray(record["offset_s"], dtype=float), np.asarray(record["fine"], dtype=int), seed


def codes_agree(deck_codes, model_codes):
    """Cycles from the first in which the deck's fine code equals the model's, up to the first that differs.

    The step mismatch reads a loop whose code lands a cycle late at about
    16%, inside its limit, so the codes themselves show the loop delay: they
    agree until the TDC decisions of the two loops first part.
    """
    deck_codes = np.asarray(deck_codes)
    model_codes = np.asarray(model_codes)
    if deck_codes.ndim != 1 or deck_codes.shape != model_codes.shape or deck_codes.size == 0:
        raise MeasurementError("the deck and model codes must be equal non-empty sequences")
    differ = np.flatnonzero(deck_codes != model_codes)
    return int(differ[0]) if differ.size else int(deck_codes.size)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def run(corner, folder, dither=True):
    from khuren import loop_gain
    from khuren.model.agreement import step_mismatch_pct

    started = clock.time()
    ctx = Context(corner, folder, dither)
    if corner == POWER_CORNER:
        flow.built()
    with ctx.part("bias"):
        ctx.bias_seeds = bias_start(ctx)
    with ctx.part("divider"):
        ctx.chain_lines = divider_start(ctx)
    with ctx.part("codes"):
        first = {31: oscillator_frequency(ctx, 31, 64)}

    # The divider state is taken again at the tank swing of the first run. A
    # divider started at the wrong swing makes a large start transient, and
    # npn13G2 above about 107 C can then stop the transient. The regulator is
    # started again with the load that run drew from vin.
    with ctx.part("divider"):
        ctx.chain_lines = divider_start(ctx, swing=ctx.swing)
    with ctx.part("bias"):
        ctx.bias_seeds = bias_start(ctx, load_ohm=ctx.load_ohm)
    with ctx.part("codes"):
        coarse, preset, hertz_per_code, runs = find_codes(ctx, first)
        frequency = runs[preset]

    # The last oscillator run holds the preset codes, so its load seeds the deck.
    with ctx.part("bias"):
        ctx.bias_seeds = bias_start(ctx, load_ohm=ctx.load_ohm)
    with ctx.part("tdc"):
        tdc = tdc_transfer(ctx)
    try:
        kp, ki = loop_gain.gains(BANDWIDTH, DAMPING, hertz_per_code, tdc["step"], F_TARGET)
        kp_field, ki_field, kp, ki = loop_gain.cosim_fields(kp, ki)
    except loop_gain.LoopError as error:
        raise BenchError(str(error)) from None
    codes = (coarse, preset)

    # The main run uses a tighter reltol, so every node is seeded from the
    # operating point of the alignment run, which is the same deck. KLU takes
    # about the same time points and Newton iterations as SPARSE in cuts of the
    # deck, at 11 to 13% less CPU.
    with ctx.part("alignment"):
        first_edge, seeds = alignment(ctx, codes, (kp_field, ki_field), logic_side_start(ctx))
    stop = first_edge + (CYCLES_BEFORE + CYCLES_AFTER + 0.5) * T_REF
    table = ctx.folder / "loop.txt"
    with ctx.part("deck"):
        body = loop_deck(ctx, codes, (kp_field, ki_field), [], first_edge, stop, table)
        seeds = klu_seeds(ctx, seeds, body)
        ctx.simulate("loop", loop_deck(ctx, codes, (kp_field, ki_field), seeds, first_edge, stop, table),
                     reltol=5e-4, klu=True)
        result, trace = judge(ctx, table, hertz_per_code)

    # The model takes the sweep's edges as they stand. The shift that would
    # explain the deck's own TDC decisions is printed beside the figure only.
    with ctx.part("model"):
        params = model_parameters(ctx, codes, runs, hertz_per_code, tdc)
        ones = decoded_ones(trace["codes"], trace["dither"], kp, ki, preset)
        lags = trace["pin_lags"][FIRST_SAMPLE:FIRST_SAMPLE + ones.size]
        shift, missed = quantizer_shift(lags, ones, tdc["edges"])
        first_offset = float(trace["unstepped"][FIRST_SAMPLE])
        model, model_codes, seed = model_step(ctx, params, kp, ki, codes, first_offset)
        agreed = codes_agree(trace["codes"][FIRST_SAMPLE:FIRST_SAMPLE + model_codes.size], model_codes)
        deck = trace["unstepped"][FIRST_SAMPLE:CYCLES_BEFORE + CYCLES_AGREED]
        mismatch = step_mismatch_pct(deck, model, before=CYCLES_BEFORE - FIRST_SAMPLE, after=CYCLES_AGREED,
                                     step_s=REF_STEP)

    # The logic runs as Verilog in the deck and draws nothing there, so the
    # routed logic's power is added from its own TRACK run.
    if corner == POWER_CORNER:
        with ctx.part("logic_power"):
            logic = flow.logic_power(ctx.folder / "logic_power")
        result |= {"power_logic_mw": logic["power_mw"],
                   "power_mw": figures.total_power_mw(result["power_transistor_mw"], logic["power_mw"])}

    np.savetxt(ctx.folder / "offsets.csv", np.column_stack([trace["offsets"] * 1e12, trace["codes"], trace["dither"]]),
               header=f"{ctx.source}, loop bench, {corner}, dither {'on' if dither else 'off'}\n"
                      "divided-edge offset (ps) against the buffered reference, fine code, dither code; one a cycle",
               fmt=["%.4f", "%d", "%d"])
    np.savetxt(ctx.folder / "model.csv", np.column_stack([deck * 1e12, model * 1e12]),
               header=f"divided-edge offset (ps) against the unstepped reference from cycle {FIRST_SAMPLE}: "
                      f"{ctx.source} (loop bench, {corner}), model started from its state", fmt="%.4f")
    params.to_json(ctx.folder / "parameters.json")

    result |= {
        "step_mismatch_pct": mismatch,
        "codes_agree_cycles": agreed,
        "coarse_code": coarse, "fine_preset": preset, "fine_step_khz": hertz_per_code / 1e3,
        "preset_frequency_ghz": frequency / 1e9, "tdc_step_ps": tdc["step"] * 1e12,
        "dither_step_ps": params.dither_step * 1e12, "first_offset_ps": first_offset * 1e12,
        "tdc_loop_shift_ps": shift * 1e12, "tdc_loop_missed": missed,
        "lfsr_seed": seed, "kp": kp, "ki": ki,
        "tank_swing_v": ctx.swing, "op_stepped_decks": len(ctx.stepped),
    }
    if trace["dither_step"] is not None:
        result["deck_dither_step_ps"] = trace["dither_step"] * 1e12
    result |= {f"cpu_{name}_s": seconds for name, seconds in ctx.cpu.items()}
    result["cpu_s"] = sum(ctx.cpu.values())
    result["wall_s"] = clock.time() - started
    return result, ctx


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed-loop transistor bench")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--no-dither", action="store_true", help="close the loop on the logic built without dither")
    args = parser.parse_args(argv)
    name = args.corner + ("_nodither" if args.no_dither else "")
    folder = args.folder or spice.ROOT / "build" / "run" / "loop" / name
    try:
        result, ctx = run(args.corner, folder, not args.no_dither)
    except (BenchError, MeasurementError, spice.SimulationError, flow.FlowError, ActivityError, ReportError,
            ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    print(f"# {ctx.source}, loop bench at {args.corner}, dither {'off' if args.no_dither else 'on'}, run in {folder}")
    print(f"# lock_error_ps over the last {CYCLES_JUDGED} of {CYCLES_AFTER} cycles after the step "
          f"(cycles {CYCLES_BEFORE + CYCLES_AFTER - CYCLES_JUDGED} to {CYCLES_BEFORE + CYCLES_AFTER - 1})")
    print(f"# step_mismatch_pct: loop: transistor deck at {args.corner} against the model started from the deck's state")
    print(f"# codes_agree_cycles: cycles from the load edge (cycle {FIRST_SAMPLE}) in which the deck's fine code "
          f"equals the model's; the code that answers the step is driven after cycle {CYCLES_BEFORE + 1}")
    print("# power_transistor_mw: vin and vdd sources of the deck from its first reference edge (transistors)")
    if "power_mw" in result:
        print(f"# power_logic_mw: routed logic of {flow.ROUTED.relative_to(spice.ROOT)} at the typical Liberty "
              f"corner with TRACK activity (estimate, run in {ctx.folder / 'logic_power'}); "
              "power_mw: both together")
    if ctx.stepped:
        print(f"# operating point by gmin stepping in: {' '.join(ctx.stepped)}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
