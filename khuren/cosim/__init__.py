# ==============================================================================
# khuren.cosim: the logic in Icarus closed around the loop model
# ==============================================================================
import json
from pathlib import Path

from .sources import run_folder

LOCK_LIMIT = 12500


class CosimError(RuntimeError):
    pass


def _run(testcase, params, job, folder):
    from . import simulate

    folder = Path(folder) if folder is not None else run_folder(testcase)
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params_path = folder / "params.json"
    params.to_json(params_path)
    result_path = folder / f"{testcase}.result.json"
    result_path.unlink(missing_ok=True)
    job = dict(job, params=str(params_path), result=str(result_path))
    runner = simulate.build(folder, always=False)
    simulate.run(runner, folder, "khuren.cosim.jobs", job=job, testcase=testcase, name=testcase)
    if not result_path.is_file():
        raise CosimError(f"the {testcase} run left no result, see {folder / (testcase + '.log')}")
    return json.loads(result_path.read_text())


def cold_starts(params, seeds, cycle_limit=LOCK_LIMIT, folder=None, **options):
    """Cold starts of rtl/khuren_logic.sv around the plant at params, one after another in one Icarus process.

    Returns for each seed, in the order given, lock_time_us (None when
    unlocked at the limit), cal_fail, scale, band_step, alpha, rho,
    final_state, coarse, fine and the true plant gain scale and band step at
    the final codes. Lock time counts from en rising. Each start resets the
    logic and builds its own plant, so its trace is the one of a start in a
    process of its own.
    """
    seeds = [int(seed) for seed in seeds]
    if not seeds:
        raise CosimError("no seeds to start from")
    job = {"seeds": seeds, "cycle_limit": int(cycle_limit), "options": options}
    results = _run("cold_starts_job", params, job, folder)
    if [result.get("seed") for result in results] != seeds:
        raise CosimError(f"the cold starts returned seeds {[result.get('seed') for result in results]}, not {seeds}")
    return results


def temperature_ramp(params, seed, t_low=-40.0, t_high=125.0, cycles=25000, cycle_limit=LOCK_LIMIT, folder=None,
                     **options):
    """Cold start at t_low, then a linear ramp to t_high over cycles in TRACK.

    Returns held_lock, hops, lost_lock_seen, cal_fail and the start summary.
    """
    job = {"seed": int(seed), "t_low": float(t_low), "t_high": float(t_high), "cycles": int(cycles),
           "cycle_limit": int(cycle_limit), "options": options}
    return _run("temperature_ramp_job", params, job, folder)
