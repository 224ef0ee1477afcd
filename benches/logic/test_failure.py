# ==============================================================================
# test_failure.py: calibration that cannot succeed
# ==============================================================================
import numpy as np

from khuren.cosim.cases import bands, case, probes, scaled, target_at
from khuren.cosim.sequence import cold_start_run

# ------------------------------------------------------------------ limits
# No band reaches the target: REG, BIAS and DCO take 1024 cycles and the band
# search 64 + 6 x 272 + 16 + 512 = 2224, so cal_fail must rise by 4096.
# A stuck fine bit: three attempts of at most 3 x 4096 cycles in ACQUIRE, NORM
# and HOPCAL each, with their band searches, must end by 45000.
OUTSIDE_LIMIT = 4096
STUCK_LIMIT = 45000
HELD_CYCLES = 256


async def failing_start(dut, record, params, limit, seed, **options):
    loop, en_cycle, result = await cold_start_run(dut, params, seed, limit, probes=probes(dut), residual=0.0,
                                                  **options)
    arrays = loop.arrays()
    fails = np.flatnonzero(arrays["cal_fail"][en_cycle:])
    cycles = int(fails[0]) if fails.size else None
    record.figure("cal_fail_cycles", cycles)
    record.figure("attempts", result["attempts"])
    record.check(f"cal_fail within {limit} cycles of en", cycles is not None and cycles <= limit,
                 f"after {cycles} cycles, state {result['final_state']}")
    record.check("locked never high", not arrays["locked"][en_cycle:].any())
    if fails.size:
        await loop.run(HELD_CYCLES)
        arrays = loop.arrays()
        held = arrays["coarse"][-HELD_CYCLES:], arrays["fine"][-HELD_CYCLES:]
        record.check("codes held after cal_fail", all(np.all(codes == codes[0]) for codes in held))
        record.check("cal_fail stays high", arrays["cal_fail"][-HELD_CYCLES:].all())


@case
async def cal_fail_above(dut, record):
    await failing_start(dut, record, scaled(bands("tt"), 1.2), OUTSIDE_LIMIT, seed=16)


@case
async def cal_fail_below(dut, record):
    await failing_start(dut, record, scaled(bands("tt"), 0.85), OUTSIDE_LIMIT, seed=17)


# The target is placed at fine code 75 with the fine MSB stuck low, so it lies
# in the gap between code 63 of its band and code 0 of the next faster band.
@case
async def cal_fail_stuck_bit(dut, record):
    await failing_start(dut, record, target_at(bands("tt"), 75), STUCK_LIMIT, seed=18, stuck_fine=(6, 0))
