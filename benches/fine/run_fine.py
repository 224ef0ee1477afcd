# ==============================================================================
# run_fine.py: fine array testbench at one or more corners
# ==============================================================================
import argparse
import resource
from pathlib import Path

import numpy as np

from khuren import spice
from khuren.measure.settling import (cycle_admittance, cycle_mean, decay_time, first_crossing,
                                     settling_time, skew)

HERE = Path(__file__).resolve().parent
RUNS = spice.ROOT / "build" / "run" / "fine"
CROSSING_RUNS = spice.ROOT / "build" / "run" / "crossings" / "fine"
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# ---------------------------------------------------------------- tank figures
DRIVE_HZ = 4.0e9
TANK_SIDE_F = 2.64e-12          # tank capacitance per side at 4.0 GHz
TANK_SIDE_OHM = 166.0           # 332 ohm differential
BAND_HZ = 10.2e6                # coarse band at tt, follows the MIM corner
MIM_SCALE = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}  # by the corner's cap section

# ---------------------------------------------------------------- transient plan
CODES = [0, 1, 2, 4, 8, 16, 32, 64, 127, 63, 64, 63, 0, 127, 0]
HOLD = 4e-9
START = 2e-9
EDGE = 50e-12
STEP = 1.25e-12                 # 200 steps a cycle
SWING = 0.5                     # tank peak per side
COMMON = 0.23                   # 2f0 common-mode peak of the oscillating tank


def deck(name, corner, extra=""):
    """Title, corner header, cells and array ahead of a bench deck."""
    title, body = (HERE / name).read_text().split("\n", 1)
    parts = [title, spice.header(corner), f".include {STDCELLS}",
             f".include {spice.ROOT / 'circuits' / 'fine_array.sp'}", extra, body]
    return "\n".join(parts)


def rows(log):
    table = [line.split()[1:] for line in log.splitlines() if line.startswith("row ")]
    if not table:
        raise spice.SimulationError("the deck printed no rows")
    return np.array(table, dtype=float)


# ---------------------------------------------------------------- code sweep
def code_sweep(corner, folder=RUNS):
    log = spice.run(deck("fine_ac.sp", corner), folder / corner, name="fine_ac")
    table = rows(log)
    if table.shape != (128, 4):
        raise spice.SimulationError(f"code sweep gave {table.shape[0]} codes")
    cap, cond, freq = table[:, 1], table[:, 2], table[:, 3]
    lsb = (cap[0] - cap[127]) / 127
    steps = -np.diff(cap) / lsb
    band = BAND_HZ * MIM_SCALE[spice.corner(corner)["cap"]]
    hertz = (freq[127] - freq[0]) / 127 * (DRIVE_HZ / freq[64]) ** 3
    return {
        "c0_ff": cap[0] * 1e15,
        "c127_ff": cap[127] * 1e15,
        "lsb_af": lsb * 1e18,
        "lsb_khz": DRIVE_HZ * lsb / (2 * TANK_SIDE_F) / 1e3,
        "tank_lsb_khz": hertz / 1e3,
        "tank_f64_ghz": freq[64] / 1e9,
        "span_mhz": 127 * hertz / 1e6,
        "span_band": 127 * hertz / band,
        "dnl_max": np.max(np.abs(steps - 1)),
        "inl_max": np.max(np.abs((cap[0] - cap) / lsb - np.arange(128))),
        "monotonic": float(np.all(steps > 0)),
        "g_max_us": cond.max() * 1e6,
        "q_ratio_min": 1 / (1 + cond.max() * TANK_SIDE_OHM),
    }


# ---------------------------------------------------------------- code edges
def code_lines(vdd):
    lines = []
    for bit in range(7):
        level = (CODES[0] >> bit) & 1
        points = [f"0 {level * vdd}"]
        for index, code in enumerate(CODES[1:], start=1):
            new = (code >> bit) & 1
            if new != level:
                edge = START + index * HOLD
                points += [f"{edge:.4g} {level * vdd}", f"{edge + EDGE:.4g} {new * vdd}"]
                level = new
        lines.append(f"Vf{bit}   f{bit}   0  pwl({' '.join(points)})")
    return "\n".join(lines)


def code_edges(corner, step=STEP, swing=SWING, common=COMMON, folder=RUNS):
    vdd = spice.corner(corner)["vdd"]
    stop = START + len(CODES) * HOLD
    plan = "\n".join([f".param swing={swing} common={common} drive={DRIVE_HZ} tstep={step} tstop={stop:.4g}",
                      code_lines(vdd)])
    began = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    log = spice.run(deck("fine_tran.sp", corner, plan), folder / corner, name="fine_tran")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - began
    data = np.loadtxt(folder / corner / "fine_tran.txt")
    times = data[:, 0]
    columns = data[:, 1:]
    current_p, current_n, volt_p, volt_n = columns[:, 0], columns[:, 1], columns[:, 2], columns[:, 3]
    channels = columns[:, 4:11].T
    stamps, cap, _ = cycle_admittance(times, (volt_p - volt_n) / 2, -(current_p - current_n) / 2, DRIVE_HZ)

    found = {"cpu_s": cpu, "cpu_s_per_ns": cpu / (stop * 1e9),
             "vb_min": columns[:, 11].min(), "vb_max": columns[:, 11].max(),
             "oxide_max_v": spice.values(log)["oxide_max"]}
    _, bias = cycle_mean(times, columns[:, 11], DRIVE_HZ)
    _, gate_lsb = cycle_mean(times, columns[:, 12], DRIVE_HZ)
    means, gate_msb = cycle_mean(times, columns[:, 13], DRIVE_HZ)

    settle, toggle, bit_skew = [], [], []
    for index in range(1, len(CODES)):
        edge = START + index * HOLD
        end = edge + HOLD - 0.1e-9
        seconds = settling_time(stamps, cap, edge, end)
        if {CODES[index - 1], CODES[index]} == {63, 64}:
            toggle.append(seconds)
        else:
            settle.append(seconds)
        if CODES[index - 1] ^ CODES[index] == 127:
            bit_skew.append(skew(times, channels, vdd / 2, edge))
            rising = CODES[index] == 127
            if CODES[index - 1] in (0, 127) and f"delay_{'rise' if rising else 'fall'}_b0_ns" not in found:
                for bit in range(7):
                    moment = first_crossing(times, channels[bit], vdd / 2, edge)
                    found[f"delay_{'rise' if rising else 'fall'}_b{bit}_ns"] = (moment - edge - EDGE / 2) * 1e9
                for name, gate in (("b0", gate_lsb), ("b6", gate_msb)):
                    offset = gate - bias
                    found[f"gate_tau_{'off' if rising else 'on'}_{name}_ns"] = 1e9 * decay_time(
                        means, offset, edge + 0.6e-9, edge + 1.6e-9, np.interp(end, means, offset))
    found.update({"settle_ns": max(settle) * 1e9, "toggle_settle_ns": max(toggle) * 1e9,
                  "skew_ns": max(bit_skew) * 1e9})
    plateau = {}
    for index, code in enumerate(CODES):
        plateau.setdefault(code, np.interp(START + (index + 1) * HOLD - 0.1e-9, stamps, cap))
    found["large_lsb_af"] = (plateau[0] - plateau[127]) / 127 * 1e18
    found["large_c0_ff"] = plateau[0] * 1e15
    return found


def main():
    parser = argparse.ArgumentParser(description="Fine array testbench")
    parser.add_argument("--corner", action="append", choices=["tt", "slow", "fast"])
    parser.add_argument("--crossing", action="append", default=[], choices=sorted(spice.CROSSINGS),
                        help="crossing of the corner ranges, run outside sign-off")
    parser.add_argument("--skip", action="append", default=[], choices=["ac", "tran"])
    parser.add_argument("--step", type=float, default=STEP, help="largest transient step in seconds")
    parser.add_argument("--swing", type=float, default=SWING, help="tank peak per side in volts")
    parser.add_argument("--common", type=float, default=COMMON, help="2f0 common-mode peak in volts")
    parser.add_argument("--folder", type=Path, help="run folder")
    args = parser.parse_args()

    # Crossings get their own run folder, so they never mix with the locked corners.
    locked = args.corner or ([] if args.crossing else ["tt", "slow", "fast"])
    plan = [(corner, args.folder or RUNS) for corner in locked]
    plan += [(name, args.folder or CROSSING_RUNS) for name in args.crossing]
    for corner, folder in plan:
        figures = {}
        if "ac" not in args.skip:
            figures.update(code_sweep(corner, folder))
        if "tran" not in args.skip:
            figures.update(code_edges(corner, args.step, args.swing, args.common, folder))
        for key, value in figures.items():
            print(f"{corner}_{key} = {value:.6g}")


if __name__ == "__main__":
    main()
