#!/usr/bin/env python3
# ==============================================================================
# bandgap.py: bandgap level, start-up, current and supply rejection
# ==============================================================================
import argparse
import os
import re
import sys
from pathlib import Path

from khuren import spice
from khuren.benches import report
from khuren.benches.divider_ic import read_raw
from khuren.measure import bandgap as spread_measure
from khuren.measure import regulator as measure
from khuren.measure.edges import MeasurementError

BENCH = spice.ROOT / "benches" / "bandgap"

NOMINAL = 1.2
T_ENABLE = 2e-6
SETTLE_BAND = 0.01                  # of the final value
PSRR_BAND = (100e3, 20e6)
VCE_MAX = 1.6
OFF_WINDOW = (1.5e-6, 1.9e-6)      # vin settled, en still low


# ------------------------------------------------------------------ decks

def startup_deck(header):
    return f"* bandgap start-up\n{header}\n{spice.netlist(extracted=False)}\n{(BENCH / 'startup.sp').read_text()}"


def ac_deck(header, seeds):
    return (f"* bandgap operating point and supply rejection\n{header}\n{spice.netlist(extracted=False)}\n"
            + "\n".join(seeds) + f"\n{(BENCH / 'ac.sp').read_text()}")


def seeds(raw):
    """.nodeset of every bandgap node at the end of the start-up run.

    The core has a dead state, so the operating point starts from the live
    state the start-up run reaches.
    """
    lines = []
    for name, wave in read_raw(raw).items():
        node = name[2:-1] if name.startswith("v(") else name
        if "#" in node or name.startswith("i(") or not node.startswith(("xbg.", "vref")):
            continue
        lines.append(f".nodeset v({node})={wave[-1]:.9g}")
    if not lines:
        raise MeasurementError(f"{raw} holds no bandgap node voltages")
    return lines


def mismatch_sections(header):
    """Sections named by a corner header, each with whether the kit's library holds it."""
    found = []
    for path, section in re.findall(r"(?m)^\.lib\s+(\S+)\s+(\S+)", header):
        text = Path(path).read_text(errors="replace") if Path(path).exists() else ""
        held = re.search(rf"(?im)^\s*\.lib\s+{re.escape(section)}\s*$", text) is not None
        found.append((Path(path).name, section, held))
    if not found:
        raise MeasurementError("the header names no library section")
    return found


# ------------------------------------------------------------------ bench

def live_state(header, folder):
    """Start-up run and the operating point seeded from its end."""
    run = folder / "startup"
    spice.run(startup_deck(header), run, "startup")
    run = folder / "ac"
    log = spice.run(ac_deck(header, seeds(folder / "startup" / "startup.raw")), run, "ac")
    spread_measure.first_attempt(log)
    values = spice.values(log)
    missing = [key for key in ("vref_dc", "supply_dc", "startup_dc", "vce_q1", "vce_q2") if key not in values]
    if missing:
        raise MeasurementError(f"{run}: the operating point printed no {', '.join(missing)}")
    return values


def bench(corner, folder):
    folder = Path(folder)
    header = spice.header(corner)
    values = live_state(header, folder)

    # Start-up from en into 100 pF
    time, vref = measure.read_table(folder / "startup" / "startup.txt", ["time", "v(vref)"])
    startup = measure.settle_time(time, vref, T_ENABLE, SETTLE_BAND)

    # Supply rejection, worst of the bare and loaded output
    worst = []
    for name in ("bare", "loaded"):
        frequency, transfer = measure.response(folder / "ac" / f"psrr_{name}.txt", name)
        worst.append(measure.worst_db(frequency, transfer, *PSRR_BAND))

    # en low, after the vin ramp and before en
    time, current = measure.read_table(folder / "startup" / "startup.txt", ["time", "i(vvin)"])
    off = -measure.mean(time, current, *OFF_WINDOW)

    vce = max(values["vce_q1"], values["vce_q2"])
    if vce > VCE_MAX:
        raise MeasurementError(f"npn13G2 DC Vce {vce:.3f} V exceeds {VCE_MAX} V")
    return {
        "vref_v": values["vref_dc"],
        "vref_error_pct": measure.error_pct([values["vref_dc"]], NOMINAL),
        "startup_us": startup * 1e6,
        "supply_ua": values["supply_dc"] * 1e6,
        "off_ua": off * 1e6,
        "startup_current_ua": abs(values["startup_dc"]) * 1e6,
        "psrr_db": max(worst),
        "vce_max_v": vce,
    }


def mismatch(count, folder):
    """vref of count mismatch samples at tt, seeds 1 to count.

    A sample whose start-up or operating point fails is listed with its
    reason, left out of the statistics and fails the run.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sections = mismatch_sections(spice.header("tt", seed=1))
    levels, rows, failed = [], [], []
    for seed in range(1, count + 1):
        try:
            level = live_state(spice.header("tt", seed=seed), folder / f"seed{seed}")["vref_dc"]
        except (spice.SimulationError, MeasurementError) as error:
            failed.append(seed)
            rows.append(f"{seed} failed: {error}")
            continue
        levels.append(level)
        rows.append(f"{seed} {level:.6f}")
    mean, deviation, worst = spread_measure.spread(levels, NOMINAL)
    lines = [f"mismatch samples at tt, seeds 1 to {count} (schematic)",
             f"samples_ok = {len(levels)}", f"mean_v = {mean:.6f}", f"sigma_mv = {deviation * 1e3:.3f}",
             f"worst_error_pct = {worst:.3f}", "", "library sections:"]
    lines += [f"  {name} {section} {'present' if held else 'MISSING'}" for name, section, held in sections]
    lines += ["", "seed vref_v"] + rows
    (folder / "summary.txt").write_text("\n".join(lines) + "\n")
    if not all(held for _, _, held in sections):
        raise MeasurementError("a mismatch section named by the header is missing from the kit")
    if failed:
        raise MeasurementError(f"samples {', '.join(map(str, failed))} failed, see {folder / 'summary.txt'}")
    return {"mean_v": mean, "sigma_mv": deviation * 1e3, "worst_error_pct": worst}


def main():
    parser = argparse.ArgumentParser(description="bandgap level, start-up, current and supply rejection")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--crossing", choices=sorted(spice.CROSSINGS), help="run at a crossing of the locked corners")
    parser.add_argument("--out", help="run folder (default build/run/bandgap/<corner>)")
    parser.add_argument("--mismatch", type=int, metavar="N", help="N mismatch samples at tt instead")
    args = parser.parse_args()
    corner = args.crossing or os.environ.get("SIGNOFF_CORNER") or args.corner
    default = "mismatch" if args.mismatch else corner
    folder = os.environ.get("SIGNOFF_DIR") or args.out or str(spice.ROOT / "build" / "run" / "bandgap" / default)
    Path(folder).mkdir(parents=True, exist_ok=True)

    if args.mismatch is not None and args.mismatch < 2:
        parser.error("--mismatch needs two samples or more")
    if args.mismatch:
        return report(lambda: mismatch(args.mismatch, folder))
    return report(lambda: bench(corner, folder))

if __name__ == "__main__":
    sys.exit(main())
