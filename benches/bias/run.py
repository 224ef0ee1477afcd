# ==============================================================================
# run.py: bias and out_buffer testbenches over PVT
# ==============================================================================
import argparse
import re
import resource
import sys
from pathlib import Path

from khuren import spice

ROOT = Path(__file__).resolve().parent.parent.parent
CORNERS = ("tt", "slow", "fast")


def resolved(path):
    """Deck text with each relative .include made absolute from the deck's own folder.

    The deck is copied into its run folder, where a relative path no longer
    reaches the circuits of this checkout.
    """
    def absolute(found):
        name = found.group(2).strip('"')
        if Path(name).is_absolute():
            return found.group(0)
        return f'{found.group(1)}"{(path.parent / name).resolve()}"'

    return re.sub(r'(?im)^(\s*\.include\s+)("[^"]+"|\S+)', absolute, path.read_text())


def run(deck, corner, folder=None):
    path = ROOT / deck
    folder = folder or ROOT / "build" / "run" / "bias" / path.stem / corner
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = spice.values(spice.run(spice.header(corner) + resolved(path), folder))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="bias and out_buffer testbenches")
    parser.add_argument("deck", help="deck path from the repository root, for example benches/bias/bias.sp")
    parser.add_argument("corners", nargs="*", help="locked corners (default all three)")
    parser.add_argument("--crossing", action="append", default=[], choices=sorted(spice.CROSSINGS),
                        help="crossing of the corner ranges, run outside sign-off")
    parser.add_argument("--folder", type=Path, help="run folder, one subfolder a corner (default under build/run)")
    args = parser.parse_args(argv)
    unknown = [corner for corner in args.corners if corner not in CORNERS]
    if unknown:
        parser.error(f"not a locked corner: {', '.join(unknown)}")

    # Crossings go to their own run folder, so they never mix with the locked corners.
    plan = [(corner, args.folder and args.folder / corner)
            for corner in args.corners or ([] if args.crossing else CORNERS)]
    crossings = args.folder or ROOT / "build" / "run" / "crossings" / Path(args.deck).stem
    plan += [(name, crossings / name) for name in args.crossing]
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
