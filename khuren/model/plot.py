# ==============================================================================
# plot.py: phase noise by source from a parameter file
# ==============================================================================
import argparse
import sys
from pathlib import Path

from . import jitter, linear
from .parameters import Parameters

STYLES = {
    "total":               {"color": "black", "lw": 1.6},
    "quantizer_dither":    {"color": "tab:blue"},
    "quantizer_no_dither": {"color": "tab:blue", "ls": ":"},
    "dco":                 {"color": "tab:red"},
    "tdc":                 {"color": "tab:green"},
    "divider":             {"color": "tab:olive"},
    "ref_buffer":          {"color": "tab:purple"},
}
NAMES = {
    "total": "all sources", "quantizer_dither": "quantizer, dither on (deterministic)",
    "quantizer_no_dither": "quantizer, dither off (deterministic)", "dco": "DCO", "tdc": "TDC",
    "divider": "divider", "ref_buffer": "ref_buffer",
}


def phase_noise(parameter_file, png, run=None, seed=1, cycles=2 * jitter.SEGMENT, cases=None):
    """Draw L(f) of every model run (estimate) with the default register gains; returns the jitter figures."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    params = Parameters.from_json(Path(parameter_file))
    gains = linear.register_gains(params)
    result = jitter.analyse(params, gains["kp"], gains["ki"], seed, cycles, cases)
    run = run or params.sources.get("run") or Path(parameter_file).stem

    figure, axes = pyplot.subplots(figsize=(6.4, 4.6), dpi=100)
    for name, (frequency, level) in result["spectra"].items():
        value = result["total_ps"] if name == "total" else result["by_source"][name]
        axes.semilogx(frequency, level, label=f"{NAMES[name]}: {value:.2f} ps", **STYLES[name])
    axes.set_xlim(jitter.F_LOW, params.f_ref / 2)
    axes.set_xlabel("offset from 4.0 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, loc="lower left", title="integrated 10 kHz to 62.5 MHz", title_fontsize=7)
    axes.set_title(f"Phase noise by source at the {params.corner} corner, estimate\n"
                   f"model run on {run}\n"
                   f"{gains['bandwidth_mhz']:.2f} MHz loop, {cycles} cycles, seed {seed}", fontsize=8)
    figure.tight_layout()
    figure.savefig(png)
    pyplot.close(figure)
    result["title"] = axes.get_title()
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the model's phase noise by source")
    parser.add_argument("parameters")
    parser.add_argument("png")
    parser.add_argument("--run", help="name of the run that made the parameters")
    args = parser.parse_args(argv)
    result = phase_noise(args.parameters, args.png, args.run)
    print(f"jitter_ps = {result['total_ps']:.3f} ({result['source']})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
