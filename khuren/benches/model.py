#!/usr/bin/env python3
# ==============================================================================
# model.py: block runs at one corner feeding the loop model
# ==============================================================================
import argparse
import copy
import hashlib
import json
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from khuren import spice
from khuren.benches import dco
from khuren.measure import noise
from khuren.measure.edges import MeasurementError, crossings
from khuren.measure.waves import read_wrdata

DECKS = spice.ROOT / "benches" / "model"
TARGET = 4.0e9
OFFSET = 1e6
STEP = 5e-12                                  # the loop deck's own step

# Band runs: a fit over single-bit codes, checked on codes left out of it.
FINE_MAX = 127
FINE_MID = 64
CHECK_FINE = (32, 96)
FAR_OFFSET = 32                               # coarse distance of the far held-out code, modulo 64
TEMPERATURES = (-40.0, 125.0)

# Kicks: 10 fC is under 1% of the tank charge swing, and 12 cycles apart the
# amplitude has relaxed to a few per cent before the next kick.
KICK_CHARGE = 10e-15
KICK_WIDTH = 10e-12
KICK_SPACING = 12
KICKS = 24
KICK_SETTLE = 6
KICK_AVERAGE = 3
START = 4e-9
LINEAR_PHASES = (0.0, 0.25)
PUSH = 100e-6
PUSH_STOP = 8e-9
PUSH_SETTLE = 3e-9

BIAS_POINTS = 16
TAIL_BAND = (1e4, 1e8)


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Band table
# ------------------------------------------------------------------------------

def bits(code, width):
    return np.array([(code >> bit) & 1 for bit in range(width)], dtype=float)


def _capacitance(terms, coarse, fine):
    coarse_part = bits(coarse, 6) @ terms[2:8]
    return coarse_part + (1.0 + terms[15] * coarse_part) * (bits(fine, 7) @ terms[8:15])


def fit_frequency(terms, coarse, fine):
    """Frequency (Hz) of the fit at one code."""
    total = _capacitance(terms, coarse, fine)
    return TARGET / np.sqrt(terms[0] + total + terms[1] * total**2)


def fit_bands(measured, binary_fine=False):
    """Fit 1/f^2 = a + S + kappa S^2, S = C + (1 + lambda C) F, to {(coarse, fine): Hz}.

    C = sum b_k c_k and F = sum w_m f_m. Binary banks add capacitance linearly. The
    square term takes up the bend of the tank, which at tt puts code 63 about 9 MHz
    off a fit that is linear in S. The varactors' large-signal capacitance follows
    the tank swing, which changes along the coarse codes, so lambda scales the fine
    part with C. Without it the extracted fine array at fast gave every fine weight
    the same 420 kHz too much. With binary_fine the fine bits share one span term in
    binary ratio. Terms: a, kappa, six coarse weights, seven fine weights, lambda.
    """
    codes = sorted(measured)
    frequency = np.array([measured[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise BenchError("a band run gave no positive frequency")
    share = 2.0 ** np.arange(7) / FINE_MAX

    def fine_columns(fine):
        return [bits(fine, 7) @ share] if binary_fine else list(bits(fine, 7))

    rows = np.array([[1.0, *bits(coarse, 6), *fine_columns(fine)] for coarse, fine in codes])
    if len(codes) < rows.shape[1] + 3:
        raise BenchError(f"{len(codes)} codes are too few for the {rows.shape[1] + 2} terms of the band fit")
    if np.linalg.matrix_rank(rows) < rows.shape[1]:
        raise BenchError("the band codes do not set every bit on its own")
    linear = np.linalg.lstsq(rows, TARGET**2 / frequency**2, rcond=None)[0]

    def expand(reduced):
        fine = reduced[8:9] * share if binary_fine else reduced[8:15]
        return np.concatenate([reduced[:8], fine, reduced[-1:]])

    def misfit(reduced):
        terms = expand(reduced)
        return np.array([fit_frequency(terms, *code) for code in codes]) / frequency - 1

    solved = least_squares(misfit, np.concatenate([linear[:1], [0.0], linear[1:], [0.0]]), x_scale="jac")
    if not solved.success:
        raise BenchError(f"the band fit did not converge: {solved.message}")
    return expand(solved.x)


def fit_error(terms, measured):
    """Worst |fit - run| (Hz) over the codes given, and the code where it falls."""
    errors = {code: abs(fit_frequency(terms, *code) - hertz) for code, hertz in measured.items()}
    if not errors:
        raise BenchError("no codes to check the band fit against")
    worst = max(errors, key=errors.get)
    return errors[worst], worst


def fine_weights(measured, coarse):
    """Frequency step (Hz) of each fine bit alone at one coarse code, from the band runs.

    The loop works in this band, so its fine steps come from the runs themselves
    rather than from the fit over the whole bank.
    """
    missing = [fine for fine in (0, *(1 << bit for bit in range(7))) if (coarse, fine) not in measured]
    if missing:
        raise BenchError(f"no band run at coarse {coarse}, fine {missing[0]}")
    weights = np.array([measured[coarse, 1 << bit] - measured[coarse, 0] for bit in range(7)])
    if not np.all(np.isfinite(weights)) or np.any(weights <= 0):
        raise BenchError(f"a fine bit alone does not raise the frequency at coarse {coarse}")
    return weights


def band_arrays(terms):
    low = np.array([fit_frequency(terms, coarse, 0) for coarse in range(64)])
    high = np.array([fit_frequency(terms, coarse, FINE_MAX) for coarse in range(64)])
    return low, high


def target_band(terms):
    middle = np.array([fit_frequency(terms, coarse, FINE_MID) for coarse in range(64)])
    coarse = int(np.argmin(np.abs(middle - TARGET)))
    if not 1 <= coarse <= 62:
        raise BenchError(f"the band nearest {TARGET / 1e9:g} GHz is coarse {coarse}, at the edge of the bank")
    step = float(np.mean(np.abs(middle[coarse] - middle[[coarse - 1, coarse + 1]])))
    return coarse, step


def band_table(corner, folder, temp=None, tag="", fine_coarse=None):
    """Band fit at one temperature: single-bit coarse codes, the target band, and codes held out.

    Every run goes through the DCO bench's own band runs at its 5 ps step. With
    fine_coarse given, the fine bits are run in that band, as a fit at another
    temperature takes the codes of the first, and every run shares one session.
    """
    folder = Path(folder)
    singles = [0, *(1 << bit for bit in range(6)), 63]
    fine_bits = [0, *(1 << bit for bit in range(7)), FINE_MAX]

    def fine_runs(coarse):
        held = [(code, fine) for code in (coarse - 1, coarse + 1) for fine in CHECK_FINE]
        return [(coarse, fine) for fine in fine_bits], held + [((coarse + FAR_OFFSET) % 64, FINE_MAX)]

    coarse_runs = [(code, fine) for code in singles for fine in (0, FINE_MAX)]
    if fine_coarse is None:
        measured = dco.band_runs(corner, folder / f"bands{tag}_coarse", coarse_runs, temp)
        fine_coarse, _ = target_band(fit_bands(measured, binary_fine=True))
        fit_runs, held_runs = fine_runs(fine_coarse)
        found = measured | dco.band_runs(corner, folder / f"bands{tag}_fine", fit_runs + held_runs, temp)
    else:
        fit_runs, held_runs = fine_runs(fine_coarse)
        found = dco.band_runs(corner, folder / f"bands{tag}", coarse_runs + fit_runs + held_runs, temp)
    measured = {run: found[run] for run in coarse_runs + fit_runs}
    held = {run: found[run] for run in held_runs}

    terms = fit_bands(measured)
    weights = fine_weights(measured, fine_coarse)
    worst, code = fit_error(terms, held)
    coarse, step = target_band(terms)
    return {"terms": terms, "fine_weights": weights, "measured": measured | held, "worst_hz": worst, "worst_code": code,
            "coarse": coarse, "fine_coarse": fine_coarse, "band_step_hz": step, "runs": len(measured) + len(held)}


# ------------------------------------------------------------------------------
# Impulse sensitivity and pushing
# ------------------------------------------------------------------------------

def kick_plan(period):
    """Kick times and charges: phases spread by the golden ratio, then two pairs of one and two charges."""
    times, charges = [], []
    for index in range(KICKS):
        times.append(START + index * KICK_SPACING * period + ((index * 0.6180339887) % 1) * period)
        charges.append(KICK_CHARGE)
    for phase in LINEAR_PHASES:
        for size in (1, 2):
            index = len(times)
            times.append(START + index * KICK_SPACING * period + phase * period)
            charges.append(size * KICK_CHARGE)
    return np.array(times), np.array(charges)


def kick_source(times, charges):
    points = ["0 0"]
    for time, charge in zip(times, charges):
        peak = 2 * charge / KICK_WIDTH
        points += [f"{time - KICK_WIDTH / 2:.6e} 0", f"{time:.6e} {{kick*{peak:.6e}}}",
                   f"{time + KICK_WIDTH / 2:.6e} 0"]
    return f"ikick   0       tank_p      pwl({' '.join(points)})"


TANK = ["v(tank_p)", "v(tank_n)", "v(xdco.base_p)", "v(xdco.base_n)", "v(xdco.tail)"]


def isf_deck(header, codes, times, charges, stop):
    title, body = (DECKS / "isf.sp").read_text().split("\n", 1)
    body, count = re.subn(r"(?m)^ikick .*$", kick_source(times, charges), body)
    if count != 1:
        raise BenchError("isf.sp holds no ikick line")
    coarse, fine = codes
    control = ["set wr_singlescale", "set wr_vecnames",
               f"alterparam coarse={coarse}", f"alterparam fine={fine}", "reset",
               f"tran {STEP:g} {stop:.6e} 0 {STEP:g}", f"wrdata reference.txt {' '.join(TANK)}", "destroy all",
               "alterparam kick=1", "reset",
               f"tran {STEP:g} {stop:.6e} 0 {STEP:g}", f"wrdata kicked.txt {' '.join(TANK[:2])}", "destroy all",
               "alterparam kick=0"]
    for name, push in (("push_up", PUSH), ("push_down", -PUSH)):
        control += [f"alterparam push={push:g}", "reset", f"tran {STEP:g} {PUSH_STOP:g} 0 {STEP:g}",
                    f"wrdata {name}.txt {' '.join(TANK[:2])}", "destroy all"]
    seeds = "\n".join(dco.operating_seeds(header))
    return (f"{title}\n{dco.testbench(header)}\n{body}\n{seeds}\n.control\n"
            + "\n".join(control) + "\n.endc\n.end\n")


def differential(path, names=TANK[:2]):
    wave = read_wrdata(path, names)
    return wave["time"], wave["v(tank_p)"] - wave["v(tank_n)"], wave


def kick_linearity(phases, steps, isf):
    """Step of the double kick of a pair over that of its single kick, at one phase.

    The kicks of a pair lie 12 cycles of the fitted frequency apart, so they meet the
    oscillator up to a few thousandths of a cycle apart, where the ISF can fall by 5%.
    Each step is therefore taken relative to the single-kick ISF at its own phase. The
    pair whose single kick moved the phase furthest is judged.
    """
    pairs = [(KICKS + 2 * index, KICKS + 2 * index + 1) for index in range(len(LINEAR_PHASES))]
    if len(steps) != KICKS + 2 * len(LINEAR_PHASES) or len(phases) != len(steps):
        raise BenchError(f"{len(steps)} kick steps and {len(phases)} phases for {KICKS} kicks and "
                         f"{len(LINEAR_PHASES)} pairs")
    single, double = max(pairs, key=lambda pair: abs(steps[pair[0]]))
    if not (np.isfinite(steps[single]) and np.isfinite(steps[double])) or steps[single] == 0:
        raise BenchError(f"the linearity pair moved the phase by {steps[single]:.3e} and {steps[double]:.3e} rad")
    shape = isf(np.array([phases[single], phases[double]]))
    if not np.all(np.isfinite(shape)) or shape[0] * shape[1] <= 0:
        raise BenchError("the ISF changes sign between the kicks of the linearity pair")
    return float(steps[double] / steps[single] * shape[0] / shape[1])


def isf_run(corner, folder, codes, frequency):
    """Sensitivity of the phase to charge into tank_p over the cycle, and the tail pushing."""
    period = 1 / frequency
    times, charges = kick_plan(period)
    stop = times[-1] + (KICK_SPACING + 1) * period
    session = Path(folder, "isf")
    spice.run(isf_deck(spice.header(corner), codes, times, charges, stop), session, "isf")

    ref_time, ref_diff, reference = differential(session / "reference.txt", TANK)
    kick_time, kick_diff, _ = differential(session / "kicked.txt")
    phases, steps = noise.kick_response((ref_time, ref_diff), (kick_time, kick_diff), times,
                                        KICK_SETTLE, KICK_AVERAGE)
    values = noise.sensitivity(steps, charges)
    isf = noise.Isf(phases[charges == KICK_CHARGE], values[charges == KICK_CHARGE])
    ratio = kick_linearity(phases, steps, isf)
    if not 1.9 <= ratio <= 2.1:
        raise BenchError(f"a kick of twice the charge moved the phase {ratio:.3f} times as far")

    # pushing by the tail current, from the last cycles of both runs
    pushed = {}
    for name in ("push_up", "push_down"):
        time, diff, _ = differential(session / f"{name}.txt")
        edges = crossings(time, diff, 0.0)
        edges = edges[edges >= PUSH_SETTLE]
        if edges.size < 8:
            raise BenchError(f"{name}: {edges.size} cycles after the settling time")
        pushed[name] = (edges.size - 1) / (edges[-1] - edges[0])
    # current into the tail node lowers the pair current
    gain = -(pushed["push_up"] - pushed["push_down"]) / (2 * PUSH)

    # bias points: one settled cycle of the reference run before the first kick
    edges = crossings(ref_time, ref_diff, 0.0)
    before = edges[edges < times[0] - period]
    if before.size < 2:
        raise BenchError("no whole cycle before the first kick")
    start, cycle = before[-2], before[-1] - before[-2]
    instants = start + cycle * np.arange(BIAS_POINTS) / BIAS_POINTS
    window = (ref_time >= start) & (ref_time <= start + cycle)
    points = {name: np.interp(instants, ref_time, reference[name]) for name in TANK}
    means = {name: float(np.mean(reference[name][window])) for name in TANK}
    return {"isf": isf, "phases": 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS, "points": points,
            "means": means, "gain_hz_per_a": gain, "ratio": ratio, "kicks": len(times),
            "frequency": 1 / cycle}


# ------------------------------------------------------------------------------
# Noise at the bias points
# ------------------------------------------------------------------------------

HOLDERS = (("vhp", "v(tank_p)"), ("vhn", "v(tank_n)"), ("vbp", "v(xdco.base_p)"), ("vbn", "v(xdco.base_n)"),
           ("vtl", "v(xdco.tail)"))


def noise_deck(header, codes, points, means, frequency):
    title, body = (DECKS / "noise.sp").read_text().split("\n", 1)
    coarse, fine = codes
    control = [f"alterparam coarse={coarse}", f"alterparam fine={fine}", "reset"]
    for index in range(BIAS_POINTS):
        control += [f"alter {source} dc = {points[node][index]:.9g}" for source, node in HOLDERS]
        for output in ("wp", "wn", "ws"):
            control += [f"noise v({output}) vnin lin 1 {frequency:.9g} {frequency:.9g}",
                        "let density = onoise_spectrum", f'echo "{output}_{index} = $&density"']
    control += [f"alter {source} dc = {means[node]:.9g}" for source, node in HOLDERS]
    control += [f"alter vts dc = {means['v(xdco.tail)']:.9g}", "alter rts = 1e-3",
                f"noise v(wt) vnin dec 10 {TAIL_BAND[0]:g} {TAIL_BAND[1]:g}",
                "setplot previous", "set wr_singlescale", "wrdata tail.txt onoise_spectrum",
                "op", 'echo "port_v = $&v(ibias)"',
                f"ac lin 1 {OFFSET:g} {OFFSET:g}", "let mirror = mag(i(vts))", 'echo "mirror_gain = $&mirror"']
    # At some bias points the holders drive the tank above vdda, and a
    # regulator can't sink that current, so vdda comes from a source here and
    # the regulator's noise enters through pushing instead (supply_run).
    return f"{title}\n{dco.source_testbench(header)}\n{body}\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"


def dco_noise(corner, folder, codes, isf_result):
    frequency = isf_result["frequency"]
    session = Path(folder, "noise")
    log = spice.run(noise_deck(spice.header(corner), codes, isf_result["points"], isf_result["means"], frequency),
                    session, "noise")
    found = spice.values(log)
    try:
        density = {output: np.array([found[f"{output}_{index}"] for index in range(BIAS_POINTS)]) ** 2
                   for output in ("wp", "wn", "ws")}
    except KeyError as missing:
        raise BenchError(f"the noise run printed no {missing}") from None

    isf, phases = isf_result["isf"], isf_result["phases"]
    weighted = noise.weighted_density(isf(phases), isf(phases + np.pi), density["wp"], density["wn"], density["ws"])
    white = float(noise.cyclostationary_dbc(weighted, OFFSET))

    try:
        port, mirror = found["port_v"], found["mirror_gain"]
    except KeyError as missing:
        raise BenchError(f"the noise run printed no {missing}") from None
    table = np.loadtxt(session / "tail.txt", skiprows=1, ndmin=2)
    tail_at_offset = at_offset(table[:, 0], table[:, 1] ** 2)
    bias = bias_noise(corner, folder, port)
    tail_at_offset += mirror**2 * bias
    flicker = float(noise.fm_dbc(isf_result["gain_hz_per_a"], tail_at_offset, OFFSET))
    return {"white_dbc": white, "flicker_dbc": flicker, "total_dbc": noise.sum_dbc(white, flicker),
            "corner_hz": noise.flicker_corner(white, flicker, OFFSET), "tail_density": tail_at_offset,
            "bias_share": mirror**2 * bias / tail_at_offset, "mirror_gain": mirror}


def at_offset(freq, density):
    return float(np.exp(np.interp(np.log(OFFSET), np.log(freq), np.log(density))))


def bias_noise(corner, folder, port):
    """Current noise density (A^2/Hz) of ibias_dco at the offset, with the port held at its DCO voltage."""
    from khuren.benches.loop import nodesets

    title, body = (DECKS / "bias_noise.sp").read_text().split("\n", 1)
    body = re.sub(r"(?m)^\.param vport=.*$", f".param vport={port:.9g}", body)
    session = Path(folder, "bias_noise")
    deck = f"{title}\n{spice.header(corner)}{spice.netlist()}{body}\n"
    ramp = [".control", "tran 0.5n 1u 0 0.5n uic", "write ramp.raw", ".endc", ".end", ""]
    spice.run(deck + "\n".join(ramp), session, "ramp")
    seeds = nodesets(session / "ramp.raw", point=-1, within="xbias.")
    control = [*seeds, ".control", "op", 'echo "bias_current = $&i(vsense)"',
               f"noise v(wb) vnin dec 10 {TAIL_BAND[0]:g} {TAIL_BAND[1]:g}", "setplot previous",
               "set wr_singlescale", "wrdata bias.txt onoise_spectrum", ".endc", ".end", ""]
    log = spice.run(deck + "\n".join(control), session, "bias_noise")
    current = spice.values(log).get("bias_current")
    if current is None or not 50e-6 < abs(current) < 200e-6:
        raise BenchError(f"the bias block gives {current} A at the DCO port, not about 100 uA")
    table = np.loadtxt(session / "bias.txt", skiprows=1, ndmin=2)
    return at_offset(table[:, 0], table[:, 1] ** 2)


# ------------------------------------------------------------------------------
# Edge noise of ref_buffer, the TDC lines and the divider chain
# ------------------------------------------------------------------------------

JITTER_BAND = (1e4, 1e11)


class Stage:
    """One stage of a chain: the holder of its input, the node it drives and that node's edge."""

    def __init__(self, name, holder, probe, rising, count=1.0, sweep=(0.0, 1.2), resistor=True, fixed=None,
                 referred=None):
        self.name, self.holder, self.probe, self.rising = name, holder, probe, rising
        self.count, self.sweep, self.resistor, self.fixed = count, sweep, resistor, fixed or {}
        self.referred = referred


def cml_slave(name, cell, output):
    # cn high makes the slave transparent, and the balanced master outputs put its output at the crossing
    fixed = {f"{cell}cp": (f"{cell}cp", -0.15), f"{cell}cn": (f"{cell}cp", 0.15),
             f"{cell}mp": (f"{cell}mp", 0.0), f"{cell}mn": (f"{cell}mp", 0.0)}
    return Stage(name, None, output, True, fixed=fixed)


# The ref line reaches arbiter 4 through nine inverters and the div line through
# ten, so each line counts its measured pair that many half times.
TDC_STAGES = (
    Stage("buffer_in", "vtrip", "xbuf.mid", False, sweep=(0.2, 1.0), resistor=False),
    Stage("buffer_out", "mid", "ref", True),
    Stage("ref_rise", "n3", "xtdc.p4", True, 4.5),
    Stage("ref_fall", "p4", "xtdc.n4", False, 4.5),
    Stage("div_fall", "a3", "xtdc.b3", False, 5.0),
    Stage("div_rise", "b3", "xtdc.a4", True, 5.0),
)
CML_STAGES = (
    cml_slave("div1", "1", ("div1_p", "div1_n")),
    cml_slave("div2", "2", ("div2_p", "div2_n")),
)
# clk_1g falls to clock the output latch of tspc_div8, so amp falls and mid rises.
# The first stage of cml2cmos has a far higher gain at DC than across an edge, so
# its output noise is referred to its input through the DC gain and taken over
# the slew of the divider outputs. Its output pole still bounds the band.
CMOS_STAGES = (
    Stage("c2c_in", "vhcp", "xc2c.amp", False, sweep="common", resistor=False, referred=("div2_p", "div2_n")),
    Stage("c2c_mid", "amp", "xc2c.mid", True),
    Stage("c2c_out", "mid", "clk_1g", False),
    Stage("div8_out", "q5", "div_clk", True),
)
MEANS = {"1cp": "xdiv1.cp", "1mp": "xdiv1.mp", "2cp": "xdiv2.cp", "2mp": "xdiv2.mp", "cmc": "div2_p"}
MEAN_WINDOW = (4e-9, 8e-9)
COMMON_SPAN = 0.1


def probe_vector(probe):
    return f"v({probe[0]},{probe[1]})" if isinstance(probe, tuple) else f"v({probe})"


def probe_nodes(stages):
    names = []
    for stage in stages:
        names += [f"v({node})" for node in (stage.probe if isinstance(stage.probe, tuple) else (stage.probe,))]
    return list(dict.fromkeys(names))


def stage_control(stage, half, levels):
    """Hold, trip search, noise run and release of one stage."""
    lines = [f"alter vh{holder} dc = {levels[key] + shift:.9g}" for holder, (key, shift) in stage.fixed.items()]
    hold = [f"rh{stage.holder}"] if stage.resistor and not stage.fixed else []
    lines += [f"alter {resistor} = 1e-3" for resistor in hold]
    if not stage.fixed:
        source = f"vh{stage.holder}" if stage.resistor else stage.holder
        if stage.sweep == "common":
            # cml2cmos: one input at the common mode, the other swept across it
            common = levels["cmc"]
            lines.append(f"alter vhcn dc = {common:.9g}")
            low, high, increment = common - COMMON_SPAN, common + COMMON_SPAN, 1e-3
        else:
            (low, high), increment = stage.sweep, 5e-3
        lines += [f"dc {source} {low:.9g} {high:.9g} {increment:g}",
                  f"meas dc trip_{stage.name} when {probe_vector(stage.probe)}={half:.9g}",
                  f'echo "trip_{stage.name} = $&trip_{stage.name}"',
                  f"alter {source} dc = $&trip_{stage.name}"]
    source, spectra = (stage.holder, "onoise_spectrum inoise_spectrum") if stage.referred else ("vnin", "onoise_spectrum")
    lines += [f"noise {probe_vector(stage.probe)} {source} dec 10 1k 100g", "setplot previous",
              f"wrdata noise_{stage.name}.txt {spectra}"]
    lines += [f"alter {resistor} = 1e12" for resistor in hold]
    if not stage.resistor and stage.holder == "vtrip":
        lines.append("alter vtrip dc = 0")
    return lines


def edge_deck(header, name, stages, half, stop=None, vectors=(), levels=None):
    title, body = (DECKS / f"{name}.sp").read_text().split("\n", 1)
    control = ["set wr_singlescale", "set wr_vecnames"]
    if stop is not None:
        control += [f"tran 1p {stop:g} 0 1p", f"wrdata edges.txt {' '.join(vectors)}"]
    if levels == "measure":
        for key, node in MEANS.items():
            control += [f"meas tran mean_{key} avg v({node}) from={MEAN_WINDOW[0]:g} to={MEAN_WINDOW[1]:g}",
                        f'echo "mean_{key} = $&mean_{key}"']
        levels = None
    for stage in stages:
        control += stage_control(stage, half, levels)
    return f"{title}\n{header}{spice.netlist()}{body}\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"


def stage_jitter(session, stages, waves, half, found):
    """rms jitter (s) of each stage's output edge, an estimate: noise at the switching point over the slew."""
    jitter = {}
    for stage in stages:
        if not stage.fixed and f"trip_{stage.name}" not in found:
            raise BenchError(f"no trip point for {stage.name}")
        edge = stage.referred or stage.probe
        if isinstance(edge, tuple):
            wave, level = waves[f"v({edge[0]})"] - waves[f"v({edge[1]})"], 0.0
        else:
            wave, level = waves[f"v({edge})"], half
        rising = True if stage.referred else stage.rising
        rate = noise.slew(waves["time"], wave, level, rising, which=-1)
        table = np.loadtxt(session / f"noise_{stage.name}.txt", skiprows=1, ndmin=2)
        if stage.referred:
            # gain at the lowest frequency, from output over input-referred noise
            rate *= table[0, 1] / table[0, 2]
        jitter[stage.name] = (noise.edge_jitter(table[:, 0], table[:, 1], rate, *JITTER_BAND), stage.count)
    return jitter


def tdc_noise(corner, folder):
    half = float(spice.corner(corner)["vdd"]) / 2
    session = Path(folder, "tdc_noise")
    vectors = probe_nodes(TDC_STAGES)
    log = spice.run(edge_deck(spice.header(corner), "tdc_noise", TDC_STAGES, half, 3e-9, vectors),
                    session, "tdc_noise")
    waves = read_wrdata(session / "edges.txt", vectors)
    return stage_jitter(session, TDC_STAGES, waves, half, spice.values(log))


def divider_noise(corner, folder):
    half = float(spice.corner(corner)["vdd"]) / 2
    chain = Path(folder, "divider_noise")
    vectors = probe_nodes(CML_STAGES + CMOS_STAGES)
    log = spice.run(edge_deck(spice.header(corner), "divider_noise", (), half, 12e-9, vectors, "measure"),
                    chain, "divider_noise")
    found = spice.values(log)
    try:
        levels = {key: found[f"mean_{key}"] for key in MEANS}
    except KeyError as missing:
        raise BenchError(f"the divider run printed no {missing}") from None
    waves = read_wrdata(chain / "edges.txt", vectors)

    jitter = {}
    for name, stages in (("cml_noise", CML_STAGES), ("cmos_noise", CMOS_STAGES)):
        session = Path(folder, name)
        log = spice.run(edge_deck(spice.header(corner), name, stages, half, levels=levels), session, name)
        jitter |= stage_jitter(session, stages, waves, half, spice.values(log))
    return jitter


def combined(jitter, names):
    return float(np.sqrt(sum(jitter[name][1] * jitter[name][0] ** 2 for name in names)))


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

class Clock:
    """CPU seconds of this process and its ngspice children, part by part."""

    def __init__(self):
        self.parts = {}
        self.last = self.now()

    @staticmethod
    def now():
        own = resource.getrusage(resource.RUSAGE_SELF)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime

    def mark(self, part):
        now = self.now()
        self.parts[part] = self.parts.get(part, 0.0) + now - self.last
        self.last = now


class Report:
    """Figures and notes, printed as they are made so that a later failure keeps them."""

    def __init__(self):
        self.figures = {}

    def figure(self, name, value, source):
        self.figures[name] = float(value)
        print(f"{name} = {value:.6g}")
        print(f"{name}: {source}", flush=True)

    @staticmethod
    def note(text):
        print(text, flush=True)


def temperature_coefficient(corner, folder, fine_coarse):
    """Frequency drift (Hz/K) of every band at mid fine code, from band fits at the two ends of the range."""
    middles = []
    for temp in TEMPERATURES:
        fitted = band_table(corner, folder, temp, tag=f"_{temp:+.0f}", fine_coarse=fine_coarse)
        if fitted["worst_hz"] > fitted["band_step_hz"] / 4:
            raise BenchError(f"the band fit at {temp:g} C misses code {fitted['worst_code']} by "
                             f"{fitted['worst_hz'] / 1e6:.2f} MHz")
        middles.append(np.array([fit_frequency(fitted["terms"], code, FINE_MID) for code in range(64)]))
    return (middles[1] - middles[0]) / (TEMPERATURES[1] - TEMPERATURES[0])


def parameters(corner, bands, dco_figures, tdc, edges, coefficient, run):
    from khuren.model.parameters import Parameters

    low, high = band_arrays(bands["terms"])
    weights = bands["fine_weights"]
    schematic = spice.source() + ", " + run
    sources = {
        "band_low": schematic.format("dco band"), "band_high": schematic.format("dco band"),
        "fine_weights": schematic.format("dco band") + ", single-bit runs in the target band",
        "tdc_edges": schematic.format("tdc transfer"), "early_edge": schematic.format("tdc transfer"),
        "late_edge": schematic.format("tdc transfer"), "dither_step": schematic.format("tdc and dither transfer"),
        "dco_noise": "estimate, " + schematic.format("dco ISF and .noise"),
        "tdc_noise_s": "estimate, " + schematic.format("tdc .noise"),
        "divider_noise_s": "estimate, " + schematic.format("divider .noise"),
        "ref_buffer_noise_s": "estimate, " + schematic.format("ref_buffer .noise"),
    }
    if coefficient is not None:
        sources["temp_coefficient"] = schematic.format(f"dco band ({TEMPERATURES[0]:g} and {TEMPERATURES[1]:g} C)")
    return Parameters(
        corner=corner, band_low=low, band_high=high, fine_weights=weights,
        tdc_edges=np.asarray(tdc["edges_s"], dtype=float), early_edge=float(tdc["early_edge_s"]),
        late_edge=float(tdc["late_edge_s"]), dither_step=float(tdc["dither_step_s"]),
        dco_noise={"white_fm_dbc": dco_figures["white_dbc"], "flicker_corner_hz": dco_figures["corner_hz"],
                   "offset_hz": OFFSET},
        tdc_noise_s=edges["tdc"], divider_noise_s=edges["divider"], ref_buffer_noise_s=edges["ref_buffer"],
        temp_coefficient=coefficient, temperature=float(os.environ.get("SIGNOFF_TEMP") or spice.corner(corner)["temp"]), sources=sources)


def bench(corner, folder):
    clock = Clock()
    report = Report()
    run = f"{{}} simulations of this run at {corner}"
    try:
        blocks(corner, folder, clock, report, run)
    finally:
        for part, seconds in clock.parts.items():
            report.note(f"cpu in {part}: {seconds:.1f} s")
        print(f"cpu_s = {sum(clock.parts.values()):.1f}", flush=True)
    return report


def blocks(corner, folder, clock, report, run):

    # bands
    bands = band_table(corner, folder)
    clock.mark("bands")
    coarse, band_step = bands["coarse"], bands["band_step_hz"]
    report.figure("band_fit_error_mhz", bands["worst_hz"] / 1e6, spice.source() + ", " + run.format("dco band"))
    report.note(f"target band coarse {coarse}, band step {band_step / 1e6:.3f} MHz, {bands['runs']} band runs, "
                 f"worst held-out code {bands['worst_code']}")
    if bands["worst_hz"] > band_step / 4:
        raise BenchError(f"the band fit misses code {bands['worst_code']} by {bands['worst_hz'] / 1e6:.2f} MHz, "
                         f"more than a quarter band ({band_step / 4e6:.2f} MHz)")

    # DCO phase noise
    codes = (coarse, FINE_MID)
    result = isf_run(corner, folder, codes, fit_frequency(bands["terms"], *codes))
    clock.mark("isf")
    phase = dco_noise(corner, folder, codes, result)
    clock.mark("dco_noise")

    # supply: pushing without the regulator, the regulator's PSRR and noise
    supply_data = supply_run(corner, folder, codes, result["gain_hz_per_a"], phase["mirror_gain"])
    clock.mark("supply")
    regulator_dbc = noise.fm_dbc(supply_data["pushing_hz_per_v"], supply_data["vdda_noise_v2_hz"], OFFSET)
    phase["white_dbc"] = noise.sum_dbc(phase["white_dbc"], regulator_dbc)
    phase["total_dbc"] = noise.sum_dbc(phase["white_dbc"], phase["flicker_dbc"])
    phase["corner_hz"] = noise.flicker_corner(phase["white_dbc"], phase["flicker_dbc"], OFFSET)

    report.figure("dco_pn_1mhz_dbc", phase["total_dbc"], "estimate, " + spice.source() + ", " + run.format("dco ISF, .noise and regulator .noise"))
    report.note(f"ISF of tank_p from {result['kicks']} kicks: rms {result['isf'].rms * 1e-12:.4f} rad/pC, "
                 f"dc {result['isf'].dc * 1e-12:+.4f} rad/pC, fit residual {result['isf'].residual * 1e-12:.4f} "
                 f"rad/pC, a double kick moves the phase {result['ratio']:.3f} times as far")
    report.note(f"regulator output noise {np.sqrt(supply_data['vdda_noise_v2_hz']) * 1e9:.1f} nV/rtHz at 1 MHz "
                f"(13.3 mA), through pushing {regulator_dbc:.1f} dBc/Hz, taken into the 1/f^2 part (estimate)")
    report.note(f"DCO at 1 MHz (estimate): 1/f^2 part {phase['white_dbc']:.1f} dBc/Hz, tail up-conversion "
                 f"{phase['flicker_dbc']:.1f} dBc/Hz (pushing {result['gain_hz_per_a'] * 1e-6:.1f} kHz/mA, tail "
                 f"noise {np.sqrt(phase['tail_density']) * 1e12:.2f} pA/rtHz, {100 * phase['bias_share']:.0f}% of it "
                 f"from the bias block through a mirror gain of {phase['mirror_gain']:.1f}), "
                 f"corner {phase['corner_hz'] / 1e3:.0f} kHz")

    report.note(f"pushing by vdda at coarse {coarse}, fine {FINE_MID}: DCO {supply_data['dco_pushing_hz_per_v'] / 1e6:.3f} "
                f"MHz/V, bias block {supply_data['bias_pushing_hz_per_v'] / 1e6:.3f} MHz/V "
                f"({supply_data['bias_a_per_v'] * 1e6:.2f} uA/V at {supply_data['bias_a'] * 1e6:.1f} uA), "
                f"core {supply_data['core_w'] * 1e3:.2f} mW")
    report.figure("pushing_mhz_per_v", supply_data["pushing_hz_per_v"] / 1e6,
                  spice.source() + ", " + run.format("dco and bias runs at vdda +-50 mV"))
    report.figure("psrr_low_db", supply_data["psrr_low_db"],
                  "schematic, " + run.format("regulator AC at 13.3 mA") + ", 100 kHz to 2 MHz")
    report.figure("psrr_high_db", supply_data["psrr_high_db"],
                  "schematic, " + run.format("regulator AC at 13.3 mA") + ", 2 to 20 MHz")
    fom = figure_of_merit(phase["total_dbc"], supply_data["f_hz"], OFFSET, supply_data["core_w"])
    report.figure("dco_fom_dbc", fom, "estimate, " + spice.source() + ", " + run.format("dco ISF, .noise and pushing"))

    # edge noise
    tdc_jitter = tdc_noise(corner, folder)
    divider_jitter = divider_noise(corner, folder)
    clock.mark("edge_noise")
    edges = {"ref_buffer": combined(tdc_jitter, ("buffer_in", "buffer_out")),
             "tdc": combined(tdc_jitter, ("ref_rise", "ref_fall", "div_fall", "div_rise")),
             "divider": combined(divider_jitter, [stage.name for stage in CML_STAGES + CMOS_STAGES])}
    for name, value in edges.items():
        report.figure(f"{name}_noise_ps", value * 1e12, "estimate, " + spice.source() + ", " + run.format(f"{name} .noise"))
    stages = {**tdc_jitter, **divider_jitter}
    report.note("edge jitter per stage (estimate, fs): " +
                 ", ".join(f"{name} {value * 1e15:.0f}" for name, (value, _) in stages.items()))

    # TDC transfer
    from khuren.benches import tdc as tdc_bench

    vdd = float(os.environ.get("SIGNOFF_VDD") or spice.corner(corner)["vdd"])
    tdc = tdc_bench.transfer_run(spice.header(corner), spice.netlist(), vdd, Path(folder, "tdc"))
    clock.mark("tdc_transfer")
    report.note(f"TDC step {tdc['step_s'] * 1e12:.2f} ps, dither step {tdc['dither_step_s'] * 1e12:.2f} ps, "
                 f"early below {tdc['early_edge_s'] * 1e12:.1f} ps, late above {tdc['late_edge_s'] * 1e12:.1f} ps")

    # pushing by vdd
    from khuren.benches import vdd_push

    vdd_data = vdd_push.measure(corner, Path(folder, "vdd_push"), codes, tdc)
    clock.mark("vdd_push")
    report.note(vdd_push.summary(vdd_data))

    # temperature coefficient, at tt only
    coefficient = None
    if corner == "tt":
        coefficient = temperature_coefficient(corner, folder, bands["fine_coarse"])
        clock.mark("temperature")
        report.note(f"band drift at coarse {coarse}: {coefficient[coarse] / 1e3:.1f} kHz/K")

    params = parameters(corner, bands, phase, tdc, edges, coefficient, run)
    params.to_json(Path(folder, "parameters.json"))
    clock.mark("parameters")
    try:
        loop_figures(params, corner, folder, run, report, supply_data, vdd_data)
    finally:
        clock.mark("model")


SEEDS = tuple(range(1, 17))
JITTER_SEED = 1
RAMP_SEED = 1
RAMP_CYCLES = 25000


BANDWIDTH_LIMITS = (0.7, 1.4)


def margin(value, low, high):
    return min(value - low, high - value)


def seed_summary(starts, f_ref, cycle_limit):
    """Worst and median lock time (us, model) and the share of starts that needed a retry.

    A start that never locked counts as cycle_limit + 1 cycles, so a worst
    or median that falls on one is a lower bound.
    """
    if not starts:
        raise BenchError("no cold starts to summarise")
    times, retried, unlocked = [], 0, []
    for start in starts:
        if "seed" not in start or "attempts" not in start or "lock_time_us" not in start:
            raise BenchError(f"a cold start result lacks its seed, attempts or lock time: {sorted(start)}")
        if start["lock_time_us"] is None or start.get("cal_fail"):
            unlocked.append(start["seed"])
            times.append((cycle_limit + 1) / f_ref * 1e6)
        else:
            times.append(float(start["lock_time_us"]))
        retried += int(start["attempts"] > 0)
    times = np.array(times)
    worst = int(np.argmax(times))
    return {"worst_us": float(times[worst]), "worst_seed": starts[worst]["seed"], "median_us": float(np.median(times)),
            "retried_share": retried / len(starts), "retried": retried, "starts": len(starts), "unlocked": unlocked}


def cold_starts(params, seeds, folder, jobs=1):
    """Cold starts of the logic around the model, in seed order.

    The seeds are dealt to jobs simulator processes, each with its own folder
    and build. Each start resets the logic, so its trace does not depend on
    the starts before it in the same process.
    """
    from concurrent.futures import ProcessPoolExecutor

    seeds = list(seeds)
    jobs = max(1, min(int(jobs), len(seeds)))
    groups = [seeds[index::jobs] for index in range(jobs)]
    folders = [Path(folder, "cold_starts" if jobs == 1 else f"cold_starts_{index + 1}") for index in range(jobs)]
    if jobs == 1:
        found = [_cold_starts(params, groups[0], folders[0])]
    else:
        with ProcessPoolExecutor(max_workers=jobs) as pool:
            found = list(pool.map(_cold_starts, [params] * jobs, groups, folders))
    by_seed = {result["seed"]: result for results in found for result in results}
    return [by_seed[seed] for seed in seeds]


def _cold_starts(params, seeds, folder):
    from khuren import cosim

    return cosim.cold_starts(params, seeds, folder=folder)


def ramp_parameters(params, drift_hz_per_k):
    """The parameters with one assumed temperature drift in every band."""
    ramped = copy.deepcopy(params)
    ramped.temp_coefficient = np.full(params.band_low.size, float(drift_hz_per_k))
    ramped.sources = dict(params.sources, temp_coefficient=f"assumed {drift_hz_per_k / 1e3:g} kHz/K in every band, "
                                                          "the logic bench's drift, not from a simulation")
    return ramped


def worst_starts(starts):
    """The slowest lock, the bandwidth nearest a limit and the largest peaking over (start, gains) pairs."""
    if not starts:
        raise BenchError("no cold starts to judge")
    slowest = max(starts, key=lambda pair: pair[0]["lock_time_us"])[0]
    bandwidth = min(starts, key=lambda pair: margin(pair[1]["bandwidth_mhz"], *BANDWIDTH_LIMITS))[1]
    peaking = max(starts, key=lambda pair: pair[1]["peaking_db"])[1]
    return slowest, bandwidth, peaking


SUPPLY_STEP = 0.05          # V either side of vreg
BIAS_RAMP = 2e-6


def bias_supply_deck(header, vdda):
    """The bias block ramped up from zero to one vdda, its DCO output into the tail mirror's diode."""
    lines = [f"vvdda vdda 0 pwl(0 0 0.5u {vdda:.6g})", "vvdd vdd 0 {vdd}", "ven en 0 {vdd}",
             "xbias en vref ibias_dco ibias_div1 ibias_div2 ibias_c2c ibias_out vdda 0 bias",
             "vmeasure ibias_dco ibias 0",
             "xdiode ibias ibias 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u",
             *(f"xsink_{name} ibias_{name} 0 0 rppd w=1u l=30u" for name in ("div1", "div2", "c2c", "out")),
             ".control", f"tran 2n {BIAS_RAMP:.3e} 0 2n uic", "let last = length(time) - 1",
             "let final = i(vmeasure)[last]", 'echo "ibias = $&final"',
             ".endc"]
    return f"* bias block against vdda\n{header}\n{spice.netlist()}\n" + "\n".join(lines) + "\n.end\n"


def bias_slope(corner, folder):
    """dI/dV (A/V) of the DCO bias output against vdda, from three ramps."""
    header = spice.header(corner)
    nominal = dco.header_parameter(header, "vreg")
    values = [nominal - SUPPLY_STEP, nominal, nominal + SUPPLY_STEP]
    currents = []
    for index, vdda in enumerate(values):
        log = spice.run(bias_supply_deck(header, vdda), Path(folder, f"bias_{index}"), "bias")
        found = spice.values(log)
        if "ibias" not in found:
            raise BenchError(f"the bias run at vdda {vdda:.3f} V printed no current")
        currents.append(found["ibias"])
    return dco.supply_slope(values, currents), currents[1]


def supply_run(corner, folder, codes, tail_gain, mirror_gain):
    """DCO pushing by vdda at the target code, bias block included, and the regulator's PSRR at 13.3 mA.

    The DCO testbench feeds the tail from an ideal 100 uA, so the bias
    block's own change with vdda is added through the tail pushing of the
    ISF run and the mirror's gain.
    """
    from khuren.benches import regulator
    from khuren.measure import regulator as regulator_measure
    from khuren.model import supply

    header = spice.header(corner)
    pushed = dco.pushing(header, Path(folder, "pushing"), *codes, "vreg", dco.header_parameter(header, "vreg"),
                         regulated=False)
    slope, current = bias_slope(corner, Path(folder, "pushing"))
    bias_pushing = tail_gain * mirror_gain * slope

    run = Path(folder, "regulator")
    spice.run(regulator.startup_deck(header, regulator.NOMINAL / regulator.FULL_LOAD), run / "startup", "startup")
    seeds = regulator.seeds(run / "startup" / "startup.raw")
    spice.run(regulator.ac_deck(header, seeds, regulator.TYPICAL_LOAD), run / "ac", "ac")
    frequency, transfer = regulator_measure.response(run / "ac" / "psrr.txt", "psrr")
    regulator_measure.write_curve(run / "psrr.csv", frequency, transfer)
    vdda_noise = regulator_noise(header, seeds, run / "noise")
    psrr_frequency, psrr_db = supply.read_psrr(run / "psrr.csv")
    return {"pushing_hz_per_v": pushed["hz_per_v"] + bias_pushing, "dco_pushing_hz_per_v": pushed["hz_per_v"],
            "bias_pushing_hz_per_v": bias_pushing, "bias_a_per_v": slope, "bias_a": current,
            "core_w": pushed["core_w"], "f_hz": pushed["f_hz"], "psrr_frequency": psrr_frequency,
            "psrr_db": psrr_db, "vdda_noise_v2_hz": vdda_noise,
            "psrr_low_db": regulator_measure.worst_db(frequency, transfer, *supply.LOW_BAND),
            "psrr_high_db": regulator_measure.worst_db(frequency, transfer, *supply.HIGH_BAND)}


def regulator_noise(header, seeds, session):
    """Output noise density of the regulator (V^2/Hz) at the offset, at 13.3 mA."""
    from khuren.benches import regulator

    deck = regulator.ac_deck(header, seeds, regulator.TYPICAL_LOAD)
    deck = deck[:deck.index("\n.control")]
    control = [".control", "op", f"noise v(vdda) vvin lin 1 {OFFSET:g} {OFFSET:g}", "let density = onoise_spectrum",
               'echo "vdda_noise = $&density"', ".endc", ".end", ""]
    log = spice.run(deck + "\n" + "\n".join(control), session, "noise")
    density = spice.values(log).get("vdda_noise")
    if density is None or not 0 < density < 1e-5:
        raise BenchError(f"the regulator noise run gives {density} V/rtHz at vdda, not a small positive density")
    return density**2


def figure_of_merit(phase_noise_dbc, f0, offset, power_w):
    """L(df) - 20 lg(f0 / df) + 10 lg(P / 1 mW), in dBc/Hz."""
    if not (np.isfinite(phase_noise_dbc) and f0 > 0 and offset > 0 and power_w > 0):
        raise BenchError("the figure of merit needs a finite phase noise and a positive f0, offset and power")
    return float(phase_noise_dbc - 20 * np.log10(f0 / offset) + 10 * np.log10(power_w / 1e-3))


def loop_figures(params, corner, folder, run, report, supply_data=None, vdd_data=None):
    """Cold starts of the logic around the model, then bandwidth, peaking and jitter with the gains NORM left."""
    from khuren import cosim
    from khuren.model import jitter, linear

    model_run = f"model, parameters from the tdc and dco simulations of this run at {corner}"
    results = cold_starts(params, SEEDS, folder)
    starts = []
    for start in results:
        seed = start["seed"]
        if start["lock_time_us"] is None or start["cal_fail"]:
            report.note(f"cold start seed {seed}: no lock within {cosim.LOCK_LIMIT} cycles "
                        f"(state {start['final_state']}, cal_fail {int(start['cal_fail'])}, "
                        f"attempts {start['attempts']})")
            continue
        gains = linear.register_gains(params, int(round(start["alpha"] * 65536)), int(round(start["rho"] * 65536)),
                                      int(round(start["scale"] * 256)))
        report.note(f"cold start seed {seed}: lock {start['lock_time_us']:.2f} us at coarse {start['coarse']}, "
                    f"fine {start['fine']}, attempts {start['attempts']}, scale {start['scale']:.3f} "
                    f"(plant {gains['scale_true']:.3f}), band step {start['band_step']:.3f}, "
                    f"{gains['bandwidth_mhz']:.3f} MHz, {gains['peaking_db']:.2f} dB")
        starts.append((start, gains))

    summary = seed_summary(results, params.f_ref, cosim.LOCK_LIMIT)
    seeds = f"{SEEDS[0]} to {SEEDS[-1]}"
    report.note(f"cold starts at seeds {seeds}: worst {summary['worst_us']:.2f} us (seed {summary['worst_seed']}), "
                f"median {summary['median_us']:.2f} us, {summary['retried']} of {summary['starts']} needed a retry, "
                f"{len(summary['unlocked'])} did not lock")
    if summary["unlocked"]:
        # A start that never locks takes longer than the cycle limit, so the
        # limit plus one cycle is printed as a lower bound of its lock time.
        report.figure("lock_time_us", summary["worst_us"],
                      f"{model_run}, lower bound, seeds {', '.join(map(str, summary['unlocked']))} of {seeds} did "
                      f"not lock within {cosim.LOCK_LIMIT} cycles (RTL in Icarus)")
    if not starts:
        report.note("no cold start locked, so there are no NORM gains for bandwidth, peaking and jitter")
        return
    slowest, gains, gains_peaking = worst_starts(starts)
    if not summary["unlocked"]:
        report.figure("lock_time_us", slowest["lock_time_us"],
                      f"{model_run}, worst of {len(SEEDS)} cold starts with seeds {seeds} (RTL in Icarus)")
    report.figure("bandwidth_mhz", gains["bandwidth_mhz"], f"{model_run}, linearised loop with the NORM scale")
    report.figure("peaking_db", gains_peaking["peaking_db"], f"{model_run}, linearised loop with the NORM scale")

    result = jitter.integrated(params, gains["kp"], gains["ki"], JITTER_SEED)
    report.note("jitter by source (estimate, ps): " +
                ", ".join(f"{name} {value:.3f}" for name, value in result["by_source"].items()))
    report.figure("jitter_ps", result["total_ps"],
                  f"estimate, {model_run}, time-domain runs 10 kHz to 62.5 MHz, seed {JITTER_SEED}")

    if supply_data is not None:
        from khuren.model import supply

        worst, at, vin_curve = supply.supply_jitter(supply_data["psrr_frequency"], supply_data["psrr_db"],
                                                    supply_data["pushing_hz_per_v"], params.ratio * params.f_ref,
                                                    gains["kp"], gains["ki"], gains["plant_gain"], params.f_ref)
        report.note(f"supply jitter worst at {at / 1e6:.3f} MHz of a 30 mV pp sine on vin")
        report.figure("supply_jitter_ps", worst * 1e12,
                      f"{model_run}, linearised loop with the NORM scale, regulator PSRR at 13.3 mA and DCO pushing "
                      f"by vdda (schematic, banks extracted), worst of 100 kHz to 20 MHz at {at / 1e6:.3f} MHz")
        report.figure("supply_jitter_worst_mhz", at / 1e6, f"{model_run}, frequency of the worst supply jitter")

    if vdd_data is not None:
        from khuren.benches import vdd_push
        from khuren.model import supply

        worst, at, curve = supply.vdd_jitter(vdd_push.delay_pushing(vdd_data), vdd_data["dco_hz_per_v"],
                                             params.ratio * params.f_ref, gains["kp"], gains["ki"],
                                             gains["plant_gain"], params.f_ref)
        report.figure("vdd_jitter_ps", worst * 1e12,
                      f"{model_run}, linearised loop with the NORM scale, delay pushing by vdd of ref_buffer, dither, "
                      f"TDC and divided edge and DCO pushing by vdd at coarse {vdd_data['codes'][0]}, fine "
                      f"{vdd_data['codes'][1]} ({spice.source()}, vdd +-{vdd_data['step_v'] * 1e3:.0f} mV), "
                      f"worst of 100 kHz to 20 MHz at {at / 1e6:.3f} MHz")
        report.figure("vdd_jitter_worst_mhz", at / 1e6, f"{model_run}, frequency of the worst vdd jitter")
        if supply_data is not None:
            vdd_push.write_curves(Path(folder, "vdd_push", "curves.json"), corner, vin_curve, curve, model_run)

    # The schematic's own drift moves the DCO by less than the fine span over
    # the range and shows no hop, so the ramp runs at the logic bench's
    # assumed drift. The measured coefficient stays a note.
    if params.temp_coefficient is not None:
        from khuren.cosim.bands import TEMP_COEFFICIENT

        drift = TEMP_COEFFICIENT
        ramp = cosim.temperature_ramp(ramp_parameters(params, drift), RAMP_SEED, cycles=RAMP_CYCLES,
                                      folder=Path(folder, "ramp"))
        ramp_source = (f"{model_run}, band drift assumed {drift / 1e3:g} kHz/K in every band, ramp -40 to 125 C "
                       f"over {RAMP_CYCLES} cycles in TRACK, seed {RAMP_SEED}, RTL in Icarus")
        report.note(f"temperature ramp: lost_lock seen {int(ramp['lost_lock_seen'])}, "
                    f"cal_fail {int(ramp['cal_fail'])}, coarse {ramp.get('coarse_span')}, fine {ramp.get('fine_span')}, "
                    f"worst lag {ramp.get('worst_lag_ps', float('nan')):.1f} ps")
        report.figure("ramp_drift_khz_per_k", drift / 1e3,
                      "assumed, the logic bench's drift in every band, not from a simulation")
        report.figure("ramp_held_lock", int(ramp["held_lock"]), ramp_source)
        report.figure("ramp_hops", ramp["hops"], ramp_source)


def digest(paths):
    """SHA-256 over the contents of files, in the order given."""
    total = hashlib.sha256()
    for path in paths:
        total.update(Path(path).read_bytes())
    return total.hexdigest()


def rtl_digest(rtl=None):
    """Digest of the RTL sources that each cold start compiles."""
    from khuren.cosim.sources import RTL, rtl_sources

    return digest(rtl_sources(RTL if rtl is None else rtl))


def lock_seeds(parameters, count, folder, jobs=1, rtl=None):
    """Cold starts at seeds 1 to count on the parameters of a model bench run, and a summary file."""
    from khuren import cosim
    from khuren.model.parameters import Parameters

    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise BenchError(f"the seed count must be a positive whole number, not {count!r}")
    params = Parameters.from_json(parameters)
    folder = Path(folder).resolve()
    seeds = tuple(range(1, count + 1))

    # Every group of starts compiles the RTL in its own folder, so an edit
    # during the sweep would mix two designs. The digests before and after
    # must agree.
    before = rtl_digest(rtl)
    results = cold_starts(params, seeds, folder, jobs)
    after = rtl_digest(rtl)
    summary = seed_summary(results, params.f_ref, cosim.LOCK_LIMIT)
    (folder / "lock_seeds.json").write_text(json.dumps(results, indent=1, default=float) + "\n")
    lines = [
        f"# cold starts of the logic (RTL in Icarus) around the model at {params.corner}, seeds 1 to {count}",
        f"# parameters {Path(parameters).resolve()}, sha256 {digest([parameters])}",
        f"# rtl sha256 {before}, run in {folder}",
        f"lock_time_worst_us = {summary['worst_us']:.3f}",
        f"lock_time_worst_seed = {summary['worst_seed']}",
        f"lock_time_median_us = {summary['median_us']:.3f}",
        f"retried_share = {summary['retried_share']:.4f}",
        f"retried = {summary['retried']}",
        f"unlocked = {len(summary['unlocked'])}",
    ]
    if summary["unlocked"]:
        lines.append(f"# seeds {', '.join(map(str, summary['unlocked']))} did not lock within {cosim.LOCK_LIMIT} "
                     "cycles and count as one cycle more, so worst and median may be lower bounds")
    if after != before:
        lines.append(f"# the rtl changed during the sweep (sha256 {after} at its end), so the starts mix two designs")
    text = "\n".join(lines) + "\n"
    (folder / "lock_seeds.txt").write_text(text)
    if after != before:
        raise BenchError(f"the rtl changed during the sweep, see {folder / 'lock_seeds.txt'}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="block runs at one corner feeding the loop model")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--lock-seeds", type=int, metavar="COUNT",
                        help="only cold starts at seeds 1 to COUNT on the parameters of an earlier run")
    parser.add_argument("--parameters", help="parameters.json of the model bench run, with --lock-seeds")
    parser.add_argument("--jobs", type=int, default=1, help="cold starts at once, with --lock-seeds")
    args = parser.parse_args(argv)
    corner = os.environ.get("SIGNOFF_CORNER") or args.corner
    folder = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "run" / "modelsim" / corner)
    folder.mkdir(parents=True, exist_ok=True)

    # Hold the BLAS of each cold start's Icarus process to one thread. It
    # embeds Python, and OpenBLAS would otherwise start a thread per core for
    # the plant's small vectors. This process has loaded NumPy already, so
    # only the children take the setting.
    os.environ["OPENBLAS_NUM_THREADS"] = "1"

    try:
        if args.lock_seeds is not None:
            if args.parameters is None:
                raise BenchError("--lock-seeds needs --parameters")
            print(lock_seeds(args.parameters, args.lock_seeds, folder, args.jobs), end="")
        else:
            bench(corner, folder)
    except (BenchError, MeasurementError, spice.SimulationError, OSError, ValueError, RuntimeError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
