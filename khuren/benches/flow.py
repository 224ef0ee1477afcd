# ==============================================================================
# flow.py: routed-logic bench on the OpenROAD flow
# ==============================================================================
import argparse
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

from ..measure import flow as measure

ROOT = Path(__file__).resolve().parents[2]
RUN = ROOT / "flow" / "run.sh"
STAGE = Path("ihp-sg13g2") / "khuren_logic" / "base"


class FlowError(RuntimeError):
    pass


def run(folder):
    """Run the flow and its reports afresh in folder."""
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    result = subprocess.run(["sh", str(RUN), str(folder)], capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"{RUN.name} failed with code {result.returncode}:\n{result.stdout}{result.stderr}")


def read(path, required=True):
    path = Path(path)
    if not path.is_file():
        if required:
            raise measure.ReportError(f"{path} does not exist")
        return None
    return path.read_text(errors="replace")


def figures(folder):
    """Slack, rule and area figures of a finished run in folder."""
    folder = Path(folder)
    slow = measure.timing(read(folder / "final_slow.rpt"), "slow")
    fast = measure.timing(read(folder / "final_fast.rpt"), "fast")
    route = measure.route_violations(read(folder / "logs" / STAGE / "5_2_route.log"),
                                     read(folder / "reports" / STAGE / "5_route_drc.rpt", required=False))
    return slow, fast, measure.summary(slow, fast, route)


def main():
    parser = argparse.ArgumentParser(description="run the logic through OpenROAD and time the routed block")
    parser.add_argument("--reuse", metavar="DIR", help="read a finished run instead of running the flow (development only)")
    args = parser.parse_args()

    folder = Path(args.reuse or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    start = time.monotonic()
    try:
        if not args.reuse:
            folder.mkdir(parents=True, exist_ok=True)
            run(folder.resolve())
        slow, fast, summary = figures(folder)
    except (FlowError, measure.ReportError, OSError) as error:
        print(f"flow bench cannot run: {error}", file=sys.stderr)
        return 1

    for report, kind in ((slow, "setup"), (fast, "hold")):
        path = report[kind]
        print(f"worst {kind} path at {report['corner']}: {path['start']} -> {path['end']}, {path['slack']:.3f} ns")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"setup_slack_ns = {summary['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {summary['hold_slack_ns']:.3f}")
    print(f"violations = {summary['violations']}")
    print(f"route_violations = {summary['route_violations']}")
    print(f"antenna_violations = {summary['antenna_violations']}")
    print(f"limit_violations = {summary['limit_violations']}")
    print(f"unconstrained_endpoints = {slow['unconstrained']}")
    print(f"die_area_um2 = {slow['areas']['die_area_um2']:.0f}")
    print(f"cell_area_um2 = {slow['areas']['cell_area_um2']:.0f}")
    print(f"cell_count = {slow['areas']['cell_count']:.0f}")
    if not args.reuse:
        print(f"wall_s = {time.monotonic() - start:.0f}")
        print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
