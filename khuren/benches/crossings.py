#!/usr/bin/env python3
# ==============================================================================
# crossings.py: regulator and bandgap at the crossings of the corners
# ==============================================================================
import argparse
import os
import sys
from pathlib import Path

from khuren import spice
from khuren.benches import regulator, report
from khuren.measure import regulator as measure

# figure of the regulator bench, and whether a larger value is worse
WORST = {
    "vdda_error_pct":    True,
    "phase_margin_deg":  False,
    "psrr_low_db":       True,
    "psrr_high_db":      True,
    "startup_peak_v":    True,
    "startup_settle_us": True,
    "quiescent_ma":      True,
    "load_min_v":        False,
    "load_max_v":        True,
    "vref_error_pct":    True,
    "vref_startup_us":   True,
}


def bench(folder):
    folder = Path(folder)
    runs = {}
    for name in sorted(spice.CROSSINGS):
        runs[name] = regulator.bench(name, folder / name)
    figures = {}
    for key, larger_is_worse in WORST.items():
        values = [runs[name][key] for name in sorted(runs)]
        figures[key] = measure.worst(values, larger_is_worse)
    for name, found in runs.items():
        for key in WORST:
            figures[f"{name}_{key}"] = found[key]
    return figures


def main():
    parser = argparse.ArgumentParser(description="regulator and bandgap at the crossings of the corners")
    parser.add_argument("--out", help="run folder (default build/run/crossings)")
    args = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR") or args.out or str(spice.ROOT / "build" / "run" / "crossings")
    Path(folder).mkdir(parents=True, exist_ok=True)
    return report(lambda: bench(folder))

if __name__ == "__main__":
    sys.exit(main())
