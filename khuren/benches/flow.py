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

from ..cosim import activity
from ..measure import flow as measure

ROOT = Path(__file__).resolve().parents[2]
RUN = ROOT / "flow" / "run.sh"
POWER = ROOT / "flow" / "power.tcl"
SDC = ROOT / "flow" / "khuren_logic.sdc"
STAGE = Path("ihp-sg13g2") / "khuren_logic" / "base"
TYPICAL = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"


class FlowError(RuntimeError):
    pass


def run(folder):
    """Run the flow and its reports afresh in folder."""
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    result = subprocess.run(["sh", str(RUN), str(folder)], capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"{RUN.name} failed with code {result.returncode}:\n{result.stdout}{result.stderr}")


def cpu_seconds():
    """CPU time of this process and its finished children."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime + time.process_time()


def typical_liberty():
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    path = Path(os.environ["PDK_ROOT"]) / TYPICAL
    if not path.is_file():
        raise FlowError(f"{path} does not exist")
    return path


def run_power(folder):
    """Dump a TRACK window of the RTL and report the routed logic's power with it."""
    folder = Path(folder).resolve()
    vcd, table, _, _ = activity.track_activity(folder / "activity")
    report = folder / "final_power.rpt"
    report.unlink(missing_ok=True)
    environment = dict(os.environ, FLOW_RESULTS=str(folder / "results" / STAGE), FLOW_LIBERTY=str(typical_liberty()),
                       FLOW_SDC=str(SDC), FLOW_VCD=str(vcd), FLOW_SCOPE="/".join(activity.SCOPE),
                       FLOW_ACTIVITY=str(table), FLOW_REPORT=str(report))
    log = folder / "final_power.log"
    with log.open("w") as output:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(POWER)],
                                stdout=output, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-20:])
        raise FlowError(f"{POWER.name} failed with code {result.returncode}, see {log}:\n{tail}")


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


def power_figures(folder):
    """Power and annotated share of a finished power step in folder."""
    return measure.power(read(Path(folder) / "final_power.rpt"))


def main():
    parser = argparse.ArgumentParser(description="run the logic through OpenROAD and time the routed block")
    parser.add_argument("--reuse", metavar="DIR",
                        help="read a finished run and redo only its activity and power steps (development only)")
    args = parser.parse_args()

    folder = Path(args.reuse or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    start = time.monotonic()
    try:
        if not args.reuse:
            folder.mkdir(parents=True, exist_ok=True)
            run(folder.resolve())
        slow, fast, summary = figures(folder)
        before = cpu_seconds()
        run_power(folder)
        power_cpu = cpu_seconds() - before
        power = power_figures(folder)
    except (FlowError, activity.ActivityError, measure.ReportError, OSError) as error:
        print(f"flow bench cannot run: {error}", file=sys.stderr)
        return 1

    for report, kind in ((slow, "setup"), (fast, "hold")):
        path = report[kind]
        print(f"worst {kind} path at {report['corner']}: {path['start']} -> {path['end']}, {path['slack']:.3f} ns")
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
    annotation = power["annotation"]
    print(f"activity: {activity.TRACK_CYCLES} TRACK cycles at {activity.CORNER}, seed {activity.SEED}, "
          f"{annotation['annotated_registers']} of {annotation['registers']} registers and "
          f"{annotation['annotated_nets']} of {annotation['annotated_nets'] + annotation['propagated_nets']} "
          "data nets from the dump")
    print(f"power_mw = {power['power_mw']:.3f}")
    print(f"power_internal_mw = {power['internal_mw']:.3f}")
    print(f"power_switching_mw = {power['switching_mw']:.3f}")
    print(f"power_leakage_mw = {power['leakage_mw']:.4f}")
    for group in ("Sequential", "Combinational", "Clock"):
        print(f"power_{group.lower()}_mw = {power['groups_mw'][group]:.3f}")
    print(f"annotated_nets_pct = {power['annotated_nets_pct']:.1f}")
    print(f"annotated_registers_pct = {power['annotated_registers_pct']:.1f}")
    print(f"power_cpu_s = {power_cpu:.0f}")
    if not args.reuse:
        print(f"wall_s = {time.monotonic() - start:.0f}")
        print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
