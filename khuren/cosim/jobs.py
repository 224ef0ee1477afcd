# ==============================================================================
# jobs.py: cocotb entry points of the cold start and ramp calls
# ==============================================================================
import json
import os
from pathlib import Path

import cocotb

from khuren.model.parameters import Parameters

from .sequence import cold_start_run, temperature_ramp_run


def _job():
    job = json.loads(Path(os.environ["KHUREN_JOB"]).read_text())
    return job, Parameters.from_json(job["params"])


def _write(job, result):
    Path(job["result"]).write_text(json.dumps(result, indent=1, default=float))


@cocotb.test()
async def cold_starts_job(dut):
    job, params = _job()
    results = []
    for seed in job["seeds"]:
        options = dict(job.get("options", {}))
        _, _, result = await cold_start_run(dut, params, seed, job["cycle_limit"], **options)
        results.append(result)
    _write(job, results)


@cocotb.test()
async def temperature_ramp_job(dut):
    job, params = _job()
    options = job.get("options", {})
    _, result = await temperature_ramp_run(dut, params, job["seed"], job["t_low"], job["t_high"], job["cycles"],
                                           job["cycle_limit"], **options)
    _write(job, result)
