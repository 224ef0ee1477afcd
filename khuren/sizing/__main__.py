# ==============================================================================
# __main__.py: regenerate the sizing tables
# ==============================================================================
import argparse
import resource
import sys

from khuren import spice
from khuren.sizing import common, delay, gmid, hbt, passives, varactor

MODULES = {module.NAME: module for module in (gmid, hbt, delay, varactor, passives)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m khuren.sizing", description="Regenerate the sizing tables.")
    parser.add_argument("tables", nargs="*", metavar="TABLE", help=f"any of {', '.join(MODULES)}, all when none is given")
    parser.add_argument("--jobs", type=int, default=common.WORKERS, help=f"ngspice runs at once, 1 to {common.WORKERS}")
    options = parser.parse_args(argv)
    unknown = [name for name in options.tables if name not in MODULES]
    if unknown:
        parser.error(f"no table named {', '.join(unknown)}")
    if not 1 <= options.jobs <= common.WORKERS:
        parser.error(f"--jobs must lie between 1 and {common.WORKERS}")

    chosen = list(dict.fromkeys(options.tables)) or list(MODULES)
    jobs = [job for name in chosen for job in MODULES[name].jobs()]

    def done(name, results):
        for path in MODULES[name].build(results):
            print(f"wrote {path.relative_to(spice.ROOT)}", flush=True)

    common.run_jobs(jobs, options.jobs, done)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{len(jobs)} ngspice runs, {usage.ru_utime + usage.ru_stime:.0f} s of ngspice CPU time")
    return 0


if __name__ == "__main__":
    sys.exit(main())
