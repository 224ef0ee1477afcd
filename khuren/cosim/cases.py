# ==============================================================================
# cases.py: shared steps and checks of the logic bench cases
# ==============================================================================
import copy
import functools

import cocotb
import numpy as np

from khuren.model.parameters import Parameters

from .bands import CASES
from .record import Record
from .sequence import HOLD_CYCLES, cold_start_run

# ------------------------------------------------------------------ limits
LOCK_LIMIT = 12500            # 100 us, the lock time limit
SCALE_TOLERANCE = 0.10
BAND_STEP_TOLERANCE = 4.0     # fine LSB
DIVIDER_HOLD = 64             # cycles of divider reset after the DCO starts and on each BAND entry
STATE_BAND = 3


def bands(corner):
    return Parameters.from_json(CASES / f"bands_{corner}.json")


def scaled(params, factor):
    """Parameters with every band frequency multiplied by factor."""
    moved = copy.deepcopy(params)
    moved.band_low = params.band_low * factor
    moved.band_high = params.band_high * factor
    return moved


def target_at(params, fine, coarse=None):
    """Parameters moved so that the target lies at fine in the band nearest 4.0 GHz."""
    target = params.ratio * params.f_ref
    if coarse is None:
        coarse = int(np.argmin(np.abs(params.table()[:, 64] - target)))
    return scaled(params, target / params.frequency(coarse, fine))


def case(function):
    """A cocotb test that records its checks and fails when one fails."""

    @functools.wraps(function)
    async def run(dut):
        record = Record(function.__name__)
        try:
            await function(dut, record)
        except Exception as error:
            record.fail(error)
        passed = record.close()
        failed = [f"{check['label']}: {check['detail']}" for check in record.checks if not check["passed"]]
        assert passed, "; ".join(failed) or "no checks ran"

    return cocotb.test()(run)


def probes(dut):
    return [("state", dut.dut.control.state)]


# ------------------------------------------------------------------ checks

def check_divider_reset(record, loop, en_cycle):
    """div_rst_n low when the DCO starts and for DIVIDER_HOLD cycles after, and on each BAND entry."""
    arrays = loop.arrays()
    dco_en, div_rst_n, state = arrays["dco_en"], arrays["div_rst_n"], arrays["state"]
    starts = np.flatnonzero(np.diff(dco_en[en_cycle - 1:]) == 1) + en_cycle
    held = all(not div_rst_n[start:start + DIVIDER_HOLD].any() for start in starts)
    record.check("divider held in reset for 64 cycles after the DCO starts", starts.size > 0 and held,
                 f"{starts.size} DCO starts")
    entries = np.flatnonzero((state[1:] == STATE_BAND) & (state[:-1] != STATE_BAND)) + 1
    entries = entries[entries >= en_cycle]
    # div_rst_n is registered, so the reset shows one cycle after the state changes
    short = [int(entry) for entry in entries if div_rst_n[entry + 1:entry + 1 + DIVIDER_HOLD - 1].any()]
    record.check("divider held in reset on each BAND entry", entries.size > 0 and not short,
                 f"{entries.size} entries, short at cycles {short}")
    last = loop.read()
    record.check("no illegal Johnson state while the divider runs", last["illegal"] == 0,
                 f"{last['illegal']} illegal states")


def check_start(record, loop, en_cycle, result, limit=LOCK_LIMIT, calibration=True):
    arrays = loop.arrays()
    cycles = result["lock_cycles"]
    record.figure("lock_cycles", cycles)
    record.figure("lock_time_us", result["lock_time_us"])
    for key in ("scale", "true_scale", "band_step", "true_band_step", "coarse", "fine", "attempts", "final_state"):
        record.figure(key, result.get(key))
    record.check(f"locked within {limit} cycles of en", cycles is not None and cycles <= limit,
                 f"lock after {cycles} cycles, state {result['final_state']}")
    record.check("cal_fail low", not result["cal_fail"])
    record.check("ends in TRACK", result["final_state"] == "TRACK", result["final_state"])
    locked_at = np.flatnonzero(arrays["locked"])
    before = arrays["lost_lock"][en_cycle:locked_at[0]] if locked_at.size else arrays["lost_lock"][en_cycle:]
    record.check("lost_lock low during pull-in", not before.any())
    if locked_at.size:
        record.check(f"lock held for {HOLD_CYCLES} cycles", arrays["locked"][-HOLD_CYCLES - 4:-4].all())
    if calibration:
        true_scale = result.get("true_scale")
        if true_scale is None:
            record.check("gain scale s within 10% of 1/g of the plant", False, "the final fine code is at a rail")
        else:
            record.within("gain scale s within 10% of 1/g of the plant", result["scale"],
                          true_scale * (1 - SCALE_TOLERANCE), true_scale * (1 + SCALE_TOLERANCE))
        true_step = result.get("true_band_step")
        if true_step is None:
            record.check("band step B within 4 LSB of the plant", False, "the final fine code is at a rail")
        else:
            record.within("band step B within 4 LSB of the plant", result["band_step"],
                          true_step - BAND_STEP_TOLERANCE, true_step + BAND_STEP_TOLERANCE, " LSB")
    check_divider_reset(record, loop, en_cycle)


async def locked_start(dut, record, corner="tt", seed=1, **options):
    """Cold start that must lock; the loop, en cycle and summary."""
    options.setdefault("probes", probes(dut))
    loop, en_cycle, result = await cold_start_run(dut, bands(corner), seed, LOCK_LIMIT, **options)
    if result["lock_cycles"] is None:
        raise RuntimeError(f"the cold start did not lock within {LOCK_LIMIT} cycles (state {result['final_state']})")
    record.figure("start_lock_cycles", result["lock_cycles"])
    return loop, en_cycle, result
