# ==============================================================================
# plots.py: lock transient plot of a loop bench run
# ==============================================================================
import argparse
import sys
from pathlib import Path

import numpy as np


def lock_transient(folder, path, step_cycle=16):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    offsets = np.loadtxt(Path(folder) / "offsets.csv", ndmin=1)
    codes = np.loadtxt(Path(folder) / "codes.csv", ndmin=1)
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6.4, 4.4), sharex=True, dpi=100)
    upper.plot(np.arange(offsets.size), offsets, marker=".", lw=1)
    upper.axvline(step_cycle, color="0.6", ls="--", lw=1)
    upper.set_ylabel("div_clk - ref_clk (ps)")
    upper.grid(alpha=0.3)
    lower.step(np.arange(1, codes.size + 1), codes, where="post", lw=1)
    lower.axvline(step_cycle, color="0.6", ls="--", lw=1)
    lower.set_ylabel("fine code")
    lower.set_xlabel("reference cycle")
    lower.grid(alpha=0.3)
    upper.set_title(f"Transistor loop, 40 ps reference step at cycle {step_cycle} ({Path(folder).name})", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot a loop bench run")
    parser.add_argument("folder")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    lock_transient(args.folder, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
