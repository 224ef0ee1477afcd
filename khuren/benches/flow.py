# ==============================================================================
# flow.py: routed-logic build and bench on the OpenROAD flow
# ==============================================================================
import argparse
import hashlib
import json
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
ROUTED = ROOT / "build" / "flow"
MANIFEST = "build.json"
STAGE = Path("ihp-sg13g2") / "khuren_logic" / "base"
TYPICAL = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"


class FlowError(RuntimeError):
    pass


def cpu_seconds():
    """CPU time of this process and its finished children."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime + time.process_time()


def shell(arguments, what):
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    result = subprocess.run(["sh", str(RUN), *(str(word) for word in arguments)], capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"{RUN.name} failed in {what} with code {result.returncode}:\n{result.stdout}{result.stderr}")


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
# The routed logic is built once, ahead of sign-off, as the drawn banks are.
# Every bench that reads it first compares the sources it was built from with
# the tree, so a stale build fails instead of being judged.

def sources():
    """The files that define the routed logic: the RTL and the flow's own settings."""
    # The report and power scripts only read the routed block.
    readers = {RUN.parent / "report.tcl", POWER}
    files = sorted((ROOT / "rtl").glob("*.sv")) + sorted(path for path in (ROOT / "flow").iterdir()
                                                         if path.is_file() and path not in readers)
    if not files:
        raise FlowError("no RTL or flow files to build from")
    return files


def digest(files):
    return {str(path.relative_to(ROOT)): hashlib.sha256(path.read_bytes()).hexdigest() for path in files}


def build(folder):
    """Run the flow afresh in folder and record what it was built from and its CPU time."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / MANIFEST).unlink(missing_ok=True)
    built_from = digest(sources())
    start, started = cpu_seconds(), time.monotonic()
    shell([folder, "flow"], "the flow")
    manifest = {"generator": "python3 -m khuren.benches.flow --build", "sources": built_from,
                "cpu_s": cpu_seconds() - start, "wall_s": time.monotonic() - started,
                "threads": int(os.environ.get("NUM_CORES", 2))}
    (folder / MANIFEST).write_text(json.dumps(manifest, indent=1) + "\n")
    return manifest


def built(folder=ROUTED):
    """Manifest of the routed logic in folder, which must match the present sources."""
    path = Path(folder) / MANIFEST
    if not path.is_file():
        raise FlowError(f"no routed logic in {folder} ({MANIFEST} is missing); run make flow")
    try:
        manifest = json.loads(path.read_text())
        recorded, cpu = manifest["sources"], float(manifest["cpu_s"])
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"{path} is not a build record: {error}") from None
    present = digest(sources())
    changed = sorted(name for name in set(recorded) | set(present) if recorded.get(name) != present.get(name))
    if changed:
        raise FlowError(f"the routed logic in {folder} was built from other sources ({', '.join(changed[:4])}"
                        f"{' and more' if len(changed) > 4 else ''}); run make flow")
    if not cpu > 0:
        raise FlowError(f"{path} records no CPU time")
    for name in ("6_final.odb", "6_final.spef"):
        if not (Path(folder) / "results" / STAGE / name).is_file():
            raise FlowError(f"the routed logic in {folder} has no {name}")
    return manifest


# ------------------------------------------------------------------------------
# Reports and power
# ------------------------------------------------------------------------------

def typical_liberty():
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    path = Path(os.environ["PDK_ROOT"]) / TYPICAL
    if not path.is_file():
        raise FlowError(f"{path} does not exist")
    return path


def run_power(routed, folder):
    """Dump a TRACK window of the RTL into folder and report the routed logic's power with it."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vcd, table, _, _ = activity.track_activity(folder / "activity")
    report = folder / "final_power.rpt"
    report.unlink(missing_ok=True)
    environment = dict(os.environ, FLOW_RESULTS=str(Path(routed).resolve() / "results" / STAGE),
                       FLOW_LIBERTY=str(typical_liberty()), FLOW_SDC=str(SDC), FLOW_VCD=str(vcd),
                       FLOW_SCOPE="/".join(activity.SCOPE), FLOW_ACTIVITY=str(table), FLOW_REPORT=str(report))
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


def figures(routed, reports=None):
    """Slack, rule and area figures of a routed run and its final reports."""
    routed = Path(routed)
    reports = Path(reports) if reports else routed
    slow = measure.timing(read(reports / "final_slow.rpt"), "slow")
    fast = measure.timing(read(reports / "final_fast.rpt"), "fast")
    route = measure.route_violations(read(routed / "logs" / STAGE / "5_2_route.log"),
                                     read(routed / "reports" / STAGE / "5_route_drc.rpt", required=False))
    return slow, fast, measure.summary(slow, fast, route)


def power_figures(folder):
    """Power and annotated share of a finished power step in folder."""
    return measure.power(read(Path(folder) / "final_power.rpt"))


def logic_power(folder, routed=ROUTED):
    """Power of the routed logic at the typical Liberty corner with TRACK activity, from runs in folder."""
    built(routed)
    run_power(routed, folder)
    return power_figures(folder)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="build the routed logic, or time it and report its power")
    parser.add_argument("--build", metavar="DIR", nargs="?", const=str(ROUTED),
                        help=f"run the flow into DIR (default {ROUTED.relative_to(ROOT)}) and record its sources")
    parser.add_argument("--reuse", metavar="DIR",
                        help="read a finished run with its own final reports and redo only its activity and "
                             "power steps (development only)")
    args = parser.parse_args()

    if args.build:
        try:
            manifest = build(args.build)
        except (FlowError, OSError) as error:
            print(f"flow build failed: {error}", file=sys.stderr)
            return 1
        print(f"routed logic in {args.build}: {manifest['cpu_s']:.0f} CPU-s, {manifest['wall_s']:.0f} s")
        return 0

    folder = Path(args.reuse or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / "flow")
    routed = Path(args.reuse) if args.reuse else ROUTED
    try:
        manifest = None if args.reuse else built(routed)
        before = cpu_seconds()
        if not args.reuse:
            shell([routed, "reports", folder.resolve()], "the final reports")
        slow, fast, summary = figures(routed, folder)
        report_cpu = cpu_seconds() - before
        before = cpu_seconds()
        run_power(routed, folder)
        power_cpu = cpu_seconds() - before
        power = power_figures(folder)
    except (FlowError, activity.ActivityError, measure.ReportError, OSError) as error:
        print(f"flow bench cannot run: {error}", file=sys.stderr)
        return 1

    print(f"# routed logic of {routed}, final reports and power in {folder}")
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
    print(f"report_cpu_s = {report_cpu:.0f}")
    print(f"power_cpu_s = {power_cpu:.0f}")
    if manifest:
        # The flow itself runs in the build, ahead of sign-off, on its own threads.
        print(f"build_cpu_s = {manifest['cpu_s']:.0f}")
        print(f"build_wall_s = {manifest['wall_s']:.0f}")
        print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
