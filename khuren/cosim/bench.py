# ==============================================================================
# bench.py: self-checking logic bench
# ==============================================================================
import argparse
import json
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import simulate
from .sources import ToolError, run_folder

# ------------------------------------------------------------------ cases
# One simulator process a group, each running its modules' cases in order.
# The groups are balanced by their cycle counts.
GROUPS = (
    ("test_start,test_hops", ("start_tt", "start_slow", "start_fast", "band_edge_tie", "band_edge_exact",
                              "lock_code_20", "lock_code_40", "lock_code_64", "lock_code_90", "lock_code_108",
                              "carry_hops_slow", "carry_hops_ff_wcs")),
    ("test_track,test_divider,test_failure", ("dither_mean", "temperature_ramp", "loss_of_lock", "loop_gains",
                                              "johnson_wrap", "restart_illegal", "cal_fail_above",
                                              "cal_fail_below", "cal_fail_stuck_bit")),
    ("test_hops,test_holdover", ("carry_hops_tt", "carry_hops_fast", "bands_apart", "reference_stops",
                                 "reference_stops_in_band", "pgood_late", "pgood_never")),
)


PENDING = Path(__file__).resolve().parents[2] / "signoff" / "pending"


class BenchError(RuntimeError):
    pass


def pending_keys(path=PENDING):
    """Keys of the pending list, whose rows each hold a key and a reason."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no pending list at {path}")
    keys = set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) < 2 or not fields[1].strip():
            raise BenchError(f"{path}:{number}: a pending row needs a key and a reason")
        keys.add(fields[0])
    return keys


def _run_group(folder, index, modules, names):
    runner = simulate.build(folder, always=False)
    group = Path(folder) / f"group{index}"
    group.mkdir(parents=True, exist_ok=True)
    simulate.run(runner, group, modules, testcase=",".join(names), name="run",
                 build_dir=Path(folder) / "sim_build", results=Path(folder) / "results")
    return index


def collect(results, names, listed=frozenset()):
    """Failed checks by case, the cases that left no record, and the listed misses.

    A failed check that names a miss key found in listed is a listed miss and
    not a failure. One whose key is not listed is a failure.
    """
    failures, missing, misses = [], [], []
    for name in names:
        path = Path(results) / f"{name}.json"
        if not path.is_file():
            missing.append(name)
            failures.append((name, "case left no record", "the simulator stopped before it ran or while it ran"))
            continue
        try:
            data = json.loads(path.read_text())
            checks = data["checks"]
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            missing.append(name)
            failures.append((name, "case record unreadable", str(error)))
            continue
        if not checks:
            failures.append((name, "case recorded no checks", ""))
        for check in checks:
            if check["passed"]:
                continue
            if check.get("miss") in listed:
                misses.append((name, check["label"], check["detail"], check["miss"]))
            else:
                failures.append((name, check["label"], check["detail"]))
        if data.get("error"):
            missing.append(name)
    return failures, missing, misses


def main():
    parser = argparse.ArgumentParser(description="run every logic bench case and count failed checks")
    parser.add_argument("--cases", help="comma-separated case names (default: all)")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR or build/run/verify/logic)")
    parser.add_argument("--strict", action="store_true", help="exit 3 when a check fails")
    args = parser.parse_args()
    started = time.process_time()

    folder = Path(args.folder) if args.folder else run_folder("logic")
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results"
    results.mkdir(parents=True, exist_ok=True)
    for stale in results.glob("*.json"):
        stale.unlink()

    groups = [(modules, names) for modules, names in GROUPS]
    if args.cases:
        wanted = set(args.cases.split(","))
        unknown = wanted - {name for _, names in GROUPS for name in names}
        if unknown:
            print(f"unknown cases: {sorted(unknown)}", file=sys.stderr)
            return 2
        groups = [(modules, tuple(name for name in names if name in wanted)) for modules, names in GROUPS]
        groups = [(modules, names) for modules, names in groups if names]
    names = [name for _, group in groups for name in group]

    try:
        listed = pending_keys()
    except BenchError as error:
        print(f"logic bench cannot read the pending list: {error}", file=sys.stderr)
        return 1

    try:
        simulate.build(folder)
    except (ToolError, Exception) as error:
        print(f"logic bench cannot build: {error}", file=sys.stderr)
        return 1

    crashed = []
    with ProcessPoolExecutor(max_workers=len(groups)) as pool:
        futures = [pool.submit(_run_group, str(folder), index, modules, group)
                   for index, (modules, group) in enumerate(groups)]
        for future in futures:
            try:
                future.result()
            except Exception as error:
                crashed.append(str(error))

    failures, missing, misses = collect(results, names, listed)
    for name, label, detail in failures:
        print(f"FAIL {name}: {label}" + (f" ({detail})" if detail else ""))
    for name, label, detail, key in misses:
        print(f"MISS {name}: {label}" + (f" ({detail})" if detail else "") + f", listed in pending as {key}")
    for name in names:
        path = results / f"{name}.json"
        if path.is_file():
            figures = json.loads(path.read_text()).get("figures", {})
            shown = ", ".join(f"{key} {value:.4g}" if isinstance(value, float) else f"{key} {value}"
                              for key, value in figures.items())
            print(f"case {name}: {shown}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = time.process_time() - started
    print(f"cases = {len(names)}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime + own:.1f}")
    print(f"failures = {len(failures)}")
    print(f"listed_misses = {len(misses)}")
    if crashed or missing:
        for message in crashed:
            print(f"simulator run failed: {message}", file=sys.stderr)
        print(f"cases that did not finish: {', '.join(missing) or 'none'}", file=sys.stderr)
        return 1
    return 3 if args.strict and failures else 0


if __name__ == "__main__":
    sys.exit(main())
