# ==============================================================================
# test_track.py: dither, temperature, loss of lock and loop gains in TRACK
# ==============================================================================
import numpy as np

from khuren.cosim import measure
from khuren.cosim.cases import LOCK_LIMIT, bands, case, locked_start, probes
from khuren.cosim.sequence import ALPHA, RHO, STATUS, temperature_ramp_run

# ------------------------------------------------------------------ dither removal
# The TDC sees a divided edge held at a fixed lag while the dither runs. The
# mean of e over the run must equal that lag for every lag.

DITHER_LAGS = (-0.30, 0.20, 0.45, -0.05)      # TDC steps
DITHER_CYCLES = 512
DITHER_TOLERANCE = 0.1                        # TDC steps


@case
async def dither_mean(dut, record):
    loop, _, _ = await locked_start(dut, record, probes=probes(dut) + [("error_signed", dut.dut.filter.error)])
    step = float(np.mean(np.diff(loop.params.tdc_edges)))
    centre = 0.5 * (loop.params.tdc_edges[3] + loop.params.tdc_edges[4])
    worst = 0.0
    for lag in DITHER_LAGS:
        loop.hold_lag_s = centre + lag * step
        first = loop.cycle + 2
        await loop.run(DITHER_CYCLES)
        arrays = loop.arrays()
        errors = arrays["error_signed"][first:] / 8
        # e at an edge uses the dither driven one edge earlier
        dither = arrays["dither"][first - 1:-1]
        mean, _ = measure.dither_means(errors, dither)
        record.figure(f"mean_e_at_{lag:+.2f}", mean)
        record.within(f"mean of e with the edge held at {lag:+.2f} steps", mean,
                      lag - DITHER_TOLERANCE, lag + DITHER_TOLERANCE, " steps")
        worst = max(worst, abs(mean - lag))
    loop.hold_lag_s = None
    record.figure("worst_mean_error_steps", worst)


# ------------------------------------------------------------------ temperature ramp

RAMP_CYCLES = 25000


@case
async def temperature_ramp(dut, record):
    loop, result = await temperature_ramp_run(dut, bands("tt"), 11, -40.0, 125.0, RAMP_CYCLES, LOCK_LIMIT,
                                              probes=probes(dut))
    start = result["start"]
    record.check("locked at -40 C within the lock limit", start["lock_cycles"] is not None,
                 f"state {start['final_state']}")
    for key in ("hops", "coarse_span", "fine_span", "worst_lag_ps", "unlocked_cycles"):
        record.figure(key, result.get(key))
    record.check("locked held through the ramp", result["held_lock"], f"{result.get('unlocked_cycles')} cycles unlocked")
    record.check("lost_lock low through the ramp", not result["lost_lock_seen"])
    record.check("cal_fail low through the ramp", not result["cal_fail"])
    record.check("at least one band hop", result["hops"] >= 1, f"{result['hops']} hops")


# ------------------------------------------------------------------ loss of lock and recovery

JUMP_S = 3e-9
LOSS_LIMIT = 16


@case
async def loss_of_lock(dut, record):
    loop, _, _ = await locked_start(dut, record, seed=12)
    jump = loop.cycle
    loop.plant.ref_offset_s += JUMP_S
    await loop.run(LOCK_LIMIT, until=lambda outputs: outputs["lost_lock"] == 1)
    lost = loop.cycle - jump
    record.figure("loss_cycles", lost)
    record.check(f"lost_lock within {LOSS_LIMIT} cycles of a 3 ns reference jump", lost <= LOSS_LIMIT, f"{lost} cycles")
    record.check("locked low with lost_lock", loop.last["locked"] == 0)

    await loop.run(LOCK_LIMIT, until=lambda outputs: outputs["locked"] == 1)
    relock = loop.cycle - jump
    record.figure("relock_cycles", relock)
    record.check(f"locked again within {LOCK_LIMIT} cycles", loop.last["locked"] == 1, f"{relock} cycles")
    record.check("lost_lock held until cleared", loop.last["lost_lock"] == 1)
    await loop.write_register(STATUS, 1 << 5)
    await loop.run(2)
    record.check("lost_lock cleared by a STATUS write", loop.last["lost_lock"] == 0)


# ------------------------------------------------------------------ loop gains
# Reference steps of 40 ps alternate in sign every 512 cycles. The averaged
# response of the divided edge is fitted with a type-2 loop. Its bandwidth is
# compared with the one the written gains give with the measured s and the
# plant's own gain.

STEP_S = 40e-12
STEP_EVERY = 512
STEPS = 8
BEFORE = 64
AFTER = 400
BANDWIDTH_TOLERANCE = 0.30
RATIO_TOLERANCE = 0.20


def model_fit(kp, ki, gain, period):
    """Second-order fit to the sampled model's step response with the same gains and loop delay."""
    from khuren import loop_gain

    position = loop_gain.step_response(kp, ki, gain, cycles=AFTER)
    fit = measure.step_fit(position[1:AFTER + 1], period)
    return fit["bandwidth_hz"], fit["natural_rad"], fit["damping"]


async def step_response(loop):
    steps = {}
    await loop.run(STEP_EVERY)
    for index in range(STEPS):
        size = STEP_S if index % 2 == 0 else -STEP_S
        steps[loop.cycle] = size
        loop.plant.ref_offset_s += size
        await loop.run(STEP_EVERY)
    response = measure.mean_step_response(loop.arrays()["offset_s"], steps, BEFORE, AFTER)
    return measure.step_fit(response, 1 / loop.params.f_ref)


@case
async def loop_gains(dut, record):
    loop, _, result = await locked_start(dut, record, seed=13)
    gain = measure.true_gain(loop.params, result["coarse"], result["fine"])
    period = 1 / loop.params.f_ref
    alpha, rho = await loop.read_register(ALPHA), await loop.read_register(RHO)
    fits = {}
    for name, alpha_word, rho_word in (("default", alpha, rho), ("alpha_x2", 2 * alpha, rho), ("rho_x4", alpha, 4 * rho)):
        await loop.write_register(ALPHA, alpha_word)
        await loop.write_register(RHO, rho_word)
        fit = await step_response(loop)
        expected = model_fit(alpha_word / 65536 * result["scale"], rho_word / 65536 * result["scale"], gain, period)
        fits[name] = (fit, expected)
        record.figure(f"{name}_bandwidth_mhz", fit["bandwidth_hz"] / 1e6)
        record.figure(f"{name}_expected_mhz", expected[0] / 1e6)
        record.figure(f"{name}_damping", fit["damping"])
    record.check("locked through the gain steps", loop.last["locked"] == 1)

    fit, expected = fits["default"]
    record.within("bandwidth at the default gains against the written gains", fit["bandwidth_hz"] / 1e6,
                  expected[0] / 1e6 * (1 - BANDWIDTH_TOLERANCE), expected[0] / 1e6 * (1 + BANDWIDTH_TOLERANCE), " MHz")
    ratio = fits["alpha_x2"][0]["bandwidth_hz"] / fit["bandwidth_hz"]
    expected_ratio = fits["alpha_x2"][1][0] / expected[0]
    record.within("bandwidth ratio for ALPHA doubled", ratio, expected_ratio * (1 - RATIO_TOLERANCE),
                  expected_ratio * (1 + RATIO_TOLERANCE))
    ratio = fits["rho_x4"][0]["natural_rad"] / fit["natural_rad"]
    expected_ratio = fits["rho_x4"][1][1] / expected[1]
    record.within("natural frequency ratio for RHO times four", ratio, expected_ratio * (1 - RATIO_TOLERANCE),
                  expected_ratio * (1 + RATIO_TOLERANCE))
