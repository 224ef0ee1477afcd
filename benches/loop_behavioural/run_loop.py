#!/usr/bin/env python3
# ==============================================================================
# run_loop.py: behavioural loop closed through the RTL
# ==============================================================================
import argparse
import math
import resource
import subprocess
from pathlib import Path

import numpy as np

from khuren import loop_gain, spice
from khuren.measure.edges import MeasurementError
from khuren.measure.loop import edge_offsets
from khuren.measure.waves import read_wrdata

HERE = Path(__file__).resolve().parent
BLOCKS = HERE.parent / "behavioural"
RUNS = spice.ROOT / "build" / "run" / "logic"
LIBRARY = spice.ROOT / "build" / "cosim" / "pi_cosim.so"
BUILD = spice.ROOT / "scripts" / "build_cosim.sh"

# ---------------------------------------------------------------- plan
F_REF = 125e6
PERIOD = 1 / F_REF
RATIO = 32
FIRST_EDGE = 2e-9               # mid-crossing of the first ref edge
REF_EDGE = 200e-12
STEP_CYCLE = 16
STEP_SIZE = 40e-12
STOP = 600e-9
BANDWIDTH = 5e6
DAMPING = 1.0

# ---------------------------------------------------------------- blocks
KFINE = 130e3
TDC_STEP = 12e-12
LOCK_CODE = 70.4                # the DCO sits at 32 x f_ref between two codes
DIV_DELAY = 150e-12
JUDGED = 48                     # cycles after the step that are compared
BLOCK = 4


# ---------------------------------------------------------------- deck

def reference(step_cycle=STEP_CYCLE, step_size=STEP_SIZE, stop=STOP, vdd="{vdd}"):
    """PWL of the reference, one edge pair a cycle, later by step_size from step_cycle on."""
    points = ["0 0"]
    for cycle in range(int(stop / PERIOD) + 1):
        rise = FIRST_EDGE + cycle * PERIOD + (step_size if cycle >= step_cycle else 0)
        fall = rise + PERIOD / 2
        for middle, start, end in ((rise, "0", vdd), (fall, vdd, "0")):
            points.append(f"{middle - REF_EDGE / 2:.6e} {start} {middle + REF_EDGE / 2:.6e} {end}")
    return "vref ref_src 0 pwl(" + "\n+ ".join(points) + ")"


def alignment(frequency, crossing):
    """DCO phase and divider count that put the counted tank edge at a given time."""
    cycles = frequency * crossing
    edge = math.ceil(cycles)
    phase = edge - cycles
    # A tank sitting near zero at time zero may or may not count as an edge.
    if not 0.05 < phase < 0.95:
        raise ValueError(f"tank phase {phase:.3f} at time zero is too near a crossing")
    if not 1 <= edge <= RATIO:
        raise ValueError(f"tank edge {edge} is outside the first divided cycle")
    count = 0 if edge == 1 else RATIO + 1 - edge
    return phase, count


def logic(preset, kp_field, ki_field):
    """d_cosim instance with the per-run values on constant bits."""
    def bits(value, width):
        return " ".join("d_one" if value >> bit & 1 else "d_zero" for bit in reversed(range(width)))

    return "\n".join([
        "alogic  [d_ref d_rst_n d_early d_late d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0",
        f"+        {bits(preset, 7)}",
        f"+        {bits(kp_field, loop_gain.KP_FIELD)}",
        f"+        {bits(ki_field, loop_gain.KI_FIELD)}]",
        "+       [d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_e3 d_e2 d_e1 d_e0 d_i6 d_i5 d_i4 d_i3 d_i2 d_i1 d_i0] pi_logic",
        f'.model pi_logic d_cosim simulation="{LIBRARY}" delay=10p',
    ])


def plan(corner):
    """Loop parameters of one run."""
    f_lock = RATIO * F_REF
    f_dco = f_lock - KFINE * (LOCK_CODE - 64)
    preset = round(LOCK_CODE)
    kp, ki = loop_gain.gains(BANDWIDTH, DAMPING, KFINE, TDC_STEP, f_lock)
    kp_field, ki_field, kp_used, ki_used = loop_gain.cosim_fields(kp, ki)
    start = f_dco + KFINE * (preset - 64)
    phase, count = alignment(start, FIRST_EDGE - DIV_DELAY)
    return dict(corner=corner, f_dco=f_dco, preset=preset, kp=kp_used, ki=ki_used, kp_field=kp_field,
                ki_field=ki_field, phase=phase, count=count, gain=loop_gain.plant_gain(KFINE, TDC_STEP, f_lock))


def deck(values):
    title, body = (HERE / "loop.sp").read_text().split("\n", 1)
    parameters = (f".param f_dco={values['f_dco']:.9e} kfine={KFINE:g} dco_phase={values['phase']:.9f}\n"
                  f".param div_delay={DIV_DELAY:g} div_count={values['count']} tdc_step={TDC_STEP:g}"
                  f" stop={STOP:g}")
    parts = [title, spice.header(values["corner"]),
             *(f".include {BLOCKS / name}" for name in ("dco.sp", "div32.sp", "tdc.sp")),
             parameters, reference(), logic(values["preset"], values["kp_field"], values["ki_field"]), body]
    return "\n".join(parts)


# ---------------------------------------------------------------- measure

def crossings(time, wave, level):
    above = wave >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return time[index] + (level - wave[index]) / (wave[index + 1] - wave[index]) * (time[index + 1] - time[index])


def per_cycle(table, vdd):
    """Lag of div behind ref, code, error and flag for every reference cycle."""
    time = table["time"]
    ref = crossings(time, table["v(ref)"], vdd / 2)
    div = crossings(time, table["v(div)"], vdd / 2)
    if ref.size < STEP_CYCLE + JUDGED or div.size < ref.size - 1:
        raise MeasurementError(f"{ref.size} ref and {div.size} div edges, too few for the step")
    lag = edge_offsets(ref, div)
    cycles = min(lag.size, ref.size)
    sample = np.searchsorted(time, ref[:cycles] + 0.75 * PERIOD)
    sample = sample[sample < time.size]
    return dict(lag=lag[:sample.size], code=table["v(code)"][sample], error=table["v(error)"][sample],
                whole=table["v(whole)"][sample], flag=table["v(flag)"][sample])


def figures(cycles, values):
    lag, flag = cycles["lag"], cycles["flag"]
    before = lag[4:STEP_CYCLE]
    after = lag[STEP_CYCLE:STEP_CYCLE + JUDGED]
    model = STEP_SIZE * (loop_gain.step_response(values["kp"], values["ki"], values["gain"], JUDGED)[:JUDGED] - 1)
    offset = np.median(before)
    simulated = after - offset
    blocks = JUDGED // BLOCK
    difference = (simulated - model)[:blocks * BLOCK].reshape(blocks, BLOCK).mean(axis=1)
    outside = np.nonzero(np.abs(simulated) > TDC_STEP)[0]
    bandwidth, peaking = loop_gain.response(values["kp"], values["ki"], values["gain"])
    return dict(
        drift_before_step_ps=float(np.max(np.abs(before - offset))) * 1e12,
        lag_offset_ps=offset * 1e12,
        flags_before_step=int(np.count_nonzero(flag[:STEP_CYCLE])),
        settle_cycles=int(outside[-1] + 1) if outside.size else 0,
        final_lag_ps=float(np.mean(lag[-16:]) - offset) * 1e12,
        step_mismatch_pct=float(np.sqrt(np.mean(difference ** 2)) / STEP_SIZE * 100),
        model_bandwidth_mhz=bandwidth / 1e6,
        model_peaking_db=peaking,
    ), model


# ---------------------------------------------------------------- run

def library():
    if not LIBRARY.exists():
        subprocess.run(["sh", str(BUILD)], check=True)


def run(corner):
    library()
    values = plan(corner)
    folder = RUNS / f"loop_{corner}"
    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run(deck(values), folder, "loop")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - used
    table = read_wrdata(folder / "loop.txt", ["v(ref)", "v(div)", "v(code)", "v(error)", "v(whole)", "v(flag)"])
    cycles = per_cycle(table, spice.corner(corner)["vdd"])
    result, model = figures(cycles, values)
    result["cpu_s"] = cpu
    result["cpu_s_per_ns"] = cpu / (STOP * 1e9)
    lines = [f"{'cycle':>5} {'lag_ps':>8} {'model_ps':>8} {'code':>5} {'error':>5} {'whole':>5} {'flag':>4}"]
    offset = result["lag_offset_ps"]
    for cycle in range(cycles["lag"].size):
        after = cycle - STEP_CYCLE
        expected = f"{model[after] * 1e12 + offset:8.2f}" if 0 <= after < JUDGED else f"{'':>8}"
        lines.append(f"{cycle:5d} {cycles['lag'][cycle] * 1e12:8.2f} {expected} {cycles['code'][cycle]:5.0f} "
                     f"{cycles['error'][cycle]:5.0f} {cycles['whole'][cycle]:5.0f} {cycles['flag'][cycle]:4.0f}")
    (folder / "cycles.txt").write_text("\n".join(lines) + "\n")
    return values, result


def main():
    parser = argparse.ArgumentParser(description="behavioural loop closed through the RTL")
    parser.add_argument("--corner", default="tt")
    corner = parser.parse_args().corner
    values, result = run(corner)
    print(f"corner = {corner}")
    for key in ("kp", "ki", "kp_field", "ki_field", "preset", "count", "phase", "gain"):
        print(f"{key} = {values[key]:.6g}")
    for key, value in result.items():
        print(f"{key} = {value:.4g}")


if __name__ == "__main__":
    main()
