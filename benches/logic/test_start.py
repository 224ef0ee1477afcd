# ==============================================================================
# test_start.py: cold starts, band edges and lock codes
# ==============================================================================
import numpy as np

from khuren.cosim.cases import LOCK_LIMIT, bands, case, check_start, probes, scaled, target_at
from khuren.cosim.sequence import cold_start_run

# ------------------------------------------------------------------ band tables of each corner


async def start(dut, record, params, seed, **options):
    loop, en_cycle, result = await cold_start_run(dut, params, seed, LOCK_LIMIT, probes=probes(dut), **options)
    check_start(record, loop, en_cycle, result)
    return result


@case
async def start_tt(dut, record):
    await start(dut, record, bands("tt"), seed=1)


@case
async def start_slow(dut, record):
    await start(dut, record, bands("slow"), seed=2)


@case
async def start_fast(dut, record):
    await start(dut, record, bands("fast"), seed=3)


# ------------------------------------------------------------------ target on a band edge
# The first sits halfway between the mid codes of two bands, where the choice
# of the nearer band is a tie. The second puts the target on code 64 exactly.

@case
async def band_edge_tie(dut, record):
    params = bands("tt")
    target = params.ratio * params.f_ref
    coarse = int(np.argmin(np.abs(params.table()[:, 64] - target)))
    middle = 0.5 * (params.frequency(coarse, 64) + params.frequency(coarse + 1, 64))
    await start(dut, record, scaled(params, target / middle), seed=4, residual=0.0)


@case
async def band_edge_exact(dut, record):
    await start(dut, record, target_at(bands("tt"), 64), seed=5, residual=0.0)


# ------------------------------------------------------------------ lock codes with a band step of 89 LSB

async def lock_code(dut, record, fine, seed):
    result = await start(dut, record, target_at(bands("b89"), fine), seed=seed, residual=0.0)
    record.figure("placed_fine", fine)
    return result


@case
async def lock_code_20(dut, record):
    await lock_code(dut, record, 20, seed=6)


@case
async def lock_code_40(dut, record):
    await lock_code(dut, record, 40, seed=7)


@case
async def lock_code_64(dut, record):
    await lock_code(dut, record, 64, seed=8)


@case
async def lock_code_90(dut, record):
    await lock_code(dut, record, 90, seed=9)


@case
async def lock_code_108(dut, record):
    await lock_code(dut, record, 108, seed=10)
