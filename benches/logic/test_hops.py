# ==============================================================================
# test_hops.py: band hops across the coarse bank's carries
# ==============================================================================
import numpy as np

from khuren.cosim.cases import LOCK_LIMIT, case, probes, target_at
from khuren.cosim.measure import hop_excursions
from khuren.cosim.sequence import STATUS, cold_start_run
from khuren.model.parameters import Parameters

from khuren.cosim.bands import CASES

# ------------------------------------------------------------------ plan
# The part locks in band c + 2 with its fine code placed FIRST_FINE, nearer
# the middle than in band c + 1, so HOPCAL measures the ordinary boundary
# between c + 1 and c + 2. The temperature then rises until the part has hopped
# to band c, falls until it hops back to c + 1, and rises until it hops to c
# again. The carry between c and c + 1 is crossed first with the HOPCAL step
# and then twice with its own learned step. The drift is the bench's assumed
# -120 kHz/K, at twice the temperature_ramp case's rate, and the
# temperature holds still for HOLD cycles after each ramp, and lost_lock is
# cleared after the first, so the learned hops are judged on their own.

CARRIES = (15, 31, 47)
FIRST_FINE = 76
RATE_K = 2 * 165.0 / 25000    # K a cycle
SWING_K = 60.0                # beyond the crossing, each way
PHASE_LIMIT = 2.0             # TDC steps from the settled phase
SETTLED = 64                  # cycles before a hop that set its phase
WINDOW = 256                  # cycles after a hop that are judged
HOLD = 1024                   # cycles at a still temperature after each ramp
HOPS_UNAVAILABLE = 1 << 7
LOST_LOCK = 1 << 5

# The first hop across a carry uses the HOPCAL step, which the light carries
# of the extracted coarse bank miss by 30 to 50%, so its checks are a listed miss.
FIRST_HOP_MISS = "coarse_carry_first_hop"


def dco_bands(corner):
    return Parameters.from_json(CASES / f"bands_dco_{corner}.json")


async def ramp_until(loop, temp, rate, hops, limit):
    """Ramp the plant temperature by rate a cycle until the coarse code has changed hops times."""
    start = int(loop.read()["coarse"])
    seen = 0
    for _ in range(int(limit)):
        temp += rate
        loop.plant.temp = temp
        outputs = await loop.step()
        if int(outputs["coarse"]) != start:
            seen += 1
            start = int(outputs["coarse"])
            if seen == hops:
                break
    return temp


async def carry_hops(dut, record, corner, seed):
    base = dco_bands(corner)
    step = float(np.mean(np.diff(base.tdc_edges)))
    for carry in CARRIES:
        params = target_at(base, FIRST_FINE, carry + 2)
        loop, en_cycle, result = await cold_start_run(dut, params, seed, LOCK_LIMIT, probes=probes(dut),
                                                      residual=0.0, temp=params.temperature)
        if result["lock_cycles"] is None:
            record.check(f"carry {carry}: locked in band {carry + 1}", False, f"state {result['final_state']}")
            continue
        first = loop.cycle
        temp = params.temperature
        limit = (SWING_K * 3) / RATE_K
        temp = await ramp_until(loop, temp, RATE_K, 2, 2 * limit)
        await loop.run(HOLD)
        first_lost = bool(loop.arrays()["lost_lock"][first:].any())
        await loop.write_register(STATUS, LOST_LOCK)
        cleared = loop.cycle
        for rate, hops in ((-RATE_K, 1), (RATE_K, 1)):
            temp = await ramp_until(loop, temp, rate, hops, 2 * limit)
            await loop.run(HOLD)

        arrays = loop.arrays()
        coarse = arrays["coarse"][first:]
        hops = np.flatnonzero(np.diff(coarse)) + 1
        across = [int(index) for index in hops if {int(coarse[index - 1]), int(coarse[index])} == {carry, carry + 1}]
        record.figure(f"carry_{carry}_lock", f"{result['coarse']}/{result['fine']}")
        record.figure(f"carry_{carry}_bands", "-".join(str(int(coarse[index])) for index in [0, *hops]))
        record.check(f"carry {carry}: three hops across it", len(across) == 3, f"{len(across)} of {hops.size} hops")
        excursions = hop_excursions(arrays["offset_s"][first:], across, SETTLED, WINDOW) / step
        for order, (index, excursion) in enumerate(zip(across, excursions)):
            label, miss = ("HOPCAL step", FIRST_HOP_MISS) if order == 0 else ("learned step", None)
            window = slice(first + index, first + index + WINDOW)
            flags = arrays["early"][window].any() or arrays["late"][window].any()
            record.figure(f"carry_{carry}_hop_{order}_steps", float(excursion))
            record.check(f"carry {carry}: hop {order} ({label}) within {PHASE_LIMIT} TDC steps",
                         excursion <= PHASE_LIMIT, f"{excursion:.2f} TDC steps", miss=miss)
            record.check(f"carry {carry}: hop {order} ({label}) raises no flag", not flags, miss=miss)
        record.check(f"carry {carry}: no lost_lock through hop 0 (HOPCAL step)", not first_lost, miss=FIRST_HOP_MISS)
        record.check(f"carry {carry}: no lost_lock through the learned hops",
                     not arrays["lost_lock"][cleared + 1:].any())
        record.check(f"carry {carry}: no cal_fail", not arrays["cal_fail"][first:].any())
        record.check(f"carry {carry}: locked at the end", loop.last["locked"] == 1)


@case
async def carry_hops_tt(dut, record):
    await carry_hops(dut, record, "tt", seed=31)


@case
async def carry_hops_slow(dut, record):
    await carry_hops(dut, record, "slow", seed=32)


@case
async def carry_hops_fast(dut, record):
    await carry_hops(dut, record, "fast", seed=33)


@case
async def carry_hops_ff_wcs(dut, record):
    await carry_hops(dut, record, "ff_wcs", seed=34)


# ------------------------------------------------------------------ bands apart
# With the fine step at 0.6 of the tt table's, the band step is near 145 LSB,
# more than the fine span: the part must lock in the band it finds, report
# that hops are not available, and raise no cal_fail.

@case
async def bands_apart(dut, record):
    base = Parameters.from_json(CASES / "bands_tt.json")
    narrow = target_at(base, 64)
    middle = 0.5 * (narrow.band_low + narrow.band_high)
    half = 0.3 * (narrow.band_high - narrow.band_low)
    narrow.band_low, narrow.band_high = middle - half, middle + half
    loop, en_cycle, result = await cold_start_run(dut, narrow, 41, LOCK_LIMIT, probes=probes(dut), residual=0.0)
    record.figure("lock_cycles", result["lock_cycles"])
    record.figure("band_step", result["band_step"])
    record.check("locked within the lock limit", result["lock_cycles"] is not None,
                 f"state {result['final_state']}")
    record.check("cal_fail low", not result["cal_fail"])
    status = await loop.read_register(STATUS)
    record.check("hops not available in STATUS", bool(status & HOPS_UNAVAILABLE), f"STATUS {status:#06x}")
    await loop.run(2048)
    arrays = loop.arrays()
    record.check("held lock in its band", bool(arrays["locked"][-2048:].all()))
