#!/usr/bin/env python3
# ==============================================================================
# regulator.py: regulator accuracy, start-up, stability and PSRR
# ==============================================================================
import argparse
import os
import re
import sys
from pathlib import Path

from khuren import spice
from khuren.benches import bandgap, regulator_load, report
from khuren.benches.divider_ic import read_raw
from khuren.measure import bandgap as bandgap_measure
from khuren.measure import regulator as measure
from khuren.measure.edges import MeasurementError

BENCH = spice.ROOT / "benches" / "regulator"

NOMINAL = 2.5
FULL_LOAD = 20e-3
TYPICAL_LOAD = 13.3e-3
LOADS = {"none": 0.0, "typical": TYPICAL_LOAD, "full": FULL_LOAD}
T_ENABLE = 2e-6
SETTLE_BAND = 0.01                  # of the final value
LOW_BAND = (100e3, 2e6)
HIGH_BAND = (2e6, 20e6)


# ------------------------------------------------------------------ decks

def startup_deck(header, load_ohm):
    body = (BENCH / "startup.sp").read_text().replace(".param rload=1e9", f".param rload={load_ohm:.6g}")
    return f"* regulator start-up\n{header}\n{spice.netlist(extracted=False)}\n{body}"


def ac_deck(header, seeds, current):
    body = (BENCH / "ac.sp").read_text().replace(".param iload=0", f".param iload={current:.6g}")
    return (f"* regulator loop gain and PSRR\n{header}\n{spice.netlist(extracted=False)}\n" + "\n".join(seeds)
            + f"\n{body}")


def seeds(raw):
    """.nodeset of every regulator and bandgap node at the end of a start-up run.

    The bandgap and the regulator's bias cell each have a dead state, so the
    AC decks start from the state the full-load start-up run reaches.
    """
    lines = []
    for name, wave in read_raw(raw).items():
        node = name[2:-1] if name.startswith("v(") else name
        if "#" in node or name.startswith("i(") or not node.startswith(("xreg.", "xbg.", "vdda", "vref", "sense")):
            continue
        lines.append(f".nodeset v({node})={wave[-1]:.9g}")
        if node == "vdda":
            lines.append(f".nodeset v(reg_out)={wave[-1]:.9g}")
    if not lines:
        raise MeasurementError(f"{raw} holds no regulator node voltages")
    return lines


# ------------------------------------------------------------------ bench

def startup(header, folder):
    """Start-up from en with no load and with the full load as a resistor: peak, settling and pgood."""
    peaks, settles, levels, raws = [], [], [], {}
    found = re.search(r"(?m)^\.param vdd=(\S+)", header)
    if not found:
        raise MeasurementError("the corner header sets no vdd, the high level of pgood")
    high = float(found.group(1))
    for name, ohm in (("none", 1e9), ("full", NOMINAL / FULL_LOAD)):
        run = folder / f"startup_{name}"
        spice.run(startup_deck(header, ohm), run, "startup")
        time, vdda, pgood = measure.read_table(run / "startup.txt", ["time", "v(vdda)", "v(pgood)"])
        peaks.append(measure.peak(time, vdda, T_ENABLE))
        settles.append(measure.settle_time(time, vdda, T_ENABLE, SETTLE_BAND))
        levels.append(measure.pgood_level_pct(time, vdda, pgood, T_ENABLE, high))
        raws[name] = run / "startup.raw"
    return {"startup_peak_v": max(peaks), "startup_settle_us": max(settles) * 1e6,
            "pgood_low_pct": min(levels), "pgood_high_pct": max(levels)}, raws


def small_signal(header, folder, raw):
    """DC level, loop gain and supply rejection at no load, 13.3 mA and 20 mA."""
    figures, levels, margins, low, high = {}, [], [], [], []
    for name, current in LOADS.items():
        run = folder / f"ac_{name}"
        log = spice.run(ac_deck(header, seeds(raw), current), run, "ac")
        bandgap_measure.first_attempt(log)
        values = spice.values(log)
        missing = [key for key in ("vdda_dc", "vref_dc", "pgood_dc", "vdd_dc", "iin_dc") if key not in values]
        if missing:
            raise MeasurementError(f"{run}: the operating point printed no {', '.join(missing)}")
        if values["pgood_dc"] < 0.5 * values["vdd_dc"]:
            raise MeasurementError(f"{run}: pgood is low at the operating point")
        frequency, loop = measure.response(run / "loop.txt", "loop")
        crossing, margin = measure.phase_margin(frequency, loop)
        frequency, psrr = measure.response(run / "psrr.txt", "psrr")
        low.append(measure.worst_db(frequency, psrr, *LOW_BAND))
        high.append(measure.worst_db(frequency, psrr, *HIGH_BAND))
        margins.append(margin)
        figures[f"unity_{name}_mhz"] = crossing / 1e6
        if name == "none":
            figures["quiescent_ma"] = values["iin_dc"] * 1e3
        if name in ("none", "full"):
            levels.append(values["vdda_dc"])
            figures[f"vdda_{name}_v"] = values["vdda_dc"]
        if name == "typical":
            measure.write_curve(folder / "psrr.csv", frequency, psrr)
            figures["ground_typical_ma"] = (values["iin_dc"] - current) * 1e3
    figures.update({"vdda_error_pct": measure.error_pct(levels, NOMINAL), "psrr_low_db": max(low),
                    "psrr_high_db": max(high), "phase_margin_deg": min(margins)})
    return figures


def bench(corner, folder):
    folder = Path(folder)
    header = spice.header(corner)
    reference = bandgap.bench(corner, folder / "bandgap")
    figures, raws = startup(header, folder)
    figures.update(small_signal(header, folder, raws["full"]))
    load = regulator_load.run(header, folder / "load")
    figures.update({"load_min_v": load["load_min_v"], "load_max_v": load["load_max_v"],
                    "load_ma": load["load_ma"]})
    figures.update({"vref_error_pct": reference["vref_error_pct"], "vref_startup_us": reference["startup_us"],
                    "bandgap_ua": reference["supply_ua"]})
    return figures


def plot(folder, path):
    """Supply rejection at each load and vdda through the load testbench of one bench run, to a PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import numpy as np
    from matplotlib import pyplot

    folder = Path(folder)
    figure, (rejection, load) = pyplot.subplots(1, 2, figsize=(9, 3.4))
    for name, current in LOADS.items():
        frequency, psrr = measure.response(folder / f"ac_{name}" / "psrr.txt", "psrr")
        rejection.semilogx(frequency, 20 * np.log10(np.abs(psrr)), label=f"{current * 1e3:g} mA")
    for low, high, limit in ((*LOW_BAND, -36), (*HIGH_BAND, -30)):
        rejection.plot([low, high], [limit, limit], "k--", linewidth=1)
    rejection.set_xlim(1e3, 1e8)
    rejection.set_xlabel("Frequency (Hz)")
    rejection.set_ylabel("vdda / vin (dB)")
    rejection.legend(fontsize=8)
    rejection.grid(True, which="both", alpha=0.3)

    time, vdda = measure.read_table(folder / "load" / "load.txt", ["time", "v(vdda)"])
    load.plot(time * 1e6, vdda)
    for level in (2.30, 2.65):
        load.axhline(level, color="k", linestyle="--", linewidth=1)
    load.set_ylim(2.2, 2.75)
    load.set_xlabel("Time (us)")
    load.set_ylabel("vdda (V)")
    load.grid(True, alpha=0.3)
    figure.suptitle(f"Regulator, schematic, regulator bench run {folder}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main():
    parser = argparse.ArgumentParser(description="regulator accuracy, start-up, stability and PSRR")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--crossing", choices=sorted(spice.CROSSINGS), help="run at a crossing of the locked corners")
    parser.add_argument("--out", help="run folder (default build/run/regulator/<corner>)")
    parser.add_argument("--plot", nargs=2, metavar=("RUN", "PNG"), help="draw a finished run's rejection and load transient")
    args = parser.parse_args()
    if args.plot:
        plot(*args.plot)
        return 0
    corner = args.crossing or os.environ.get("SIGNOFF_CORNER") or args.corner
    folder = os.environ.get("SIGNOFF_DIR") or args.out or str(spice.ROOT / "build" / "run" / "regulator" / corner)
    Path(folder).mkdir(parents=True, exist_ok=True)

    return report(lambda: bench(corner, folder))

if __name__ == "__main__":
    sys.exit(main())
