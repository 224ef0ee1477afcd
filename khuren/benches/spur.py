#!/usr/bin/env python3
# ==============================================================================
# spur.py: reference spur with the fine code toggling
# ==============================================================================
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from khuren import regulated, spice
from khuren.benches import dco, report
from khuren.measure.edges import MeasurementError
from khuren.measure.spectrum import edge_skew, phase_deviation, phasors, spur_dbc, worst_over_phase
from khuren.measure.waves import read_wrdata

BENCH = spice.ROOT / "benches" / "spur"

STEP = "5p"
RATIO = 32
TARGET = 4.0e9
CODES = (63, 64)
FIRST = 2e-9                        # first code edge
SETTLE_PERIODS = 1                  # toggle periods (two reference cycles) before the window
PERIODS = 2                         # toggle periods measured
HARMONICS = 4
SURVEY = (0, 21, 42, 63)
TANK = ["v(tank_p)", "v(tank_n)"]
CHANNELS = [f"v(xfine.ch{bit})" for bit in range(7)]

# A code edge kicks the tank phase by an amount that depends on where in the
# DCO cycle it lands, which moves the spur by 9 dB at tt, and in lock that
# point is fixed by the loop. The reference period is therefore set to exactly
# 32 DCO cycles, and the edges are placed at six points of the half cycle over
# which the symmetric tank repeats. A fit in the edge phase covers the points
# between. A free-running DCO would sweep the edge phase and smear the tones.
EDGE_PHASES = tuple(step / 12 for step in range(6))


# ------------------------------------------------------------------ band

def band(corner, folder):
    """Coarse code nearest 4.0 GHz at the toggled codes, with both fine frequencies."""
    survey = dco.band_table(corner, Path(folder, "survey"), SURVEY, [CODES[1]])
    codes = np.array(SURVEY, dtype=float)
    inverse = np.array([survey[code, CODES[1]] ** -2.0 for code in SURVEY])
    if np.any(np.diff(inverse) <= 0):
        raise MeasurementError("the survey frequencies do not fall as the coarse code rises")
    coarse = int(np.clip(np.rint(np.interp(TARGET ** -2.0, inverse, codes)), 1, 62))

    # Each pass moves to the nearest code found, at most three times.
    near = {}
    for attempt in range(4):
        missing = [code for code in (coarse - 1, coarse, coarse + 1) if 0 <= code <= 63 and (code, CODES[0]) not in near]
        if missing:
            near |= dco.band_table(corner, Path(folder, f"near_{attempt}"), missing, CODES)
        middle = {code: (near[code, CODES[0]] + near[code, CODES[1]]) / 2 for code, _ in near}
        best = min(middle, key=lambda code: abs(middle[code] - TARGET))
        if best == coarse or best in (0, 63):
            return best, near[best, CODES[0]], near[best, CODES[1]]
        coarse = best
    raise MeasurementError("the search for the 4.0 GHz band did not settle")


# ------------------------------------------------------------------ deck

def toggle_deck(header, coarse, f_dco):
    t_ref = RATIO / f_dco
    stop = FIRST + 2 * t_ref * (SETTLE_PERIODS + PERIODS) + 0.2e-9
    lines = ["set wr_singlescale", "set wr_vecnames"]
    for index, edge_phase in enumerate(EDGE_PHASES):
        lines += [f"alterparam coarse={coarse}", f"alterparam t_ref={t_ref:.9e}",
                  f"alterparam t_first={FIRST + edge_phase / f_dco:.9e}", "reset",
                  f"tran {STEP} {stop:.6e} 0 {STEP}", f"wrdata {table_name(index)} {' '.join(TANK + CHANNELS)}",
                  "destroy all"]
    # The operating point of the DCO sweep testbench seeds every node this one
    # shares with it, so Newton converges without gmin stepping below 105 C.
    operating = dco.operating_seeds(header)
    seeds = regulated.bench_seeds(header)
    header = dco.with_parameter(header, "vreg", regulated.vdda_level(seeds))
    body = "\n".join([regulated.body((BENCH / "toggle.sp").read_text()), *seeds, *operating])
    control = "\n".join(lines)
    return (f"* spur toggle\n{header}\n{spice.netlist()}\n{body}\n"
            f"{dco.TRAP}\n.control\n{control}\n.endc\n.end\n")


def table_name(index):
    return f"toggle_{index}.txt"


# ------------------------------------------------------------------ measurement

def harmonics(folder, index, f_dco, vdd):
    """Phase harmonics of one run against its first code edge, and its worst driver skew and settling."""
    t_ref = RATIO / f_dco
    first = FIRST + EDGE_PHASES[index] / f_dco
    table = read_wrdata(Path(folder, table_name(index)), TANK + CHANNELS)
    time = table["time"]
    start = first + 2 * t_ref * SETTLE_PERIODS
    stop = start + 2 * t_ref * PERIODS
    window = time <= stop
    diff = table["v(tank_p)"] - table["v(tank_n)"]
    edges, phase, _ = phase_deviation(time[window], diff[window], start)
    tones = phasors(edges, phase, 1 / (2 * t_ref), HARMONICS, origin=first, minimum_periods=PERIODS - 0.2)

    drivers = []
    for number in range(2 * SETTLE_PERIODS, 2 * (SETTLE_PERIODS + PERIODS)):
        rising = [(bit == 6) == (number % 2 == 0) for bit in range(7)]
        edge = first + number * t_ref
        drivers.append(edge_skew(time, [table[name] for name in CHANNELS], edge, rising, vdd / 2, t_ref / 2))
    skew, settle = np.max(np.array(drivers), axis=0)
    return tones, skew, settle


# ------------------------------------------------------------------ bench

def bench(corner, folder):
    header = dco.corner_header(corner)
    vdd = float(spice.corner(corner)["vdd"])
    coarse, f_low, f_high = band(corner, folder)
    f_dco = (f_low + f_high) / 2
    spice.run(toggle_deck(header, coarse, f_dco), folder, "toggle")

    runs = [harmonics(folder, index, f_dco, vdd) for index in range(len(EDGE_PHASES))]
    tones = np.array([run[0] for run in runs])
    measured = spur_dbc(np.abs(tones))
    fitted = spur_dbc(worst_over_phase(EDGE_PHASES, tones))
    worst = np.maximum(fitted, measured.max(axis=0))
    figures = {
        "spur_dbc": float(np.max(worst)),
        "spur_measured_dbc": float(np.max(measured)),
        "spur_half_ref_dbc": float(worst[0]),
        "spur_ref_dbc": float(worst[1]),
        "fine_skew_ns": max(run[1] for run in runs) * 1e9,
        "fine_settle_ns": max(run[2] for run in runs) * 1e9,
        "coarse_4g": coarse,
        "f_toggle_ghz": f_dco / 1e9,
        "toggle_step_khz": (f_high - f_low) / 1e3,
        # code step alone, a triangle of phase
        "spur_step_dbc": float(spur_dbc(4 * abs(f_high - f_low) * RATIO / f_dco / np.pi)),
    }
    with open(Path(folder, "harmonics.csv"), "w") as handle:
        handle.write("edge_phase," + ",".join(f"h{k}_dbc" for k in range(1, HARMONICS + 1)) + "\n")
        for edge_phase, row in zip(EDGE_PHASES, measured):
            handle.write(f"{edge_phase:.4f}," + ",".join(f"{value:.2f}" for value in row) + "\n")
    return figures


def main():
    parser = argparse.ArgumentParser(description="reference spur with the fine code toggling 63 and 64")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--crossing", choices=sorted(spice.CROSSINGS), help="run at a crossing of the locked corners")
    args = parser.parse_args()
    corner = args.crossing or os.environ.get("SIGNOFF_CORNER") or args.corner
    folder = os.environ.get("SIGNOFF_DIR") or str(spice.ROOT / "build" / "run" / "dco" / f"spur_{corner}")
    Path(folder).mkdir(parents=True, exist_ok=True)

    return report(lambda: bench(corner, folder))


if __name__ == "__main__":
    sys.exit(main())
