# ==============================================================================
# fit_behavioural.py: behavioural blocks fitted to the transistor benches
# ==============================================================================
import argparse
import re
import resource
import sys
from pathlib import Path

import numpy as np

from benches.loop_behavioural import run_loop
from khuren import spice
from khuren.benches import divider_ic
from khuren.benches.loop import (BenchError, Context, T_REF, VECTORS, alignment, bias_start, fields, find_codes,
                                 loop_deck as transistor_deck, oscillator_frequency, tdc_step_at)
from khuren.measure.edges import MeasurementError, crossings, samples
from khuren.measure.frequency import frequency as mean_frequency, peak_swing
from khuren.measure.loop import sample_code
from khuren.measure.tdc import transfer
from khuren.measure.waves import read_wrdata

BLOCKS = spice.ROOT / "benches" / "behavioural"
LOOP_DECK = spice.ROOT / "benches" / "loop_behavioural" / "loop.sp"
RECORD = spice.ROOT / "build" / "run" / "loop"
RUNS = spice.ROOT / "build" / "run" / "fit"

FINE_OFFSETS = (-24, -16, -8, 0, 8)
SWING_SETTLE = 8e-9
TDC_SPAN = 52e-12
TDC_INCREMENT = 1e-12
LOOP_RELTOL = 5e-4
LOOP_CYCLES = 6
CHAIN_SETTLE = 40e-9
CHAIN_NAMES = ("xdiv1", "xdiv2", "xc2c", "xdiv8")
CHAIN_NETS = {"div1_p": "d2g_p", "div1_n": "d2g_n", "div2_p": "d1g_p", "div2_n": "d1g_n"}
STEP_CYCLE = 16
JUDGED = 48
SETTLED = 32
TANK = ["v(tank_p)", "v(tank_n)"]
BITS = [f"v(q{bit})" for bit in range(8)]
PARAMETERS = ("f_dco", "kfine", "dco_swing", "div_delay", "tdc_step", "tdc_centre", "fit_coarse", "fit_preset",
              "f_preset")


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------

def fine_line(codes, frequencies, preset):
    """Hertz per fine code from a straight-line fit, and the line's frequency at the preset."""
    codes = np.asarray(codes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if codes.ndim != 1 or codes.shape != frequencies.shape or np.unique(codes).size < 2:
        raise MeasurementError("the fine fit needs two distinct codes or more, one frequency each")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(frequencies))):
        raise MeasurementError("a fine code or frequency is not finite")
    slope, intercept = np.polyfit(codes - preset, frequencies, 1)
    if slope <= 0:
        raise MeasurementError("the frequency does not rise with the fine code")
    return float(slope), float(intercept)


def tank_swing(time, tank_p, tank_n, settle):
    """Peak swing of one tank side about its mean, after settle."""
    _, tank_p = samples(time, tank_p)
    time, tank_n = samples(time, tank_n)
    return peak_swing(time, tank_p - tank_n, settle) / 2


def sweep_codes(time, ref_clk, bits, count, threshold):
    """Thermometer code held at each of the first count falling ref_clk edges."""
    time, ref_clk = samples(time, ref_clk)
    if not bits:
        raise MeasurementError("no code bits")
    falling = crossings(time, ref_clk, threshold, rising=False)
    if falling.size < count:
        raise MeasurementError(f"{falling.size} falling ref_clk edges, {count} wanted")
    ones = np.zeros(count, dtype=int)
    for bit in bits:
        _, bit = samples(time, bit)
        ones += np.interp(falling[:count], time, bit) > threshold
    return ones


def mismatch(behavioural, transistor, step_cycle=STEP_CYCLE, cycles=JUDGED, settled=SETTLED):
    """RMS offset difference after the step, alone and over the transistor run's own RMS about its settled value."""
    behavioural = np.asarray(behavioural, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    end = step_cycle + cycles
    if behavioural.ndim != 1 or transistor.ndim != 1 or min(behavioural.size, transistor.size) < end:
        raise MeasurementError(f"both offset records need {end} cycles or more")
    if not 0 < settled <= cycles:
        raise MeasurementError("the settled window must lie inside the judged cycles")
    window = slice(step_cycle, end)
    if not (np.all(np.isfinite(behavioural[window])) and np.all(np.isfinite(transistor[window]))):
        raise MeasurementError("an offset after the step is not finite")
    difference = np.sqrt(np.mean((behavioural[window] - transistor[window]) ** 2))
    settle_value = np.median(transistor[end - settled:end])
    spread = np.sqrt(np.mean((transistor[window] - settle_value) ** 2))
    if spread == 0:
        raise MeasurementError("the transistor run does not move after the step")
    return {"rms_difference": float(difference), "rms_transient": float(spread), "ratio": float(difference / spread)}


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def parameter_path(corner):
    return BLOCKS / f"fit_{corner}.param"


def parameter_text(corner, values):
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise BenchError(f"no fitted value for {', '.join(missing)}")
    rule = "* " + "=" * 78
    lines = [f"* generated by `python3 -m khuren.benches.fit_behavioural --corner {corner}`, do not edit by hand",
             rule, f"* fit_{corner}.param: behavioural block parameters at {corner}", rule, ""]
    notes = {
        "f_dco": "DCO frequency at fine code 64 on the fitted line",
        "kfine": "Hz per fine code",
        "dco_swing": "peak swing of one tank side",
        "div_delay": "causing tank edge to div_clk rise",
        "tdc_step": "mean TDC step",
        "tdc_centre": "lag of div_clk behind ref_clk at the centre of code 4",
        "fit_coarse": "coarse code of the loop bench",
        "fit_preset": "fine preset of the loop bench",
        "f_preset": "DCO frequency at the preset",
    }
    for name in PARAMETERS:
        lines.append(f".param {name:<10} = {values[name]:<14.9g} $ {notes[name]}")
    return "\n".join(lines) + "\n"


def read_parameters(path):
    """Values of every .param line of a fitted parameter file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"can't read {path}: {error}") from None
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*\.param\s+(\w+)\s*=\s*(\S+)", line, re.I)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{path}: {match.group(1)} is not a number") from None
    missing = [name for name in PARAMETERS if name not in found]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing)}")
    return found


# ------------------------------------------------------------------------------
# Transistor fit
# ------------------------------------------------------------------------------

class FitContext(Context):
    """Run context that also writes div_clk in the TDC sweep table."""

    # tdc_step_at gives the lag at the two 50 ohm sources, but the ref and div pins load
    # their buffers unequally, so the lag at the pins is taken from the table instead.
    def simulate(self, name, body, reltol=1e-3):
        if name == "tdc_step":
            if body.count(" v(ref_clk) v(q0)") != 1:
                raise BenchError("the TDC sweep no longer writes v(ref_clk) ahead of v(q0)")
            body = body.replace(" v(ref_clk) v(q0)", " v(ref_clk) v(div_clk) v(q0)")
        return super().simulate(name, body, reltol)


def pin_lags(time, ref_clk, div_clk, count, threshold):
    """Lag of each div_clk rise behind the ref_clk rise it pairs with, for the first count cycles."""
    time, ref_clk = samples(time, ref_clk)
    _, div_clk = samples(time, div_clk)
    referenced = crossings(time, ref_clk, threshold)
    divided = crossings(time, div_clk, threshold)
    if referenced.size < count or divided.size < count:
        raise MeasurementError(f"{referenced.size} ref_clk and {divided.size} div_clk edges, {count} wanted")
    place = np.clip(np.searchsorted(divided, referenced[:count]), 1, divided.size - 1)
    before, after = divided[place - 1], divided[place]
    nearest = np.where(referenced[:count] - before <= after - referenced[:count], before, after)
    return nearest - referenced[:count]


def loop_frequency(ctx, coarse, preset, start_lines):
    """DCO frequency at the preset inside the whole loop deck with both gains at zero.

    The loop deck cuts the 5 ps step at every logic edge, and trap then runs the tank
    faster than in the oscillator deck, so the preset frequency is taken in that deck.
    """
    first_edge, _, _, seeds = alignment(ctx, (coarse, preset), (0, 0), start_lines)
    stop = first_edge + (LOOP_CYCLES + 0.5) * T_REF
    table = ctx.folder / "open_loop.txt"
    ctx.simulate("open_loop", transistor_deck(ctx, (coarse, preset), (0, 0), start_lines + seeds, first_edge, stop,
                                              table), reltol=LOOP_RELTOL)
    wave = read_wrdata(table, VECTORS)
    keep = wave["time"] >= first_edge + T_REF
    codes = sample_code(wave["time"], [wave[f"v(f{bit})"] for bit in range(7)],
                        first_edge + T_REF * np.arange(1, LOOP_CYCLES), ctx.vdd / 2)
    if np.any(codes != preset):
        raise BenchError(f"the open loop left the preset: codes {codes.tolist()}")
    return mean_frequency(wave["time"][keep], wave["v(tank_p)"][keep] - wave["v(tank_n)"][keep])


def fit(corner, folder):
    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    ctx = FitContext(corner, folder)
    ctx.bias_seeds = bias_start(ctx)
    coarse, preset, _, _ = find_codes(ctx)

    # oscillator
    codes = [preset + offset for offset in FINE_OFFSETS if 0 <= preset + offset < 128]
    frequencies = [oscillator_frequency(ctx, coarse, code) for code in codes]
    kfine, _ = fine_line(codes, frequencies, preset)
    f_bench = frequencies[codes.index(preset)]
    wave = read_wrdata(ctx.folder / f"dco_c{coarse}_f{preset}.txt", TANK)
    swing = tank_swing(wave["time"], wave["v(tank_p)"], wave["v(tank_n)"], SWING_SETTLE)

    # divider, and the loop start state from the same run
    # loop.divider_start would run the chain in the divider's own folder, so chain_ic
    # is called here with the same instance names and a case in this folder.
    start_lines, _, _ = divider_ic.chain_ic(corner, f_bench, CHAIN_NAMES, CHAIN_NETS, swing=2 * swing,
                                            case=str(ctx.folder / "chain"))
    raw = divider_ic.read_raw(ctx.folder / "chain" / "chain.raw")
    chain = divider_ic.chain_figures(raw, corner, f_bench, CHAIN_SETTLE)
    f_preset = loop_frequency(ctx, coarse, preset, start_lines)

    # TDC
    step = tdc_step_at(ctx, TDC_SPAN, TDC_INCREMENT)
    lags = np.arange(-TDC_SPAN, TDC_SPAN + TDC_INCREMENT / 2, TDC_INCREMENT)
    wave = read_wrdata(ctx.folder / "tdc_step.txt", ["v(ref_clk)", "v(div_clk)", *BITS])
    ones = sweep_codes(wave["time"], wave["v(ref_clk)"], [wave[bit] for bit in BITS], lags.size, ctx.vdd / 2)
    if abs(transfer(lags, ones)["step"] - step) > 1e-15:
        raise BenchError("the TDC table read back does not give the step of the sweep")
    at_pins = pin_lags(wave["time"], wave["v(ref_clk)"], wave["v(div_clk)"], lags.size, ctx.vdd / 2)
    staircase = transfer(at_pins, ones)

    values = {"f_dco": f_preset - kfine * (preset - 64), "kfine": kfine, "dco_swing": swing,
              "div_delay": chain["delay_ps"] * 1e-12, "tdc_step": staircase["step"], "tdc_centre": staircase["centre"],
              "fit_coarse": coarse, "fit_preset": preset, "f_preset": f_preset}
    parameter_path(corner).write_text(parameter_text(corner, values))
    report = {f"f_c{coarse}_f{code}_ghz": frequency / 1e9 for code, frequency in zip(codes, frequencies)}
    report |= {"f_bench_ghz": f_bench / 1e9, "tdc_step_sources_ps": step * 1e12,
               "tdc_centre_sources_ps": transfer(lags, ones)["centre"] * 1e12,
               "tdc_dnl_max": float(np.max(np.abs(staircase["dnl"]))), "chain_vce_dc_max": chain["vce_dc_max"],
               "chain_vce_peak_max": chain["vce_peak_max"],
               "fit_cpu_s": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - used}
    return values, report


# ------------------------------------------------------------------------------
# Behavioural loop against the transistor run
# ------------------------------------------------------------------------------

def transistor_record(corner):
    log = RECORD / f"{corner}.log"
    table = RECORD / corner / "offsets.csv"
    if not log.exists() or not table.exists():
        raise BenchError(f"no transistor loop record at {corner} ({log}, {table})")
    figures = spice.values(log.read_text())
    missing = [name for name in ("kp", "ki", "coarse_code", "fine_preset") if name not in figures]
    if missing:
        raise BenchError(f"{log} lacks {', '.join(missing)}")
    return figures, np.loadtxt(table, ndmin=1) * 1e-12


def loop_deck(corner, values, preset, gains, first_offset):
    kp_field, ki_field = gains
    start = values["f_dco"] + values["kfine"] * (preset - 64)
    crossing = run_loop.FIRST_EDGE + first_offset - values["div_delay"]
    phase, count = run_loop.alignment(start, crossing)
    title, body = LOOP_DECK.read_text().split("\n", 1)

    # loop.sp leaves swing and centre at their defaults, so both are added to its instance lines.
    for old, new in (("phase={dco_phase}", "phase={dco_phase} swing={dco_swing}"),
                     ("step={tdc_step}", "step={tdc_step} centre={tdc_centre}")):
        if body.count(old) != 1:
            raise BenchError(f"{LOOP_DECK} no longer holds {old!r} once")
        body = body.replace(old, new)

    parts = [title, spice.header(corner),
             *(f".include {BLOCKS / name}" for name in ("dco.sp", "div32.sp", "tdc.sp")),
             f".include {parameter_path(corner)}",
             f".param dco_phase={phase:.9f} div_count={count} stop={run_loop.STOP:g}",
             run_loop.reference(), run_loop.logic(preset, kp_field, ki_field), body]
    return "\n".join(parts)


def compare(corner, folder):
    values = read_parameters(parameter_path(corner))
    figures, transistor = transistor_record(corner)
    if figures["coarse_code"] != values["fit_coarse"]:
        raise BenchError(f"the transistor run used coarse code {figures['coarse_code']:g}, "
                         f"the fit {values['fit_coarse']:g}")
    # The record may come from an older netlist whose preset lies a code or two from
    # the fitted one. The loop then starts from the record's preset on the fitted line.
    preset = int(figures["fine_preset"])
    gains = fields(figures["kp"], figures["ki"])

    run_loop.library()
    folder = Path(folder) / "loop"
    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run(loop_deck(corner, values, preset, gains, transistor[0]), folder, "loop")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - used
    table = read_wrdata(folder / "loop.txt", ["v(ref)", "v(div)", "v(code)", "v(error)", "v(whole)", "v(flag)"])
    cycles = run_loop.per_cycle(table, spice.corner(corner)["vdd"])
    behavioural = cycles["lag"]

    result = mismatch(behavioural, transistor)
    length = min(behavioural.size, transistor.size)
    np.savetxt(folder / "offsets.csv", np.column_stack([transistor[:length], behavioural[:length],
                                                        cycles["code"][:length]]) * [1e12, 1e12, 1],
               header="transistor (ps), behavioural (ps), behavioural code, one row per reference cycle",
               fmt="%.4f")
    return {"record_preset": preset, "kp": gains[0] / 8, "ki": gains[1] / 64,
            "rms_difference_ps": result["rms_difference"] * 1e12, "rms_transient_ps": result["rms_transient"] * 1e12,
            "mismatch_ratio": result["ratio"], "loop_cpu_s": cpu}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="fit the behavioural blocks to the transistor benches")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    parser.add_argument("--compare-only", action="store_true",
                        help="skip the fit and run the behavioural loop on the existing parameter file")
    args = parser.parse_args(argv)
    folder = Path(args.folder or RUNS / args.corner)
    result = {}
    try:
        if not args.compare_only:
            values, report = fit(args.corner, folder)
            result |= values | report
        result |= compare(args.corner, folder)
    except (BenchError, MeasurementError, ValueError, spice.SimulationError) as error:
        for name, value in result.items():
            print(f"{name} = {value:.6g}")
        print(f"fit failed at {args.corner}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
