# ==============================================================================
# tdc.py: TDC transfer bench, step and DNL
# ==============================================================================
import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from khuren import spice
from khuren.measure import tdc as measure

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "tdc" / "transfer.sp"
BUFFER_DECK = ROOT / "benches" / "tdc" / "ref_buffer.sp"

# ------------------------------------------------------------------ sweep plan
# The reference period is compressed to 2 ns so that the coarse sweep and the
# bisection fit the CPU budget. Every arbiter settles within 1 ns at the slow corner.
PERIOD = 2e-9
SAMPLE = PERIOD - 30e-12
SPAN = 72e-12
COARSE = 4e-12
ROUNDS = 3
EDGE = 40e-12
START = 1.188e-9


def div_source(delays, vdd):
    """PWL div clock with one rising edge per reference cycle at the given lag."""
    points = [(0.0, 0.0)]
    for n, delay in enumerate(delays):
        rise = START + n * PERIOD + delay
        fall = rise + PERIOD / 2
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    body = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return f"vdiv    dsrc  0     pwl({body})"


def deck(header, netlist, delays, vdd):
    text = DECK.read_text()
    title, body = text.split("\n", 1)
    cycles = len(delays)
    body = re.sub(r"(?m)^vdiv .*$", div_source(delays, vdd), body)
    body = re.sub(r"(?m)^\.param period = .*$", f".param period = {PERIOD:g}", body)
    body = re.sub(r"(?m)^\.param cycles = .*$", f".param cycles = {cycles}", body)
    body = re.sub(r"(?m)^let cycles = .*$", f"let cycles = {cycles}", body)
    body = re.sub(r"(?m)^let sample = .*$", f"let sample = {SAMPLE:g}", body)
    return f"{title}\n{header}{netlist}{body}"


def cycles(log):
    """Measured lag (ps) and output bits of every cycle printed by the deck."""
    rows = re.findall(r"(?m)^cycle\s+(\d+)\s+(\S+)\s+(\S+)\s*$", log)
    if not rows:
        raise RuntimeError("the deck printed no cycles")
    lag = np.array([float(r[1]) for r in rows])
    bits = np.array([int(float(r[2])) for r in rows])
    return lag, bits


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


def simulate(header, netlist, requested, vdd, folder, name):
    """One transient, one cycle for each requested lag after a settling cycle."""
    delays = np.concatenate([[0.0], requested])
    log = spice.run(deck(header, netlist, delays, vdd), folder, name)
    lag, bits = cycles(log)
    if len(lag) != len(delays):
        raise RuntimeError(f"{name}: {len(lag)} cycles printed for {len(delays)} edges")
    return lag[1:], bits[1:]


def sweep(header, netlist, vdd, folder):
    """Coarse sweep, then bisection of every threshold of codes 1 to 8."""
    # The ref_buffer delay moves with the corner, so one cycle first measures the
    # lag that a zero source delay gives at the pins.
    offset = simulate(header, netlist, np.zeros(1), vdd, folder, "offset")[0][0]
    grid = np.arange(-SPAN, SPAN + COARSE / 2, COARSE) * 1e12
    lag, bits = simulate(header, netlist, (grid - offset) * 1e-12, vdd, folder, "coarse")
    ones, early, late = decode(bits)
    if not (early[0] and late[-1]):
        raise RuntimeError("the coarse sweep does not reach both flags")

    for round_ in range(1, ROUNDS + 1):
        order = np.argsort(lag)
        middles = []
        for level in range(1, 9):
            above = np.nonzero(ones[order] >= level)[0][0]
            middles.append(0.5 * (lag[order][above - 1] + lag[order][above]))
        middles = np.unique(np.round(middles, 3))
        new_lag, new_bits = simulate(header, netlist, (middles - offset) * 1e-12, vdd, folder, f"bisect{round_}")
        new_ones, _, _ = decode(new_bits)
        lag, ones = np.concatenate([lag, new_lag]), np.concatenate([ones, new_ones])
    return lag, ones


def linear(header, netlist, folder):
    """The 125 MHz deck as written: one cycle per 1 ps of lag, sampled at the falling ref edge."""
    title, body = DECK.read_text().split("\n", 1)
    log = spice.run(f"{title}\n{header}{netlist}{body}", folder, "transfer")
    lag, bits = cycles(log)
    ones, _, _ = decode(bits)
    figures = spice.values(log)
    print(f"TDC {figures['tdc_ma']:.3f} mA, ref_buffer {figures['ref_buffer_ma']:.3f} mA at 125 MHz")
    return lag, ones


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


def main(argv=None):
    parser = argparse.ArgumentParser(description="TDC step and DNL")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, default=None)
    parser.add_argument("--deck", action="store_true", help="run benches/tdc/transfer.sp at 125 MHz instead")
    parser.add_argument("--ref-buffer", action="store_true", help="current, edges and jitter estimate of ref_buffer")
    args = parser.parse_args(argv)

    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    seed = int(os.environ["SIGNOFF_SEED"]) if os.environ.get("SIGNOFF_SEED") else args.seed
    if os.environ.get("SIGNOFF_CORNER"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        name = corner + (f"_seed{seed}" if seed else "")
        name += "_deck" if args.deck else "_buffer" if args.ref_buffer else ""
        folder = ROOT / "build" / "run" / "tdc" / "bench" / name
    header = spice.header(corner, seed)
    netlist = spice.netlist()
    vdd = float(os.environ.get("SIGNOFF_VDD") or spice.corner(corner)["vdd"])

    if args.ref_buffer:
        buffer_jitter(header, netlist, folder)
        return 0

    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    try:
        lag, ones = linear(header, netlist, folder) if args.deck else sweep(header, netlist, vdd, folder)
        step, dnl = measure.step_and_dnl(lag, ones)
        centre = measure.transfer(lag, ones)["centre"]
    except (RuntimeError, ValueError, spice.SimulationError) as error:
        print(f"tdc bench failed: {error}", file=sys.stderr)
        return 1
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start
    print(f"step_ps = {step:.3f}")
    print(f"dnl_lsb = {dnl:.3f}")
    print(f"code 4 centre at {centre:+.2f} ps, {len(lag)} cycles, {cpu:.0f} s CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
