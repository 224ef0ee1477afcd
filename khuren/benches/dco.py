#!/usr/bin/env python3
# ==============================================================================
# dco.py: DCO tuning range, fine step and swing bench
# ==============================================================================
import argparse
import os
import re
import sys
import tempfile
from itertools import product
from pathlib import Path

import numpy as np

from khuren import spice
from khuren.benches import report
from khuren.measure.edges import MeasurementError
from khuren.measure.frequency import frequency, peak_swing, smallest_swing
from khuren.measure.waves import read_wrdata

# Trap with a trace of damping. Plain trap stopped about one tank run in 50
# at 125 C with "Timestep too small" at a tank zero crossing, in the npn13G2
# of the dividers and the output buffer. xmu = 0.495 damps trap's ringing
# there, at a cost of 1.4% of swing and 0.002% of frequency at tt.
TRAP = ".options method=trap xmu=0.495"
BENCH = spice.ROOT / "benches" / "dco"

# Runs start near steady state from the .ic of tank.sp. Eight cycles after a
# 1.5 ns settle resolve the frequency to about 20 kHz, and every figure at tt,
# slow and fast lies within 0.07 of its margin of a 2.5 ns settle with 16
# cycles. The step matches the closed-loop deck, because trap at 50 steps a
# cycle reads about 0.1% slow.
STEP = "5p"
STOP = "3.5n"
SETTLE = 1.5e-9
TARGET = 4.0e9
FINE_ENDS = (0, 127)
FINE_NEAR = range(60, 69)                     # crosses the 63 to 64 edge of the fine MSB
FINE_MID = 64
SURVEY_CODES = (0, 21, 42, 63)
STRESS_CODES = (0, 21, 42, 63)
TANK = ["v(tank_p)", "v(tank_n)", "v(xdco.tail)"]
OUTPUT = ["v(clk_out_p)", "v(clk_out_n)"]
SWITCHES = [f"v(xbank.{node}{bit})" for bit in range(6) for node in ("gate", "sw_p", "sw_n")]


# ------------------------------------------------------------------ corners

def corner_header(corner, temp=None):
    """Header of a locked corner or a crossing, with the temperature replaced when temp is given."""
    text = spice.header(corner)
    if temp is None:
        return text
    text, count = re.subn(r"(?im)^\s*\.temp\s+\S+\s*$", f".temp {float(temp):g}", text)
    if count != 1:
        raise spice.SimulationError(f"the {corner} header holds {count} .temp lines, not one")
    return text


# ------------------------------------------------------------------ decks

def testbench(header, regulated=True, hold=True):
    """Models, circuits and the testbench body, vdda from the regulator or, with regulated False, from vreg."""
    from khuren import regulated as supply

    netlist = spice.netlist()
    seeds = supply.bench_seeds(header, hold) if regulated else []
    if regulated:
        # The tank and tail start values follow vreg, so vreg is set to the
        # level the regulator settles at rather than the corner's nominal.
        header = with_parameter(header, "vreg", supply.vdda_level(seeds))
    parts = [header, netlist]
    if not re.search(r"(?im)^\s*\.subckt\s+fine_array\b", netlist):
        parts.append((BENCH / "fine_standin.sp").read_text())
    parts.append(supply.body((BENCH / "tank.sp").read_text(), regulated))
    return "\n".join(parts + seeds)


_OPERATING = {}


def temperature(header):
    found = re.search(r"(?im)^\.temp\s+(\S+)", header)
    if found is None:
        raise MeasurementError("the header sets no .temp")
    return float(found.group(1))


def operating_seeds(header):
    """.nodeset of every node at the operating point of one run at codes 32 and 64, once a header.

    With only the regulator held, every run of a sweep fell back on dynamic gmin
    stepping, about a quarter of its CPU. Seeded with the whole operating point,
    each run converges directly, and its frequency moves by under 300 Hz. Above
    about 105 C Newton cycles on the quasi-saturation of npn13G2 even from
    these seeds and spends its whole itl1 count before gmin stepping, so no
    seeds are given there. Skipping the direct attempt (noopiter) and stepping
    gmin from the seeds saved no CPU over the unseeded runs at slow and moved
    one band frequency by 5 kHz.
    """
    from khuren import regulated as supply
    from khuren.benches.loop import NEWTON_LIMIT_C, nodesets

    if temperature(header) > NEWTON_LIMIT_C:
        return []
    if header not in _OPERATING:
        base = os.environ.get("SIGNOFF_DIR") or os.environ.get("TMPDIR") or "/tmp"
        Path(base).mkdir(parents=True, exist_ok=True)
        folder = Path(tempfile.mkdtemp(prefix="dco_operating_", dir=base))
        control = ["alterparam coarse=32", "alterparam fine=64", "reset", f"tran {STEP} {STEP} 0 {STEP}",
                   f"write {folder / 'operating.raw'}"]
        spice.run(f"* dco operating point of the sweep\n{testbench(header)}\n{TRAP}\n.control\n"
                  + "\n".join(control) + "\n.endc\n.end\n", folder, "operating")
        held = {line.split("=", 1)[0].split(None, 1)[1] for line in supply.bench_seeds(header)}
        _OPERATING[header] = [line for line in nodesets(folder / "operating.raw")
                              if line.split("=", 1)[0].split(None, 1)[1] not in held]
    return _OPERATING[header]


def sweep_deck(header, runs, stress=True):
    """One ngspice session that steps the codes with alterparam and writes one table a run."""
    lines = ["set wr_singlescale", "set wr_vecnames"]
    for coarse, fine in runs:
        vectors = TANK + OUTPUT if stress else TANK[:2]
        if stress and fine == FINE_ENDS[1] and coarse in STRESS_CODES:
            vectors = vectors + SWITCHES
        lines += [f"alterparam coarse={coarse}", f"alterparam fine={fine}", "reset",
                  f"tran {STEP} {STOP} 0 {STEP}", f"wrdata {table_name(coarse, fine)} {' '.join(vectors)}",
                  "destroy all"]
    control = "\n".join(lines)
    seeds = "\n".join(operating_seeds(header))
    return f"* dco code sweep\n{testbench(header)}\n{seeds}\n{TRAP}\n.control\n{control}\n.endc\n.end\n"


def source_testbench(header):
    """The testbench with vdda from a source at the level the regulator's start-up run settles at."""
    from khuren import regulated as supply

    level = supply.vdda_level(supply.bench_seeds(header, hold=False))
    return testbench(with_parameter(header, "vreg", level), regulated=False)


def operating_deck(header):
    """The DC point of the testbench, vdda from a source at the regulator's own start-up level.

    A plain op of the regulated testbench lands in the reference's dead
    state or needs the transient op, which failed at slow.
    """
    text = source_testbench(header)
    control = ["op", 'echo "vce_op_p = $&v(tank_p) $&v(xdco.tail)"']
    return f"* dco operating point\n{text}\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"


def table_name(coarse, fine):
    return f"code_{coarse:02d}_{fine:03d}.txt"


def run_deck(name, header, folder):
    """A deck of benches/dco at one corner, with the testbench placed under its title line."""
    title, _, rest = (BENCH / f"{name}.sp").read_text().partition("\n")
    log = spice.run(f"{title}\n{testbench(header)}\n{rest}", folder, name)
    measured = spice.values(log)
    for key in re.findall(r"(?im)^\.meas\s+tran\s+(\w+)", rest):
        print(f"{key} = {measured[key.lower()]:.6g}")


# ------------------------------------------------------------------ measurement

def measure(folder, coarse, fine):
    table = read_wrdata(Path(folder, table_name(coarse, fine)), TANK + OUTPUT)
    time = table["time"]
    diff = table["v(tank_p)"] - table["v(tank_n)"]
    output = table["v(clk_out_p)"] - table["v(clk_out_n)"]
    late = time >= SETTLE
    tail = table["v(xdco.tail)"][late]
    figures = {"f": frequency(time, diff, SETTLE), "swing": peak_swing(time, diff, SETTLE),
               "out_swing": smallest_swing(time, output, SETTLE),
               "vce_mean": max(np.mean(table[name][late] - tail) for name in TANK[:2]),
               "vce_peak": max(np.max(table[name][late] - tail) for name in TANK[:2])}
    if coarse in STRESS_CODES and fine == FINE_ENDS[1]:
        figures["tox"] = oxide_stress(Path(folder, table_name(coarse, fine)))
    return figures


def oxide_stress(path):
    """Largest terminal-to-terminal or terminal-to-substrate voltage of the bank switches."""
    table = read_wrdata(path, SWITCHES)
    late = table["time"] >= SETTLE
    worst = 0.0
    for bit in range(6):
        gate, drain, source = (table[f"v(xbank.{node}{bit})"][late] for node in ("gate", "sw_p", "sw_n"))
        for pair in ((gate, drain), (gate, source), (drain, source)):
            worst = max(worst, float(np.max(np.abs(pair[0] - pair[1]))))
        worst = max(worst, float(np.max(np.abs(drain))), float(np.max(np.abs(source))))
    return worst


def bands(table):
    """Fine-end frequencies of each coarse code, as low and high edges with the mid estimate."""
    codes = sorted({coarse for coarse, _ in table})
    ends = np.array([[table[coarse, fine]["f"] for fine in FINE_ENDS] for coarse in codes])
    return np.array(codes), ends.min(axis=1), ends.max(axis=1), ends.mean(axis=1)


def overlaps(low, high, middle):
    """Overlap of each adjacent pair of bands over the fine span, in units of their band step."""
    step = np.abs(np.diff(middle))
    if np.any(step <= 0):
        raise MeasurementError("two adjacent coarse codes give the same frequency")
    shared = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    return shared / step


def fine_figures(middle_code, near, low, high, middle, codes):
    """Largest fine step near the target and the fine span in bands at the target code."""
    frequencies = np.array([near[fine] for fine in FINE_NEAR])
    lsb = float(np.max(np.abs(np.diff(frequencies))))
    index = int(np.flatnonzero(codes == middle_code)[0])
    neighbours = [abs(middle[index + side] - middle[index]) for side in (-1, 1) if 0 <= index + side < codes.size]
    span = (high[index] - low[index]) / np.mean(neighbours)
    return lsb, span


# ------------------------------------------------------------------ band table

def band_table(corner, folder, coarse_codes, fine_codes, temp=None):
    """Frequency of every pair of the listed codes in one ngspice session, by (coarse, fine)."""
    coarse_codes, fine_codes = list(coarse_codes), list(fine_codes)
    if not coarse_codes or not fine_codes:
        raise MeasurementError("a band table needs at least one coarse and one fine code")
    return band_runs(corner, folder, product(coarse_codes, fine_codes), temp)


def band_runs(corner, folder, runs, temp=None):
    """Frequency of each listed (coarse, fine) run in one ngspice session."""
    runs = list(dict.fromkeys((coarse, fine) for coarse, fine in runs))
    if not runs:
        raise MeasurementError("a band table needs at least one run")
    for code, top in [(coarse, 63) for coarse, _ in runs] + [(fine, 127) for _, fine in runs]:
        if not isinstance(code, (int, np.integer)) or not 0 <= code <= top:
            raise MeasurementError(f"code {code!r} lies outside 0 to {top}")
    Path(folder).mkdir(parents=True, exist_ok=True)
    spice.run(sweep_deck(corner_header(corner, temp), runs, stress=False), folder, "band_table")
    table = {}
    for coarse, fine in runs:
        waves = read_wrdata(Path(folder, table_name(coarse, fine)), TANK[:2])
        table[int(coarse), int(fine)] = frequency(waves["time"], waves["v(tank_p)"] - waves["v(tank_n)"], SETTLE)
    return table


# ------------------------------------------------------------------ pushing

PUSH_STEP = 0.05                    # V either side of the corner's own supply
CORE_LINES = (r"(?m)^(Xcoil\s+tank_p\s+tank_n\s+)vdda(\s+coil\s*)$",
              r"(?m)^(Xdco\s+tank_p\s+tank_n\s+ibias\s+en\s+)vdda(\s+0\s+dco_core\s*)$")


def core_testbench(header, regulated=True):
    """The testbench with the coil and the DCO core fed through their own 0 V source, vcore."""
    text = testbench(header, regulated)
    for pattern in CORE_LINES:
        text, count = re.subn(pattern, r"\1vcore\2", text)
        if count != 1:
            raise MeasurementError(f"the DCO testbench holds {count} lines matching {pattern}")
    return text + "\nVcore   vdda    vcore   0\n"


def with_parameter(header, name, value):
    text, count = re.subn(rf"(?im)^(\s*\.param\s+{name}\s*=\s*)[-+0-9.eE]+\s*$", rf"\g<1>{value:.6g}", header)
    if count != 1:
        raise MeasurementError(f"the header sets {name} {count} times, not once")
    return text


def pushing_deck(header, coarse, fine, regulated=True):
    """One run at one code, writing the tank, vdda and the core's current.

    Each supply value gets its own deck and header, so the regulator's held
    start-up state is the one of that supply.
    """
    lines = ["set wr_singlescale", "set wr_vecnames", f"alterparam coarse={coarse}", f"alterparam fine={fine}",
             "reset", f"tran {STEP} {STOP} 0 {STEP}", f"wrdata push.txt {' '.join(TANK[:2])} v(vdda) i(vcore)"]
    return (f"* dco pushing\n{core_testbench(header, regulated)}\n{TRAP}\n.control\n"
            + "\n".join(lines) + "\n.endc\n.end\n")


def supply_slope(values, frequencies):
    """Least-squares slope (Hz/V) of frequency against supply, from two or more points."""
    values = np.asarray(values, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if values.shape != frequencies.shape or values.size < 2:
        raise MeasurementError("pushing needs matching supply values and frequencies, two or more")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(frequencies))):
        raise MeasurementError("a pushing point is not finite")
    if np.ptp(values) <= 0:
        raise MeasurementError("pushing needs at least two different supply values")
    return float(np.polyfit(values, frequencies, 1)[0])


def header_parameter(header, name):
    found = re.findall(rf"(?im)^\s*\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", header)
    if len(found) != 1:
        raise MeasurementError(f"the header sets {name} {len(found)} times, not once")
    return float(found[0])


def pushing(header, folder, coarse, fine, parameter, nominal, regulated=True, nominal_run=True):
    """Frequency slope against one supply parameter at a code, and the core's power at the nominal supply.

    The slope is taken against the parameter itself, so stepping vin through
    the regulator gives the pushing seen at the input. The least-squares slope
    of three evenly spaced points does not depend on the middle one, so
    without nominal_run only the two outer runs are made, and the power,
    supply and frequency at the nominal point are not returned.
    """
    values = [nominal - PUSH_STEP, nominal, nominal + PUSH_STEP]
    indices = (0, 1, 2) if nominal_run else (0, 2)
    found, figures = [], {}
    for index in indices:
        run = Path(folder, f"{parameter}_{index}")
        spice.run(pushing_deck(with_parameter(header, parameter, values[index]), coarse, fine, regulated), run,
                  "pushing")
        waves = read_wrdata(run / "push.txt", [*TANK[:2], "v(vdda)", "i(vcore)"])
        found.append(frequency(waves["time"], waves["v(tank_p)"] - waves["v(tank_n)"], SETTLE))
        if index == 1:
            late = waves["time"] >= SETTLE
            power = float(np.mean(waves["v(vdda)"][late] * waves["i(vcore)"][late]))
            if not power > 0:
                raise MeasurementError(f"the DCO core draws {power:.3g} W from vdda")
            figures = {"f_hz": found[-1], "core_w": power, "vdda_v": float(np.mean(waves["v(vdda)"][late]))}
    return {"hz_per_v": supply_slope([values[index] for index in indices], found), **figures}


# ------------------------------------------------------------------ bench

def bench(header, folder):
    runs = [(coarse, fine) for coarse in range(64) for fine in FINE_ENDS]
    log = spice.run(operating_deck(header), folder, "operating_point")
    tank_dc, tail_dc = (float(x) for x in re.search(r"vce_op_p = (\S+) (\S+)", log).groups())
    spice.run(sweep_deck(header, runs), folder, "sweep")
    table = {run: measure(folder, *run) for run in runs}
    codes, low, high, middle = bands(table)
    middle_code = int(codes[np.argmin(np.abs(middle - TARGET))])

    near_runs = [(middle_code, fine) for fine in FINE_NEAR]
    spice.run(sweep_deck(header, near_runs), folder, "fine")
    near = {fine: measure(folder, middle_code, fine)["f"] for _, fine in near_runs}
    lsb, span = fine_figures(middle_code, near, low, high, middle, codes)

    # pushing at the 4.0 GHz code, from vdda alone and from vin through the regulator
    direct = pushing(header, Path(folder, "pushing_vdda"), middle_code, 64, "vreg",
                     header_parameter(header, "vreg"), regulated=False, nominal_run=False)
    through = pushing(header, Path(folder, "pushing_vin"), middle_code, 64, "vin", header_parameter(header, "vin"))

    with open(Path(folder, "bands.csv"), "w") as handle:
        handle.write("coarse,f_fine0_ghz,f_fine127_ghz\n")
        for coarse in codes:
            handle.write(f"{coarse},{table[coarse, 0]['f'] / 1e9:.6f},{table[coarse, 127]['f'] / 1e9:.6f}\n")

    every = list(table.values())
    return {
        "f_low_ghz": float(low.min()) / 1e9,
        "f_high_ghz": float(high.max()) / 1e9,
        "overlap_band": float(overlaps(low, high, middle).min()),
        "fine_lsb_khz": lsb / 1e3,
        "fine_span_band": float(span),
        "swing_v": min(run["swing"] for run in every),
        "out_swing_v": min(run["out_swing"] for run in every),
        "vce_max_v": max(tank_dc - tail_dc, *(run["vce_mean"] for run in every)),
        "vce_peak_v": max(run["vce_peak"] for run in every),
        "tox_max_v": max(run["tox"] for run in every if "tox" in run),
        "coarse_4g": middle_code,
        "f_4g_ghz": float(middle[codes == middle_code][0]) / 1e9,
        "pushing_vdda_mhz_per_v": direct["hz_per_v"] / 1e6,
        "pushing_vin_mhz_per_v": through["hz_per_v"] / 1e6,
        "vdda_v": through["vdda_v"],
        "core_mw": through["core_w"] * 1e3,
        "band_step_mhz": float(np.mean(np.abs(np.diff(middle))[max(middle_code - 1, 0):middle_code + 1])) / 1e6,
    }


def plot(path):
    """Tuning curves of the corners already run by hand, from their band tables."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=110)
    for corner, colour in (("slow", "tab:blue"), ("tt", "tab:green"), ("fast", "tab:red")):
        table = np.loadtxt(spice.ROOT / "build" / "run" / "dco" / f"bench_{corner}" / "bands.csv",
                           delimiter=",", skiprows=1)
        axes.fill_between(table[:, 0], table[:, 1], table[:, 2], color=colour, alpha=0.35, lw=0)
        axes.plot(table[:, 0], (table[:, 1] + table[:, 2]) / 2, color=colour, lw=1, label=corner)
    axes.axhspan(3.90, 4.10, color="0.85", zorder=0, label="3.90 to 4.10 GHz")
    axes.set_xlabel("coarse code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_xlim(0, 63)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title("DCO bands over the fine span, banks extracted (5 ps trap step)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


# ------------------------------------------------------------------ fine step alone

def middle_code(corner, folder):
    """The coarse code whose fine-end mean lies nearest 4.0 GHz.

    A survey at mid fine code places 4.0 GHz by interpolation in 1/f^2, which
    the bank's capacitance moves nearly linearly. The fine ends of that code
    and its neighbours then decide, and each pass moves to the nearest code
    found, at most three times. The fine runs wait for the code, because a
    faulty fine array moves the survey, and runs at a code left behind would
    be lost.
    """
    survey = band_table(corner, Path(folder, "survey"), SURVEY_CODES, [FINE_MID])
    inverse = np.array([survey[code, FINE_MID] ** -2.0 for code in SURVEY_CODES])
    codes = np.array(SURVEY_CODES, dtype=float)
    if not (np.all(np.diff(inverse) > 0) or np.all(np.diff(inverse) < 0)):
        raise MeasurementError("the survey frequencies do not run monotonically over the coarse codes")
    if not inverse.min() <= TARGET ** -2.0 <= inverse.max():
        raise MeasurementError(f"4.0 GHz lies outside the bands, {survey[0, FINE_MID] / 1e9:.4f} to "
                               f"{survey[63, FINE_MID] / 1e9:.4f} GHz at fine code {FINE_MID}")
    order = np.argsort(inverse)
    code = int(np.rint(np.interp(TARGET ** -2.0, inverse[order], codes[order])))

    found = {}
    for attempt in range(4):
        runs = [(coarse, fine) for coarse in (code - 1, code, code + 1) if 0 <= coarse <= 63 for fine in FINE_ENDS]
        missing = [run for run in runs if run not in found]
        if missing:
            found |= band_runs(corner, Path(folder, f"near_{attempt}"), missing)
        middle = {coarse: np.mean([found[coarse, fine] for fine in FINE_ENDS]) for coarse, _ in found}
        best = min(middle, key=lambda coarse: abs(middle[coarse] - TARGET))
        if best == code:
            return code
        code = best
    raise MeasurementError("the search for the 4.0 GHz band did not settle")


def fine_step(corner, folder, limit_khz):
    """fine_lsb_khz of the bench from the fine runs alone, at the 4.0 GHz code found by search."""
    code = middle_code(corner, folder)
    near = band_table(corner, Path(folder, "fine"), [code], FINE_NEAR)
    frequencies = np.array([near[code, fine] for fine in FINE_NEAR])
    steps = np.abs(np.diff(frequencies))
    worst = int(np.argmax(steps))
    lsb_khz = float(steps[worst]) / 1e3
    if lsb_khz > limit_khz:
        print(f"fine step over its limit: {lsb_khz:.1f} kHz from fine code {FINE_NEAR[worst]} to "
              f"{FINE_NEAR[worst + 1]} at coarse code {code}, limit {limit_khz:g} kHz")
    return {"coarse_4g": code, "fine_lsb_khz": lsb_khz}


def fine_lsb_limit():
    import tomllib

    rows = tomllib.loads((spice.ROOT / "signoff" / "khuren.limits.toml").read_text()).get("spec", [])
    found = [row["max"] for row in rows if row.get("figure") == "dco.fine_lsb_khz" and "max" in row]
    if len(found) != 1:
        raise MeasurementError("the limits hold no single max for dco.fine_lsb_khz")
    return float(found[0])


def main():
    parser = argparse.ArgumentParser(description="DCO tuning range, fine step and swing bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--crossing", choices=sorted(spice.CROSSINGS), help="run at a crossing of the locked corners")
    parser.add_argument("--deck", help="run one deck of benches/dco instead of the sweep")
    parser.add_argument("--plot", help="draw the tuning curves of the tt, slow and fast runs to this file")
    parser.add_argument("--fine-step", action="store_true",
                        help="the fine runs alone at the 4.0 GHz code, exit 1 over the fine_lsb limit")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR or build/run/dco)")
    args = parser.parse_args()
    if args.plot:
        plot(args.plot)
        return 0
    corner = args.crossing or os.environ.get("SIGNOFF_CORNER") or args.corner
    folder = args.folder or os.environ.get("SIGNOFF_DIR") or str(spice.ROOT / "build" / "run" / "dco" / f"bench_{corner}")
    Path(folder).mkdir(parents=True, exist_ok=True)

    if args.fine_step:
        figures = {}

        def measured():
            figures["limit"] = fine_lsb_limit()
            figures.update(fine_step(corner, folder, figures["limit"]))
            return {name: figures[name] for name in ("coarse_4g", "fine_lsb_khz")}

        return report(measured) or int(figures["fine_lsb_khz"] > figures["limit"])

    if args.deck:
        return report(lambda: run_deck(args.deck, corner_header(corner), folder) or {})
    return report(lambda: bench(corner_header(corner), folder))


if __name__ == "__main__":
    sys.exit(main())
