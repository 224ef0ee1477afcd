# ==============================================================================
# test_holdover.py: lost reference and late supply
# ==============================================================================
import numpy as np

from khuren.cosim.cases import LOCK_LIMIT, bands, case, locked_start, probes
from khuren.cosim.harness import PGOOD_CYCLES
from khuren.cosim.sequence import STATUS, cold_start_run, state_names

# ------------------------------------------------------------------ limits
STOP_CYCLES = 500
JUMP_STEPS = 3.0              # TDC steps of phase jump at the return
RELOCK_LIMIT = 2500           # 20 us after the return
HOLD_CODE_LIMIT = 2           # fine LSB between the held code and the lock code
PGOOD_LATE = 1000             # cycles beyond the regulator's own settling
REG_LIMIT = 2048              # cycles of REG before cal_fail
REF_LOST = 1 << 10
STATE_BAND = next(code for code, name in state_names().items() if name == "BAND")


def relock_after(arrays, start):
    """Cycles from start to the first rise of locked after it has fallen, or None."""
    locked = arrays["locked"][start:]
    low = np.flatnonzero(locked == 0)
    if not low.size:
        return None
    rises = np.flatnonzero(locked[low[0]:])
    return int(low[0] + rises[0]) if rises.size else None


async def stop_and_return(loop, cycles, jump_s):
    loop.stop_reference()
    await loop.run(cycles)
    loop.start_reference(jump_s)
    return loop.cycle


@case
async def reference_stops(dut, record):
    loop, _, result = await locked_start(dut, record, seed=51)
    await loop.run(512)
    lock_fine = int(np.round(np.mean(loop.arrays()["fine"][-256:])))
    step = float(np.mean(np.diff(loop.params.tdc_edges)))
    stopped = loop.cycle
    back = await stop_and_return(loop, STOP_CYCLES, JUMP_STEPS * step)
    await loop.run(RELOCK_LIMIT + 256)
    arrays = loop.arrays()

    lost = arrays["ref_lost"][stopped:back]
    record.check("ref_lost rises while the reference is away", bool(lost.any()))
    record.check("locked low while the reference is away", not arrays["locked"][stopped + 16:back].any())
    held = arrays["fine"][stopped + 16:back]
    record.figure("held_fine", int(held[-1]))
    record.figure("lock_fine", lock_fine)
    record.check("fine code held still while the reference is away", bool(np.all(held == held[0])))
    record.within("held code at the integrator's mean", int(held[0]), lock_fine - HOLD_CODE_LIMIT,
                  lock_fine + HOLD_CODE_LIMIT, " LSB")
    record.check("coarse code held", bool(np.all(arrays["coarse"][stopped:back] == arrays["coarse"][stopped])))
    relock = relock_after(arrays, back)
    record.figure("relock_cycles", relock)
    record.check(f"relocked within {RELOCK_LIMIT} cycles of the return", relock is not None and relock <= RELOCK_LIMIT,
                 f"after {relock} cycles")
    band_entries = arrays["state"][back:] == STATE_BAND
    record.check("no band search after the return", not band_entries.any())
    record.check("ref_lost low again", arrays["ref_lost"][-1] == 0)
    record.check("cal_fail low", not arrays["cal_fail"][stopped:].any())
    status = await loop.read_register(STATUS)
    record.check("STATUS ref_lost low after the return", not status & REF_LOST, f"STATUS {status:#06x}")


@case
async def reference_stops_in_band(dut, record):
    params = bands("tt")
    loop, en_cycle, _ = await cold_start_run(dut, params, 52, 0, probes=probes(dut))
    await loop.run(LOCK_LIMIT, until=lambda outputs: False if loop.trace["state"][-1] != STATE_BAND else True)
    await loop.run(600)
    stopped = loop.cycle
    record.check("stopped during BAND", loop.trace["state"][-1] == STATE_BAND)
    back = await stop_and_return(loop, STOP_CYCLES, 0.0)
    await loop.run(LOCK_LIMIT, until=lambda outputs: outputs["locked"] == 1 or outputs["cal_fail"] == 1)
    await loop.run(64)
    arrays = loop.arrays()
    record.check("ref_lost rises while the reference is away", bool(arrays["ref_lost"][stopped:back].any()))
    relock = relock_after(arrays, back)
    record.figure("relock_cycles", relock)
    record.check(f"locked within {LOCK_LIMIT} cycles of the return", relock is not None and relock <= LOCK_LIMIT,
                 f"after {relock} cycles")
    record.check("cal_fail low", not arrays["cal_fail"][stopped:].any())


@case
async def pgood_late(dut, record):
    loop, en_cycle, result = await cold_start_run(dut, bands("tt"), 53, LOCK_LIMIT + PGOOD_CYCLES + PGOOD_LATE,
                                                  probes=probes(dut),
                                                  pgood_cycles=PGOOD_CYCLES + PGOOD_LATE)
    arrays = loop.arrays()
    rises = np.flatnonzero(arrays["pgood"][en_cycle:])
    record.check("pgood rose", rises.size > 0)
    if rises.size:
        since = None if result["lock_cycles"] is None else result["lock_cycles"] - int(rises[0])
        record.figure("lock_after_pgood_cycles", since)
        record.check(f"locked within {LOCK_LIMIT} cycles of pgood", since is not None and 0 < since <= LOCK_LIMIT,
                     f"after {since} cycles")
        dco_on = np.flatnonzero(arrays["dco_en"][en_cycle:])
        record.check("DCO enabled only after pgood", dco_on.size > 0 and dco_on[0] > rises[0])
    record.check("cal_fail low", not result["cal_fail"])


@case
async def pgood_never(dut, record):
    loop, en_cycle, result = await cold_start_run(dut, bands("tt"), 54, REG_LIMIT + 64, probes=probes(dut),
                                                  pgood_cycles=None)
    arrays = loop.arrays()
    fails = np.flatnonzero(arrays["cal_fail"][en_cycle:])
    cycles = int(fails[0]) if fails.size else None
    record.figure("cal_fail_cycles", cycles)
    record.check(f"cal_fail within {REG_LIMIT + 8} cycles of en", cycles is not None and cycles <= REG_LIMIT + 8,
                 f"after {cycles} cycles")
    record.check("bias and DCO never enabled", not arrays["dco_en"][en_cycle:].any())
