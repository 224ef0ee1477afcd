#!/usr/bin/env python3
# ==============================================================================
# vddq_reg.py: level, load regulation, vdda transfer and margin of vddq
# ==============================================================================
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from khuren import regulated, spice
from khuren.benches import report
from khuren.measure import regulator as measure
from khuren.measure.edges import MeasurementError
from khuren.model import supply

BENCH = spice.ROOT / "benches" / "vddq_reg"

NOMINAL = 1.2                       # V, vref in unity gain
STEP_ON, STEP_OFF = 3e-6, 6e-6      # s, edges of the load step in load.sp
BURST_WINDOW = 0.5e-6               # s of bursts judged before the step
LOADS = {"none": 0.0, "typical": 1e-3, "full": 2e-3}
TEMPERATURES = (-40, 125)           # C, beside the corner's own
BAND = (100e3, 20e6)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def with_temperature(header, temperature):
    text, count = re.subn(r"(?m)^\.temp\s+\S+\s*$", f".temp {temperature:g}", header)
    if count != 1:
        raise MeasurementError(f"the header sets the temperature {count} times, not once")
    return text


def ac_deck(header, current):
    body = (BENCH / "ac.sp").read_text()
    body, count = re.subn(r"(?m)^\.param iload=0$", f".param iload={current:.6g}", body)
    if count != 1:
        raise MeasurementError(f"the vddq deck sets its load {count} times, not once")
    return f"* vddq regulator level, loop gain and vdda transfer\n{header}\n{spice.netlist(extracted=False)}\n{body}"


def load_deck(header):
    return (f"* vddq regulator under bursts and a load step\n{header}\n{spice.netlist(extracted=False)}\n"
            + (BENCH / "load.sp").read_text())


def chain_deck(header, seeds):
    body = (BENCH / "chain.sp").read_text()
    return (f"* vin to vddq through the main regulator\n{header}\n{spice.netlist(extracted=False)}\n"
            + "\n".join(seeds) + f"\n{body}")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def load_regulation(currents, levels):
    """Worst output slope (V/A, a falling output positive) between neighbouring loads."""
    currents = np.asarray(currents, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if currents.shape != levels.shape or currents.ndim != 1 or currents.size < 2:
        raise MeasurementError("load regulation needs matching loads and levels, two or more")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(levels))):
        raise MeasurementError("a load or level is not finite")
    order = np.argsort(currents)
    currents, levels = currents[order], levels[order]
    if np.any(np.diff(currents) <= 0):
        raise MeasurementError("load regulation needs different loads")
    slopes = -np.diff(levels) / np.diff(currents)
    return float(slopes[np.argmax(np.abs(slopes))])


def operating_point(log, run):
    values = spice.values(log)
    missing = [key for key in ("vddq_dc", "vref_dc", "idd_dc") if key not in values]
    if missing:
        raise MeasurementError(f"{run}: the operating point printed no {', '.join(missing)}")
    return values


def point(header, folder, current):
    """Level, supply current, margin and worst vdda transfer at one load."""
    log = spice.run(ac_deck(header, current), folder, "ac")
    values = operating_point(log, folder)
    frequency, loop = measure.response(folder / "loop.txt", "loop")
    crossing, margin = measure.phase_margin(frequency, loop)
    frequency, transfer = measure.response(folder / "vdda.txt", "vdda")
    return {"level_v": values["vddq_dc"], "vref_v": values["vref_dc"], "supply_a": values["idd_dc"],
            "unity_hz": crossing, "margin_deg": margin, "transfer_db": measure.worst_db(frequency, transfer, *BAND),
            "frequency": frequency, "transfer": transfer}


def load_transient(time, vddq):
    """Burst ripple before the step, lowest level after the step and highest after its release (V)."""
    ripple = measure.swing(time, vddq, STEP_ON - BURST_WINDOW, STEP_ON)
    before = measure.mean(time, vddq, STEP_ON - BURST_WINDOW, STEP_ON)
    return {"burst_ripple_v": ripple, "step_droop_v": before - measure.lowest(time, vddq, STEP_ON, STEP_OFF),
            "release_peak_v": measure.highest(time, vddq, STEP_OFF, time[-1]) - before}


def chain(header, folder):
    """vin to vdda and vin to vddq with the bandgap and the main regulator, from their start-up state."""
    seeds = regulated.seeds(header, folder / "startup")
    run = folder / "chain"
    log = spice.run(chain_deck(header, seeds), run, "chain")
    values = spice.values(log)
    missing = [key for key in ("vdda_dc", "vddq_dc", "vref_dc") if key not in values]
    if missing:
        raise MeasurementError(f"{run}: the operating point printed no {', '.join(missing)}")
    frequency, vdda_re, vdda_im, vddq_re, vddq_im = measure.read_table(
        run / "chain.txt", ["hz", "vdda_re", "vdda_im", "vddq_re", "vddq_im"])
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError(f"{run}: the frequency does not rise from a positive start")
    return values, frequency, vdda_re + 1j * vdda_im, vddq_re + 1j * vddq_im


# ------------------------------------------------------------------------------
# Jitter from ripple on vddq
# ------------------------------------------------------------------------------
# A ripple on vddq moves the cells on it as a ripple on vdd moved them before,
# so the vdd pushing of those cells, measured with them on vdd, carries it.

def read_transfer(path):
    """Frequency (Hz) and gain (dB) of a frequency_hz, magnitude_db, phase_deg table."""
    return supply.read_psrr(path)


def rail_jitter(frequency, gain_db, delay_pushing, dco_pushing, f0, kp, ki, gain, ripple_pp=supply.RIPPLE_PP):
    """Worst peak-to-peak output jitter (s), its frequency (Hz) and the curve, for ripple_pp on vin reaching vddq
    with gain_db."""
    frequency, gain_db = supply.check_psrr(frequency, gain_db)
    if isinstance(ripple_pp, bool) or not np.isfinite(ripple_pp) or ripple_pp <= 0:
        raise MeasurementError(f"the vin ripple must be a positive number, not {ripple_pp!r}")
    band = np.geomspace(*supply.BAND, supply.POINTS)
    rail_pp = ripple_pp * 10 ** (np.interp(np.log(band), np.log(frequency), gain_db) / 20)
    per_volt = 2 * np.abs(supply.vdd_response(band, delay_pushing, dco_pushing, f0, kp, ki, gain, ripple_pp=1.0))
    peak_to_peak = per_volt * rail_pp
    worst = int(np.argmax(peak_to_peak))
    return float(peak_to_peak[worst]), float(band[worst]), (band, peak_to_peak)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def bench(corner, folder):
    folder = Path(folder)
    header = spice.header(corner)
    own = float(re.search(r"(?m)^\.temp\s+(\S+)\s*$", header).group(1))
    temperatures = [own] + [value for value in TEMPERATURES if value != own]
    found = {}
    for temperature in temperatures:
        for name, current in LOADS.items():
            run = folder / f"{name}_{temperature:g}c"
            found[temperature, name] = point(with_temperature(header, temperature), run, current)

    levels = [entry["level_v"] for entry in found.values()]
    references = {entry["vref_v"] for entry in found.values()}
    if references != {NOMINAL}:
        raise MeasurementError(f"the deck held vref at {sorted(references)} V, not {NOMINAL} V")
    regulation = [load_regulation(list(LOADS.values()), [found[temperature, name]["level_v"] for name in LOADS])
                  for temperature in temperatures]
    typical = found[own, "typical"]
    measure.write_curve(folder / "vdda_transfer.csv", typical["frequency"], typical["transfer"])
    figures = {
        "level_v": typical["level_v"],
        "level_error_pct": measure.error_pct(levels, NOMINAL),
        "load_regulation_mv_per_ma": regulation[int(np.argmax(np.abs(regulation)))],
        "vdda_transfer_db": max(entry["transfer_db"] for entry in found.values()),
        "vdda_transfer_typical_db": typical["transfer_db"],
        "phase_margin_deg": min(entry["margin_deg"] for entry in found.values()),
        "unity_low_mhz": min(entry["unity_hz"] for entry in found.values()) / 1e6,
        "unity_high_mhz": max(entry["unity_hz"] for entry in found.values()) / 1e6,
        "quiescent_ma": found[own, "none"]["supply_a"] * 1e3,
    }
    for temperature in temperatures:
        for name in LOADS:
            figures[f"level_{name}_{temperature:g}c_v".replace("-", "m")] = found[temperature, name]["level_v"]

    run = folder / "load"
    spice.run(load_deck(header), run, "load")
    time, vddq = measure.read_table(run / "load.txt", ["time", "v(vddq)"])
    transient = load_transient(time, vddq)
    figures.update({"burst_ripple_mv": transient["burst_ripple_v"] * 1e3,
                    "step_droop_mv": transient["step_droop_v"] * 1e3,
                    "release_peak_mv": transient["release_peak_v"] * 1e3})

    values, frequency, vdda, vddq = chain(header, folder)
    measure.write_curve(folder / "vin_transfer.csv", frequency, vddq)
    measure.write_curve(folder / "vin_vdda.csv", frequency, vdda)
    figures.update({"chain_vddq_v": values["vddq_dc"], "chain_vref_v": values["vref_dc"],
                    "vin_transfer_db": measure.worst_db(frequency, vddq, *BAND),
                    "vin_vdda_db": measure.worst_db(frequency, vdda, *BAND)})
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="level, load regulation, vdda transfer and margin of vddq")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", help="run folder (default build/run/vddq_reg/<corner>)")
    args = parser.parse_args(argv)
    corner = os.environ.get("SIGNOFF_CORNER") or args.corner
    folder = os.environ.get("SIGNOFF_DIR") or args.folder or str(spice.ROOT / "build" / "run" / "vddq_reg" / corner)
    Path(folder).mkdir(parents=True, exist_ok=True)
    return report(lambda: bench(corner, folder))


if __name__ == "__main__":
    sys.exit(main())
