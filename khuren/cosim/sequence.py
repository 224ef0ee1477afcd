# ==============================================================================
# sequence.py: cold start and temperature ramp on the logic
# ==============================================================================
import copy

import numpy as np

from khuren.model.constants import package

from . import measure
from .harness import Loop

# ------------------------------------------------------------------ registers
CTRL, ALPHA, RHO, LOCK, CODES, SCALE, STATUS, DITHER, BANDSTEP = range(9)
RESET_CYCLES = 8
SETTLE_CYCLES = 4
HOLD_CYCLES = 256


def state_names():
    return {code: name[len("State"):].upper() for name, code in package().states.items()}


def residual_params(params, fraction):
    """Parameters with every band moved by fraction of the band step near 4.0 GHz."""
    shifted = copy.deepcopy(params)
    coarse = int(np.argmin(np.abs(params.table()[:, 64] - params.ratio * params.f_ref)))
    step = params.band_low[coarse] - params.band_low[min(coarse + 1, 63)]
    factor = 1 + fraction * step / (params.ratio * params.f_ref)
    shifted.band_low = params.band_low * factor
    shifted.band_high = params.band_high * factor
    return shifted


def start_values(params, seed):
    """Random initial lag and band residual of a cold start, from the seed."""
    random = np.random.default_rng(seed)
    phase = float(random.uniform(-0.45, 0.45) / params.f_ref)
    fraction = float(random.uniform(-0.5, 0.5))
    return phase, fraction


async def power_up(loop):
    """Reset with clocks running, release rst_n, then raise en."""
    await loop.start()
    await loop.run(RESET_CYCLES)
    loop.set_inputs(rst_n=1)
    await loop.run(SETTLE_CYCLES)
    loop.set_inputs(en=1)
    return loop.cycle


async def run_to_lock(loop, cycle_limit, en_cycle):
    """Run until locked has held HOLD_CYCLES, cal_fail rises or the limit passes."""
    held = 0
    while loop.cycle - en_cycle < cycle_limit:
        outputs = await loop.step()
        if outputs["cal_fail"]:
            break
        held = held + 1 if outputs["locked"] else 0
        if held >= HOLD_CYCLES:
            break


async def read_status(loop):
    values = {}
    for name, address in (("alpha", ALPHA), ("rho", RHO), ("scale_word", SCALE), ("band_step_word", BANDSTEP),
                          ("status", STATUS), ("codes", CODES)):
        values[name] = await loop.read_register(address)
    status = values["status"]
    values["state"] = state_names().get(status & 0xF, f"code {status & 0xF}")
    values["attempts"] = (status >> 8) & 3
    values["scale"] = values["scale_word"] / 256
    values["band_step"] = values["band_step_word"] >> 8
    return values


def summary(loop, en_cycle, status):
    arrays = loop.arrays()
    en = arrays["en"][en_cycle - 1:]
    locked = arrays["locked"][en_cycle - 1:]
    cycles = measure.lock_cycle(locked, en)
    coarse, fine = int(arrays["coarse"][-1]), int(arrays["fine"][-1])
    result = {
        "lock_cycles": None if cycles is None else cycles - 1,
        "lock_time_us": None if cycles is None else (cycles - 1) / loop.params.f_ref * 1e6,
        "cal_fail": bool(arrays["cal_fail"][-1]),
        "locked": bool(arrays["locked"][-1]),
        "lost_lock_seen": bool(arrays["lost_lock"][en_cycle:].any()),
        "final_state": status["state"],
        "attempts": status["attempts"],
        "scale": status["scale"],
        "band_step": status["band_step"],
        "alpha": status["alpha"] / 65536,
        "rho": status["rho"] / 65536,
        "coarse": coarse,
        "fine": fine,
        "cycles": loop.cycle - en_cycle,
    }
    temp = loop.plant.temp
    if 0 < fine < 127:
        result["true_scale"] = 1 / measure.true_gain(loop.params, coarse, fine, temp=temp)
        direction = -1 if fine >= 64 and coarse > 0 or coarse == 63 else 1
        result["true_band_step"] = abs(measure.true_band_step(loop.params, coarse, fine, direction, temp=temp))
    return result


async def cold_start_run(dut, params, seed, cycle_limit, **options):
    """Cold start from a random lag and band residual; the loop and its summary."""
    phase, fraction = start_values(params, seed)
    phase = options.pop("phase_s", phase)
    fraction = options.pop("residual", fraction)
    loop = Loop(dut, residual_params(params, fraction), seed, phase_s=phase, **options)
    en_cycle = await power_up(loop)
    await run_to_lock(loop, cycle_limit, en_cycle)
    status = await read_status(loop)
    result = summary(loop, en_cycle, status)
    result.update(seed=seed, phase_s=phase, residual=fraction)
    return loop, en_cycle, result


async def temperature_ramp_run(dut, params, seed, t_low=-40.0, t_high=125.0, cycles=25000, cycle_limit=12500,
                               **options):
    """Cold start at t_low, then a linear ramp to t_high over cycles in TRACK."""
    loop, en_cycle, start = await cold_start_run(dut, params, seed, cycle_limit, temp=t_low, **options)
    result = {"start": start, "held_lock": False, "hops": 0, "lost_lock_seen": False, "cal_fail": start["cal_fail"]}
    if start["lock_cycles"] is None:
        return loop, result
    first = loop.cycle
    for index in range(int(cycles)):
        loop.plant.temp = t_low + (t_high - t_low) * (index + 1) / cycles
        await loop.step()
    arrays = loop.arrays()
    coarse = arrays["coarse"][first:]
    result.update(measure.ramp_summary(arrays["locked"][first:], arrays["lost_lock"][first:], coarse))
    result.update(
        cal_fail=bool(arrays["cal_fail"][first:].any()),
        coarse_span=(int(coarse.min()), int(coarse.max())),
        fine_span=(int(arrays["fine"][first:].min()), int(arrays["fine"][first:].max())),
        worst_lag_ps=float(np.abs(arrays["lag_s"][first:]).max() * 1e12),
        cycles=int(cycles),
    )
    return loop, result
