# ==============================================================================
# divider_ic.py: divider chain bench and loop start-up state
# ==============================================================================
import argparse
import re
import resource
import sys
from pathlib import Path

import numpy as np

from khuren import spice

ROOT = spice.ROOT
DECK = ROOT / "benches" / "divider" / "chain.sp"
RUNS = ROOT / "build" / "run" / "divider"
CIRCUITS = ("cml_div2.sp", "cml2cmos.sp", "tspc_div8.sp")
BLOCKS = ("x_div1", "x_div2", "x_c2c", "x_div8")
NETS = ("div1_p", "div1_n", "div2_p", "div2_n", "clk_1g", "div_clk", "j0", "j1", "j2", "j3")
SUPPLIES = {"div1": "vsdiv1", "div2": "vsdiv2", "c2c_vdda": "vsc2ca", "c2c_vdd": "vsc2cd", "div8": "vsdiv8"}
STEP = 5e-12
# The TSPC output nodes float while clk is low, so the first operating point
# holds the counter in state 0000 and the dividers off balance.
START = [".ic v(clk_1g)=0 v(div1_p)=2.4 v(div1_n)=2.2 v(div2_p)=2.4 v(div2_n)=2.2",
         ".ic v(x_div8.b0)=1.2 v(x_div8.b1)=1.2 v(x_div8.b2)=1.2 v(x_div8.b3)=1.2",
         ".ic v(x_div8.x0)=0 v(x_div8.xf1.x)=1.2 v(x_div8.xf2.x)=1.2 v(x_div8.xf3.x)=1.2",
         ".ic v(x_div8.y0)=1.2 v(x_div8.xf1.y)=1.2 v(x_div8.xf2.y)=1.2 v(x_div8.xf3.y)=1.2",
         ".ic v(x_div8.x5)=1.2 v(x_div8.q5)=0"]
RATIO = 32


# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------
def read_raw(path):
    """Vectors of a binary ngspice transient raw file, by lower-case name."""
    data = Path(path).read_bytes()
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise ValueError(f"{path} is not a binary raw file")
    head = data[:mark].decode("latin-1").splitlines()
    count = points = None
    names = []
    for number, line in enumerate(head):
        key, _, value = line.partition(":")
        if key == "No. Variables":
            count = int(value)
        elif key == "No. Points":
            points = int(value)
        elif key == "Variables":
            names = [head[number + 1 + k].split()[1].lower() for k in range(count)]
    if not names or points is None:
        raise ValueError(f"{path} has no variable list")
    table = np.frombuffer(data, dtype="<f8", count=count * points, offset=mark + 8)
    table = table.reshape(points, count)
    return {name: table[:, k] for k, name in enumerate(names)}


def voltage(raw, node):
    if node in ("0", "gnd"):
        return np.zeros_like(raw["time"])
    for key in (f"v({node})", node):
        if key in raw:
            return raw[key]
    raise KeyError(f"no node {node} in the run")


# ------------------------------------------------------------------------------
# Waveform measures
# ------------------------------------------------------------------------------
def crossings(time, wave, level, rising=True):
    """Interpolated times where wave passes level in one direction."""
    time = np.asarray(time, float)
    wave = np.asarray(wave, float) - level
    if time.shape != wave.shape or time.size < 2:
        raise ValueError("time and wave must be equal vectors of two or more points")
    before, after = wave[:-1], wave[1:]
    hit = (before < 0) & (after >= 0) if rising else (before > 0) & (after <= 0)
    index = np.nonzero(hit)[0]
    share = before[index] / (before[index] - after[index])
    return time[index] + share * (time[index + 1] - time[index])


def interpolate(time, wave, instant):
    return float(np.interp(instant, time, wave))


def stage_delay(inputs, outputs, period):
    """Mean time from each output edge back to the latest input edge."""
    inputs = np.sort(np.asarray(inputs, float))
    delays = []
    for edge in outputs:
        earlier = inputs[inputs < edge]
        if earlier.size:
            delays.append(edge - earlier[-1])
    if not delays:
        raise ValueError("no output edge follows an input edge")
    delays = np.array(delays)
    if delays.max() > 0.5 * period:
        raise ValueError(f"stage delay {delays.max():.3g} s exceeds half the input period")
    return float(delays.mean())


def duty(time, wave, level):
    rise = crossings(time, wave, level, True)
    if rise.size < 2:
        raise ValueError("fewer than one full cycle")
    fall = crossings(time, wave, level, False)
    fall = fall[fall > rise[0]]
    cycles = min(len(rise) - 1, len(fall))
    if cycles < 1:
        raise ValueError("fewer than one full cycle")
    period = np.diff(rise[:cycles + 1])
    return float(np.mean((fall[:cycles] - rise[:cycles]) / period))


# ------------------------------------------------------------------------------
# Netlist view
# ------------------------------------------------------------------------------
def _joined(text):
    return re.sub(r"\n\+", " ", text)


def subcircuit_ports():
    ports = {}
    for name in CIRCUITS:
        for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+([^\n]*)", _joined((ROOT / "circuits" / name).read_text())):
            ports[match.group(1).lower()] = [p.lower() for p in match.group(2).split() if "=" not in p]
    return ports


def transistors(kind):
    """(subcircuit, instance, nodes) of every kit device of one kind in the chain circuits."""
    found = []
    for name in CIRCUITS:
        current = None
        for line in _joined((ROOT / "circuits" / name).read_text()).splitlines():
            words = line.split("$")[0].split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                current = words[1].lower()
            lowered = [w.lower() for w in words]
            if lowered[0].startswith("x") and kind in lowered:
                found.append((current, lowered[0], lowered[1:lowered.index(kind)]))
    return found


def chain_instances():
    found = {}
    for line in _joined(DECK.read_text()).splitlines():
        words = line.split()
        if words and words[0].lower() in BLOCKS:
            nodes = [w.lower() for w in words[1:] if "=" not in w]
            found[words[0].lower()] = (nodes[-1], nodes[:-1])
    return found


def npn_nodes():
    """(label, collector, emitter) top-level names of every npn13G2 in the chain."""
    ports, instances = subcircuit_ports(), chain_instances()
    found = []
    for block, (subckt, nets) in instances.items():
        binding = dict(zip(ports[subckt], nets))
        flat = lambda node: binding.get(node, f"{block}.{node}")
        for owner, name, nodes in transistors("npn13g2"):
            if owner == subckt:
                found.append((f"{block}.{name}", flat(nodes[0]), flat(nodes[2])))
    return found


# ------------------------------------------------------------------------------
# Chain runs
# ------------------------------------------------------------------------------
def chain_deck(corner, frequency, stop, start=0.0, phase=0.0, ic=(), swing=0.95):
    includes = "".join(f".include {ROOT / 'circuits' / name}\n" for name in CIRCUITS)
    default = ".param freq=4e9 swing=0.95 phase=0"
    if default not in DECK.read_text():
        raise ValueError(f"{DECK} lost its line {default!r}")
    body = DECK.read_text().replace(default, f".param freq={frequency:.6g} swing={swing} phase={phase:.6f}")
    lines = [f"* divider chain, {corner}, {frequency / 1e9:g} GHz", spice.header(corner), includes, body,
             *(ic or START), ".options method=trap",
             f".tran {STEP:g} {stop:.6g} {start:.6g} {STEP:g}",
             ".control", "run", "write chain.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_chain(corner, frequency, stop, start=0.0, phase=0.0, ic=(), case=None, swing=0.95, runs=RUNS):
    """Run the chain and return the raw vectors and the CPU seconds ngspice took."""
    folder = Path(runs) / (case or f"chain_{corner}_{frequency / 1e9:g}")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(chain_deck(corner, frequency, stop, start, phase, ic, swing), folder, "chain")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return read_raw(folder / "chain.raw"), cpu


def chain_figures(raw, corner, frequency, settle):
    """Ratio, delays, currents and stress of one chain run, after settle."""
    time = raw["time"]
    vdd = spice.corner(corner)["vdd"]
    tank = voltage(raw, "tank_p") - voltage(raw, "tank_n")
    div1 = voltage(raw, "div1_p") - voltage(raw, "div1_n")
    div2 = voltage(raw, "div2_p") - voltage(raw, "div2_n")
    clock = voltage(raw, "clk_1g")
    out = voltage(raw, "div_clk")
    keep = time >= settle
    t = time[keep]

    tank_up = crossings(t, tank[keep], 0.0, True)
    tank_edges = np.sort(np.concatenate([tank_up, crossings(t, tank[keep], 0.0, False)]))
    div1_edges = np.sort(np.concatenate([crossings(t, div1[keep], 0.0, r) for r in (True, False)]))
    div2_edges = np.sort(np.concatenate([crossings(t, div2[keep], 0.0, r) for r in (True, False)]))
    clock_fall = crossings(t, clock[keep], vdd / 2, False)
    out_rise = crossings(t, out[keep], vdd / 2, True)
    if len(out_rise) < 3:
        raise ValueError("div_clk has fewer than three rising edges after settling")

    period = 1.0 / frequency
    tank_period = np.mean(np.diff(tank_up))
    first, last = out_rise[0], out_rise[-1]
    counted = np.sum((tank_up > first) & (tank_up <= last))
    figures = {
        "ratio": counted / (len(out_rise) - 1),
        "ratio_time": np.mean(np.diff(out_rise)) / tank_period,
        "delay_div1_ps": stage_delay(tank_edges, div1_edges, period) * 1e12,
        "delay_div2_ps": stage_delay(div1_edges, div2_edges, 2 * period) * 1e12,
        "delay_c2c_ps": stage_delay(div2_edges, clock_fall, 4 * period) * 1e12,
        "delay_div8_ps": stage_delay(clock_fall, out_rise, 4 * period) * 1e12,
        "duty_clk_1g": duty(t, clock[keep], vdd / 2),
        "duty_div_clk": duty(t, out[keep], vdd / 2),
    }
    figures["delay_ps"] = sum(figures[k] for k in ("delay_div1_ps", "delay_div2_ps", "delay_c2c_ps", "delay_div8_ps"))

    window = (time >= first) & (time <= last)
    span = time[window]
    for label, source in SUPPLIES.items():
        current = raw[f"i({source})"] if f"i({source})" in raw else raw[f"{source}#branch"]
        figures[f"i_{label}_ma"] = np.trapezoid(current[window], span) / (span[-1] - span[0]) * 1e3

    omega = 2 * np.pi * frequency
    rotate = np.exp(-1j * omega * span)
    for side in ("p", "n"):
        node = voltage(raw, f"tank_{side}")[window]
        current = (voltage(raw, f"drive_{side}")[window] - node) / 150.0
        admittance = np.trapezoid(current * rotate, span) / np.trapezoid(node * rotate, span)
        figures[f"tank_load_{side}_ff"] = admittance.imag / omega * 1e15
        figures[f"tank_load_{side}_kohm"] = 1e-3 / admittance.real

    worst_dc = worst_peak = -np.inf
    for label, collector, emitter in npn_nodes():
        vce = voltage(raw, collector)[window] - voltage(raw, emitter)[window]
        dc = np.trapezoid(vce, span) / (span[-1] - span[0])
        if dc > worst_dc:
            worst_dc, figures["vce_dc_device"] = dc, label
        if vce.max() > worst_peak:
            worst_peak, figures["vce_peak_device"] = vce.max(), label
    figures["vce_dc_max"], figures["vce_peak_max"] = worst_dc, worst_peak
    thin = [voltage(raw, node)[window].max() for node in ("x_c2c.gp", "x_c2c.gn", "x_div1.tailm", "x_div2.tailm")]
    figures["thin_oxide_max"] = max(thin)
    ports = [voltage(raw, node)[window].mean() for node in ("bias_div1", "bias_div2", "bias_c2c")]
    figures["ibias_port_min"], figures["ibias_port_max"] = min(ports), max(ports)
    figures["clock_bias_div1"] = voltage(raw, "x_div1.vcm")[window].mean()
    return figures


# ------------------------------------------------------------------------------
# Start-up state
# ------------------------------------------------------------------------------
def state_nodes(raw):
    """Internal nodes of the four blocks and the nets between them."""
    names = [key[2:-1] for key in raw if key.startswith("v(") and key.endswith(")")]
    inside = [n for n in names if n.split(".")[0] in BLOCKS and "." in n]
    return inside + [n for n in NETS if n in names]


def chain_ic(corner="tt", frequency=4e9, names=BLOCKS, nets=None, settle=60e-9, lead=1e-9, swing=0.95, case=None,
             runs=RUNS):
    """.ic lines of the chain at an upward tank crossing, and the time from it to the next div_clk rise.

    names replaces x_div1, x_div2, x_c2c and x_div8 (for example "xtop.x_div1"), and nets maps the
    nets between the blocks (div1_p ... j3) to the loop deck's names. The returned instant is the
    first upward crossing after settle whose next div_clk rising edge comes at least lead later.
    """
    if len(names) != len(BLOCKS):
        raise ValueError("names needs one instance for each of the four blocks")
    rename = dict(zip(BLOCKS, names))
    nets = {net: net for net in NETS} | dict(nets or {})
    stop = settle + 3 * RATIO / frequency
    raw, _ = run_chain(corner, frequency, stop, case=case or f"ic_{corner}_{frequency / 1e9:g}", swing=swing,
                       runs=runs)
    time = raw["time"]
    vdd = spice.corner(corner)["vdd"]
    tank = voltage(raw, "tank_p") - voltage(raw, "tank_n")
    rises = crossings(time, voltage(raw, "div_clk"), vdd / 2, True)
    logic = [voltage(raw, net) for net in ("clk_1g", "div_clk", "j0", "j1", "j2", "j3")]

    # Skip instants inside a CMOS edge, so the loop deck starts with settled logic levels.
    def settled(instant):
        return all(min(level, vdd - level) < 0.1 * vdd for level in (interpolate(time, wave, instant) for wave in logic))

    for instant in crossings(time, tank, 0.0, True):
        later = rises[rises > instant + lead]
        if instant >= settle and later.size and settled(instant):
            break
    else:
        raise ValueError("no settled tank crossing with a div_clk edge after it; lengthen the run")
    delay = float(later[0] - instant)

    lines = []
    for node in state_nodes(raw):
        value = interpolate(time, voltage(raw, node), instant)
        block, _, rest = node.partition(".")
        target = f"{rename[block]}.{rest}" if rest else nets[node]
        lines.append(f".ic v({target})={value:.6f}")
    return lines, delay, instant


def check_ic(corner="tt", frequency=4e9, settle=60e-9, lead=1e-9, swing=0.95):
    """Rerun the chain from its own .ic lines and compare the first div_clk rise with the prediction."""
    lines, delay, instant = chain_ic(corner, frequency, settle=settle, lead=lead, swing=swing)
    phase = (instant * frequency % 1.0) * 360.0
    raw, cpu = run_chain(corner, frequency, delay + 2e-9, phase=phase, ic=lines,
                         case=f"ic_check_{corner}_{frequency / 1e9:g}", swing=swing)
    vdd = spice.corner(corner)["vdd"]
    rises = crossings(raw["time"], voltage(raw, "div_clk"), vdd / 2, True)
    if not rises.size:
        raise ValueError("div_clk never rose in the rerun")
    return {"lines": len(lines), "predicted_ps": delay * 1e12, "rerun_ps": rises[0] * 1e12,
            "error_ps": (rises[0] - delay) * 1e12, "phase_deg": phase, "cpu_s": cpu}


# ------------------------------------------------------------------------------
# Counter states
# ------------------------------------------------------------------------------
LEGAL = ("0000", "1000", "1100", "1110", "1111", "0111", "0011", "0001")
STATE_DECK = ROOT / "benches" / "divider" / "tspc_state.sp"


def next_state(state, rst_n=1):
    """Johnson step with the feedback gate of tspc_div8, bits written j0 j1 j2 j3."""
    q = [int(bit) for bit in state]
    d0 = int(rst_n and not q[3] and (q[1] or not q[2]))
    return f"{d0}{q[0]}{q[1]}{q[2]}"


def state_ic(state, vdd, block="x_div8"):
    """.ic lines that put tspc_div8 in a state with clk low."""
    q = [int(bit) for bit in state]
    level = lambda bit: vdd if bit else 0.0
    d0 = int(next_state(state)[0])
    nodes = {f"j{k}": level(q[k]) for k in range(4)}
    nodes |= {f"{block}.b{k}": level(not q[k]) for k in range(4)}
    nodes |= {f"{block}.x0": level(not d0), f"{block}.y0": vdd}
    nodes |= {f"{block}.xf{k}.x": level(not q[k - 1]) for k in (1, 2, 3)}
    nodes |= {f"{block}.xf{k}.y": vdd for k in (1, 2, 3)}
    nodes |= {f"{block}.x5": level(not q[3]), f"{block}.q5": level(q[3]), "div_clk": level(not q[3])}
    return [f".ic v({node})={value:g}" for node, value in nodes.items()]


def run_states(corner, state, clocks=12, rst=None, case=None):
    """Simulate tspc_div8 from a state and return the state read before every rising clk edge."""
    vdd = spice.corner(corner)["vdd"]
    body = STATE_DECK.read_text()
    if rst:
        body = body.replace("rst_low=1u rst_high=2u", f"rst_low={rst[0]:g} rst_high={rst[1]:g}")
    stop = (clocks + 0.9) * 1e-9
    deck = "\n".join([f"* tspc_div8 from {state}, {corner}", spice.header(corner),
                      f".include {ROOT / 'circuits' / 'tspc_div8.sp'}", body, *state_ic(state, vdd),
                      ".options method=trap", f".tran {STEP:g} {stop:g} 0 {STEP:g}",
                      ".control", "run", "write state.raw", ".endc", ".end"]) + "\n"
    folder = RUNS / (case or f"state_{corner}_{state}")
    spice.run(deck, folder, "state")
    raw = read_raw(folder / "state.raw")
    samples = [(k + 0.45) * 1e-9 for k in range(clocks + 1)]
    read = []
    for instant in samples:
        bits = [interpolate(raw["time"], voltage(raw, f"j{k}"), instant) for k in range(4)]
        if any(abs(bit - vdd / 2) < 0.3 * vdd for bit in bits):
            raise ValueError(f"j bits not settled at {instant:.3g} s: {bits}")
        read.append("".join("1" if bit > vdd / 2 else "0" for bit in bits))
    return read


def recovery(corner="tt"):
    """Clocks to the legal cycle from every illegal state, checked against next_state."""
    found = {}
    for number in range(16):
        state = format(number, "04b")
        if state in LEGAL:
            continue
        read = run_states(corner, state)
        expected = [state]
        for _ in read[1:]:
            expected.append(next_state(expected[-1]))
        if read != expected:
            raise ValueError(f"{corner} from {state}: read {read}, expected {expected}")
        found[state] = next(k for k, s in enumerate(read) if s in LEGAL)
    return found


def reset_check(corner="tt", start="1000", low=2.2e-9, high=9.2e-9, clocks=14):
    """States read with rst_n low from low to high, checked against next_state."""
    read = run_states(corner, start, clocks, rst=(low, high), case=f"reset_{corner}")
    expected = [start]
    for edge in range(clocks):
        level = 0 if low < (edge + 0.5) * 1e-9 < high else 1
        expected.append(next_state(expected[-1], level))
    if read != expected:
        raise ValueError(f"{corner} reset: read {read}, expected {expected}")
    return read


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
CASES = [("tt", 4e9), ("slow", 4e9), ("fast", 4e9), ("tt", 3e9), ("tt", 5e9)]


def main(argv=None):
    global RUNS
    parser = argparse.ArgumentParser(description="divider chain bench")
    parser.add_argument("--case", action="append", help="corner:GHz, for example tt:4")
    parser.add_argument("--crossing", action="append", default=[], choices=sorted(spice.CROSSINGS),
                        help="crossing of the corner ranges at 3, 4 and 5 GHz, run outside sign-off")
    parser.add_argument("--recovery", action="store_true",
                        help="also start tspc_div8 from every illegal state at each corner")
    parser.add_argument("--settle", type=float, default=40e-9)
    parser.add_argument("--periods", type=int, default=4, help="div_clk periods measured")
    parser.add_argument("--swing", type=float, default=0.95, help="peak differential tank swing, V")
    parser.add_argument("--ic", action="store_true", help="also check the start-up state at each case")
    parser.add_argument("--emit", metavar="FILE", help="write the .ic lines of the first case to FILE")
    parser.add_argument("--names", default=",".join(BLOCKS), help="instances of the four blocks in the deck")
    parser.add_argument("--nets", default="", help="renamed nets between the blocks, for example div1_p=d1p,j0=cnt0")
    parser.add_argument("--lead", type=float, default=1e-9, help="least time from the instant to div_clk")
    args = parser.parse_args(argv)
    if args.emit:
        corner, giga = (args.case or ["tt:4"])[0].split(":")
        nets = dict(pair.split("=") for pair in args.nets.split(",") if pair)
        lines, delay, _ = chain_ic(corner, float(giga) * 1e9, args.names.split(","), nets, lead=args.lead,
                                   swing=args.swing)
        Path(args.emit).write_text("\n".join([f"* divider chain at an upward tank crossing, {corner}, {giga} GHz",
                                               f"* first div_clk rise {delay * 1e12:.1f} ps later", *lines]) + "\n")
        print(f"first div_clk rise {delay * 1e12:.1f} ps after the instant")
        return

    # Crossings get their own run folder, so they never mix with the locked corners.
    if args.crossing:
        if args.case or args.ic:
            parser.error("--crossing cannot be combined with --case or --ic")
        RUNS = ROOT / "build" / "run" / "crossings" / "divider"
        cases = [(name, giga * 1e9) for name in args.crossing for giga in (3, 4, 5)]
    elif args.case:
        cases = [(c.split(":")[0], float(c.split(":")[1]) * 1e9) for c in args.case]
    else:
        cases = CASES

    failed = False
    for corner, frequency in cases:
        stop = args.settle + (args.periods + 1.2) * RATIO / frequency
        case = f"chain_{corner}_{frequency / 1e9:g}" + ("" if args.swing == 0.95 else f"_{args.swing:g}V")
        print(f"{corner} {frequency / 1e9:g} GHz, {args.swing:g} V peak")
        try:
            raw, cpu = run_chain(corner, frequency, stop, case=case, swing=args.swing, runs=RUNS)
            figures = chain_figures(raw, corner, frequency, args.settle)
        except (spice.SimulationError, ValueError, KeyError) as error:
            print(f"  failed: {error}")
            failed = True
            continue
        figures["cpu_s"] = cpu
        figures["cpu_s_per_ns"] = cpu / (stop * 1e9)
        for key, value in figures.items():
            print(f"  {key:18s} = {value:.4g}" if isinstance(value, float) else f"  {key:18s} = {value}")
        if args.ic:
            for key, value in check_ic(corner, frequency, swing=args.swing).items():
                print(f"  ic_{key:15s} = {value:.4g}")
        sys.stdout.flush()

    for corner in dict.fromkeys(corner for corner, _ in cases) if args.recovery else ():
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            found = recovery(corner)
        except (spice.SimulationError, ValueError, KeyError) as error:
            print(f"{corner} recovery failed: {error}")
            failed = True
            continue
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"{corner} recovery from every illegal state")
        for state, clocks in found.items():
            print(f"  clocks_{state}         = {clocks}")
        print(f"  recovery_clocks_max = {max(found.values())}")
        print(f"  cpu_s               = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.4g}")
        sys.stdout.flush()
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
