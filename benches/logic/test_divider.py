# ==============================================================================
# test_divider.py: frequency count at the Johnson wrap and divider restart
# ==============================================================================
import numpy as np

from khuren.cosim import measure
from khuren.cosim.cases import LOCK_LIMIT, bands, case, check_divider_reset, locked_start
from khuren.cosim.harness import Loop
from khuren.cosim.sequence import CODES, CTRL, RESET_CYCLES, SETTLE_CYCLES, run_to_lock, read_status

# ------------------------------------------------------------------ count at the Johnson wrap
# Manual codes hold the DCO still while the counter runs. The divider output
# reaches the logic's div_clk the output latch (half a DCO/4 cycle) plus
# DIV_DELAYS after its Johnson edge, and j arrives J_DELAY after the edge.
# The count at a falling ref_clk edge uses j and the Gray counts sampled two
# edges earlier.

DIV_DELAYS = (0, 300, 600, 900, 1100)        # ps, so 0.4 to 1.5 ns from j to div_clk
J_DELAY = 100                                # ps
MANUAL_CODES = ((23, 64), (27, 64))          # tt: about 40 MHz and 2 MHz above the target
COUNT_CYCLES = 1024
COUNT_FROM = 1200                            # cycles after en, past REG, BIAS, DCO and the divider hold
COUNT_TOLERANCE = 1


def count_errors(loop, first):
    counts = loop.arrays()["count"][first:]
    samples = [loop.fall_ps(cycle - 2) for cycle in range(first, loop.cycle)]
    errors = measure.count_errors(counts, loop.shift_times_ps, samples, J_DELAY)
    return measure.worst_count_error(errors, np.zeros_like(errors))


@case
async def johnson_wrap(dut, record):
    params = bands("tt")
    worst = 0.0
    for coarse, fine in MANUAL_CODES:
        for delay in DIV_DELAYS:
            loop = Loop(dut, params, seed=14, phase_s=1e-9, div_delay_ps=delay, j_delay_ps=J_DELAY,
                        probes=[("count", dut.dut.counter.count)])
            loop.shift_times_ps = []
            await loop.start()
            await loop.run(RESET_CYCLES)
            loop.set_inputs(rst_n=1)
            await loop.run(SETTLE_CYCLES)
            await loop.write_register(CODES, coarse << 7 | fine)
            await loop.write_register(CTRL, 0b0011)
            loop.set_inputs(en=1)
            await loop.run(COUNT_FROM + COUNT_CYCLES)
            error, index = count_errors(loop, loop.cycle - COUNT_CYCLES)
            label = f"coarse {coarse}, div_clk {delay + 500 - J_DELAY} ps after j"
            record.check(f"count within {COUNT_TOLERANCE} of the DCO/4 edges, {label}", abs(error) <= COUNT_TOLERANCE,
                         f"worst error {error:+.0f} at sample {index} of {COUNT_CYCLES}")
            worst = max(worst, abs(error))
    record.figure("worst_count_error", worst)


# ------------------------------------------------------------------ en dropped and raised without rst_n
# The divider stops with the DCO and its dynamic nodes leak to the illegal
# state 0100 before en returns.

STOP_CYCLES = 64
ILLEGAL_STATE = 0b0100


@case
async def restart_illegal(dut, record):
    loop, _, _ = await locked_start(dut, record, seed=15)
    loop.set_inputs(en=0)
    await loop.run(STOP_CYCLES)
    record.check("DCO stopped with en low", loop.last["dco_en"] == 0)
    await loop.preset_johnson(ILLEGAL_STATE)

    loop.set_inputs(en=1)
    restart = loop.cycle
    await run_to_lock(loop, LOCK_LIMIT, restart)
    status = await read_status(loop)
    arrays = loop.arrays()
    cycles = measure.lock_cycle(arrays["locked"][restart - 1:], arrays["en"][restart - 1:])
    record.figure("relock_cycles", cycles)
    record.check(f"locked again within {LOCK_LIMIT} cycles of en", cycles is not None and cycles <= LOCK_LIMIT,
                 f"state {status['state']}")
    last = loop.read()
    record.check("Johnson state 0000 when the divider is released", last["johnson_at_release"] == 0,
                 f"{last['johnson_at_release']:04b}")
    check_divider_reset(record, loop, restart)
