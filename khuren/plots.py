# ==============================================================================
# plots.py: lock transient plot of a loop bench run
# ==============================================================================
import argparse
import sys
from pathlib import Path

import numpy as np

STEP_CYCLE = 8
PRESET_CYCLES = 3
REF_STEP_PS = 40.0


def read_run(folder):
    """Deck trace, model trace and the source line of one loop bench run folder."""
    folder = Path(folder)
    path = folder / "offsets.csv"
    try:
        source = path.read_text().splitlines()[0].lstrip("# ").strip()
        deck = np.loadtxt(path, ndmin=2)
        model = np.loadtxt(folder / "model.csv", ndmin=2)
    except (OSError, IndexError, ValueError) as error:
        raise ValueError(f"{folder} holds no complete loop bench run: {error}") from None
    if deck.shape[1] != 3 or model.shape[1] != 2 or "loop bench" not in source:
        raise ValueError(f"{folder} holds tables of an unknown layout")
    return source, deck, model


def lock_transient(folder, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    source, deck, model = read_run(folder)
    cycles = np.arange(deck.shape[0])

    # model offsets are against the unstepped reference, the deck's against the stepped one
    model_cycles = PRESET_CYCLES + np.arange(model.shape[0])
    model_offsets = model[:, 1] - np.where(model_cycles >= STEP_CYCLE, REF_STEP_PS, 0.0)

    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6.4, 4.4), sharex=True, dpi=90)
    upper.plot(cycles, deck[:, 0], marker=".", lw=1, label=source.split(", loop bench")[0])
    upper.plot(model_cycles, model_offsets, ls="--", lw=1, label="model, started from the deck's state")
    upper.axvline(STEP_CYCLE, color="0.6", ls=":", lw=1)
    upper.set_ylabel("div_clk - ref (ps)")
    upper.legend(fontsize=7, loc="lower right")
    upper.grid(alpha=0.3)
    lower.step(cycles, deck[:, 1], where="post", lw=1)
    lower.axvline(STEP_CYCLE, color="0.6", ls=":", lw=1)
    lower.set_ylabel("fine code")
    lower.set_xlabel("reference cycle")
    lower.grid(alpha=0.3)
    dither = lower.twinx()
    dither.step(cycles, deck[:, 2], where="post", lw=1, color="tab:orange")
    dither.set_ylim(-0.5, 15)
    dither.set_yticks(range(8))
    dither.set_ylabel("dither code", color="tab:orange", fontsize=8)
    dither.tick_params(labelsize=7)
    upper.set_title(f"{source}: 40 ps reference step at cycle {STEP_CYCLE}", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot a loop bench run")
    parser.add_argument("folder")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    try:
        lock_transient(args.folder, args.png)
    except ValueError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
