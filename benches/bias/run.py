# ==============================================================================
# run.py: bias and out_buffer testbenches over PVT
# ==============================================================================
import resource
import sys
from pathlib import Path

from khuren import spice

ROOT = Path(__file__).resolve().parent.parent.parent

# The two crossings reuse the slow and fast models at the other end of the
# temperature range, with the supply of their own corner.
CASES = {
    "tt":        ("tt",   None),
    "slow":      ("slow", None),
    "fast":      ("fast", None),
    "slow_cold": ("slow", -40),
    "fast_hot":  ("fast", 125),
}


def header(case):
    corner, temp = CASES[case]
    lines = spice.header(corner).splitlines()
    if temp is not None:
        lines = [f".temp {temp}" if line.startswith(".temp") else line for line in lines]
    return "\n".join(lines) + "\n"


def run(deck, case):
    path = ROOT / deck
    folder = ROOT / "build" / "run" / "bias" / path.stem / case
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = spice.values(spice.run(header(case) + path.read_text(), folder))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return figures


def main(deck, cases):
    for case in cases:
        print(f"# {case}")
        for name, value in run(deck, case).items():
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: run.py DECK [CASE ...]")
    main(sys.argv[1], sys.argv[2:] or list(CASES))
