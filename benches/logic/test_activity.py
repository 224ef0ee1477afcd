# ==============================================================================
# test_activity.py: cold start and a dumped TRACK window
# ==============================================================================
import json
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import ReadWrite
from cocotb.utils import get_sim_time

from khuren.cosim.cases import LOCK_LIMIT, bands, probes
from khuren.cosim.sequence import cold_start_run, state_names


@cocotb.test()
async def track_activity(dut):
    job = json.loads(Path(os.environ["KHUREN_JOB"]).read_text())
    bench = dut.bench
    result = {"seed": job["seed"], "corner": job["corner"], "cycles": job["cycles"], "checks": []}

    def check(label, passed, detail=""):
        result["checks"].append({"label": label, "passed": bool(passed), "detail": str(detail)})

    def write():
        Path(job["result"]).write_text(json.dumps(result, indent=1, default=float))

    # ------------------------------------------------------------------ start
    loop, _, start = await cold_start_run(bench, bands(job["corner"]), job["seed"], LOCK_LIMIT,
                                          probes=probes(bench))
    result["start"] = start
    check(f"locked within {LOCK_LIMIT} cycles of en", start["lock_cycles"] is not None,
          f"state {start['final_state']}")
    check("ends the start in TRACK", start["final_state"] == "TRACK", start["final_state"])
    if not all(item["passed"] for item in result["checks"]):
        write()
        return

    # ------------------------------------------------------------------ window
    first = loop.cycle
    dut.window.value = 1
    await ReadWrite()
    result["window_start_ps"] = int(get_sim_time("ps"))
    await loop.run(job["cycles"])
    dut.window.value = 0
    await ReadWrite()
    result["window_end_ps"] = int(get_sim_time("ps"))

    arrays = loop.arrays()
    track = [code for code, name in state_names().items() if name == "TRACK"]
    in_track = np.isin(arrays["state"][first:], track)
    locked = arrays["locked"][first:].astype(bool)
    result["track_cycles"] = int(in_track.sum())
    result["locked_cycles"] = int(locked.sum())
    result["hops"] = int(np.count_nonzero(np.diff(arrays["coarse"][first:])))
    result["fine_span"] = [int(arrays["fine"][first:].min()), int(arrays["fine"][first:].max())]
    check("every window cycle in TRACK", in_track.all(), f"{in_track.sum()} of {in_track.size}")
    check("locked through the window", locked.all(), f"{locked.sum()} of {locked.size}")
    check("lost_lock low through the window", not arrays["lost_lock"][first:].any())
    check("cal_fail low through the window", not arrays["cal_fail"][first:].any())
    write()
