# ==============================================================================
# run.py: bias and out_buffer testbenches over PVT
# ==============================================================================
import argparse
import resource
import sys
from pathlib import Path

from khuren import spice

ROOT = Path(__file__).resolve().parent.parent.parent
CORNERS = ("tt", "slow", "fast")


def run(deck, corner, folder=None):
    path = ROOT / deck
    folder = folder or ROOT / "build" / "run" / "bias" / path.stem / corner
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = spice.values(spice.run(spice.header(corner) + path.read_text(), folder))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="bias and out_buffer testbenches")
    parser.add_argument("deck", help="deck path from the repository root, for example benches/bias/bias.sp")
    parser.add_argument("corners", nargs="*", help="locked corners (default all three)")
    parser.add_argument("--crossing", action="append", default=[], choices=sorted(spice.CROSSINGS),
                        help="crossing of the corner ranges, run outside sign-off")
    args = parser.parse_args(argv)
    unknown = [corner for corner in args.corners if corner not in CORNERS]
    if unknown:
        parser.error(f"not a locked corner: {', '.join(unknown)}")

    # Crossings go to their own run folder, so they never mix with the locked corners.
    plan = [(corner, None) for corner in args.corners or ([] if args.crossing else CORNERS)]
    plan += [(name, ROOT / "build" / "run" / "crossings" / Path(args.deck).stem / name) for name in args.crossing]
    for corner, folder in plan:
        try:
            figures = run(args.deck, corner, folder)
        except spice.SimulationError as error:
            print(f"{corner}: {error}", file=sys.stderr)
            return 1
        print(f"# {corner}")
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
