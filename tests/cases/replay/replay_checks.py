# ==============================================================================
# replay_checks.py: cocotb checks of the divider replay, run by a pytest test
# ==============================================================================
import json
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import RisingEdge
from cocotb.utils import get_sim_time

from khuren.cosim.bands import parameters
from khuren.cosim.harness import Loop

RESULT = Path(os.environ["KHUREN_RESULTS"]) / "replay.json"


@cocotb.test()
async def replay(dut):
    params = parameters("tt")
    coarse = 27
    loop = Loop(dut, params, seed=1, phase_s=1.3e-9, div_delay_ps=700, j_delay_ps=100)
    await loop.start(johnson=0b0100)
    dut.reg_wdata.value = coarse << 7 | 64
    dut.reg_addr.value = 1
    await loop.run(4)
    loop.set_inputs(rst_n=1)
    await loop.run(4)
    stopped = int(dut.johnson.value)

    # DCO on, divider held in reset: zeros flush in
    loop.set_inputs(en=1)
    await loop.run(4)
    held = (int(dut.johnson.value), int(dut.div_clk.value))

    # release, then time the divider output against the plant's divided edges
    dut.reg_addr.value = 0
    edges = []

    async def watch():
        while True:
            await RisingEdge(dut.divided)
            edges.append(get_sim_time("ps"))

    task = cocotb.start_soon(watch())
    first = loop.cycle
    await loop.run(64)
    task.cancel()
    offsets = np.array(loop.trace["offset_s"][first:]) * 1e12
    expected = loop.origin_ps + (np.arange(first, loop.cycle) + 1) * 8000 + offsets
    edges = np.array(edges)
    skew = [float(edges[np.argmin(np.abs(edges - value))] - value) for value in expected[8:]]
    shifts = np.diff(loop.trace["shifts"][first + 8:])
    cycles = params.frequency(coarse, 64) / params.f_ref / 4
    last = loop.read()
    RESULT.write_text(json.dumps({"stopped": stopped, "held": held, "skew_ps": [min(skew), max(skew)],
                                  "shifts": [int(shifts.min()), int(shifts.max())], "dco4_per_cycle": cycles,
                                  "illegal": last["illegal"], "johnson_at_release": last["johnson_at_release"],
                                  "edges": len(edges)}))
