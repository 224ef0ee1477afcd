# ==============================================================================
# harness.py: logic under cocotb closed around the plant
# ==============================================================================
import itertools

import numpy as np
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from khuren.model.plant import Plant

REF_PS = 8000
HALF_PS = REF_PS // 2
WRITE_PS = 1
SLOTS = 32
END_OF_LIST = 0x3FFF
OFFSET_MAX = 0x3FFE

# Fields of the bench's watch vector: name, lowest bit, width.
WATCH = (
    ("coarse", 0, 6), ("fine", 6, 7), ("dither", 13, 3),
    ("regulator_en", 16, 1), ("bias_en", 17, 1), ("dco_en", 18, 1), ("div_rst_n", 19, 1),
    ("locked", 20, 1), ("lost_lock", 21, 1), ("cal_fail", 22, 1), ("reg_rdata", 23, 16),
    ("running", 39, 1), ("johnson_at_release", 40, 4), ("illegal", 44, 16), ("ref_lost", 60, 1),
)
TRACE = ("coarse", "fine", "dither", "dco_en", "div_rst_n", "locked", "lost_lock", "cal_fail",
         "running", "ref_lost", "pgood", "ones", "early", "late", "lag_s", "shifts", "frequency", "en", "temp")


# Every batch of divider edges needs a new sequence number, also across cases
# that share one simulation.
BATCHES = itertools.count(1)

# pgood rises this many cycles after regulator_en, about the regulator's own
# settling from the regulator bench.
PGOOD_CYCLES = 600


class HarnessError(RuntimeError):
    pass


def thermometer(ones):
    return (1 << int(ones)) - 1


def quantize(params, lag):
    """TDC outputs (ones, early, late) of the model's transfer at a lag (s)."""
    ones = int(np.searchsorted(params.tdc_edges, lag, side="right"))
    return ones, bool(lag < params.early_edge), bool(lag > params.late_edge)


def decode(word):
    return {name: (word >> low) & ((1 << width) - 1) for name, low, width in WATCH}


# ------------------------------------------------------------------------------
# Divider events
# ------------------------------------------------------------------------------

def divider_events(plant, t0, t1, offset_s, write_s):
    """Slots of the replay bus for the DCO/2 crossings in [t0, t1) of the plant.

    Phase 4k is a falling 1 GHz edge (output latch), 4k+2 a rising edge (shift),
    and the shift at phase 32k-14 may release the divider, so its first output
    edge falls on divided edge k. Returns the bus value and the shift count.
    """
    times = plant.edge_times(t0, t1, every=2)
    if times.size >= SLOTS:
        raise HarnessError(f"{times.size} divider edges in one reference cycle overflow the bench's {SLOTS} slots")
    first = int(np.ceil(plant.phase_cycles(t0) / 2))
    phases = 2 * (first + np.arange(times.size))
    offsets = np.clip(np.rint((times - offset_s - write_s) * 1e12), 0, OFFSET_MAX).astype(np.uint16)
    falling = phases % 4 == 0
    slots = np.full(SLOTS, 0xFFFF, dtype="<u2")
    slots[:times.size] = offsets | np.where(falling, 1 << 14, np.where(phases % 32 == 18, 1 << 15, 0))
    slots[times.size] = END_OF_LIST
    return int.from_bytes(slots.tobytes(), "little"), offsets[~falling].tolist()


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

class Loop:
    """khuren_logic in the bench, closed around a plant one reference cycle a step.

    Each step runs just after a falling ref_clk edge: it reads the codes the
    logic drove there, advances the plant to the next rising edge, stages the
    TDC outputs and replays the divider edges up to the next falling edge.
    """

    def __init__(self, dut, params, seed, phase_s=0.0, temp=None, div_delay_ps=1000, j_delay_ps=100,
                 stuck_fine=None, noise=(), probes=(), pgood_cycles=PGOOD_CYCLES):
        self.dut = dut
        self.params = params
        self.plant = Plant(params, seed, phase_s, temp, noise=noise)
        self.div_delay_ps = int(div_delay_ps)
        self.j_delay_ps = int(j_delay_ps)
        self.stuck_fine = stuck_fine
        self.pgood_cycles = pgood_cycles
        self.regulator_cycles = 0
        self.pgood = 0
        self.probes = {name: handle for name, handle in probes}
        self.hold_lag_s = None
        self.shift_times_ps = None
        self.origin_ps = None
        self.cycle = 0
        self.shifts = 0
        self.en = 0
        self.rst_n = 0
        self.trace = {name: [] for name in TRACE + ("offset_s",) + tuple(self.probes)}
        self.last = None

    # --------------------------------------------------------------------------
    # Start
    # --------------------------------------------------------------------------

    async def start(self, johnson=0):
        """Align to the next falling edge, with rst_n and en low."""
        dut = self.dut
        dut.rst_n.value = 1
        await Timer(1, "ps")
        dut.rst_n.value = 0
        dut.en.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.div_delay.value = self.div_delay_ps
        dut.j_delay.value = self.j_delay_ps
        dut.tdc_next.value = thermometer(4)
        dut.pgood.value = 0
        dut.ref_run.value = 1
        await self.preset_johnson(johnson)

        now = int(get_sim_time("ps"))
        target = (now // REF_PS + 1) * REF_PS + WRITE_PS
        await Timer(target - now, "ps")
        self.origin_ps = target - WRITE_PS - HALF_PS

    async def preset_johnson(self, state):
        """Force the divider's Johnson state, as leaked nodes would, without using time."""
        self.dut.j_preset.value = state
        self.dut.j_load.value = 1 - int(self.dut.j_load.value)

    def set_inputs(self, rst_n=None, en=None):
        if rst_n is not None:
            self.rst_n = int(rst_n)
            self.dut.rst_n.value = self.rst_n
        if en is not None:
            self.en = int(en)
            self.dut.en.value = self.en

    # --------------------------------------------------------------------------
    # Cycle
    # --------------------------------------------------------------------------

    def read(self):
        value = self.dut.watch.value
        try:
            word = int(value)
        except ValueError as error:
            raise HarnessError(f"unknown bit in the logic outputs at cycle {self.cycle}: {value}") from error
        return decode(word)

    def stop_reference(self):
        """Stop ref_clk after its next falling edge; the DCO and divider run on."""
        self.dut.ref_run.value = 0

    def start_reference(self, jump_s=0.0):
        """Start ref_clk again, its edges moved by jump_s from where they were."""
        self.plant.ref_offset_s += float(jump_s)
        self.dut.ref_run.value = 1

    def _supply(self, outputs):
        # pgood follows regulator_en after pgood_cycles, or never with None
        self.regulator_cycles = self.regulator_cycles + 1 if outputs["regulator_en"] else 0
        pgood = int(self.pgood_cycles is not None and self.regulator_cycles > self.pgood_cycles)
        if pgood != self.pgood:
            self.pgood = pgood
            self.dut.pgood.value = pgood

    def fine_at_dco(self, fine):
        if self.stuck_fine is None:
            return fine
        bit, level = self.stuck_fine
        return (fine | 1 << bit) if level else (fine & ~(1 << bit))

    async def step(self):
        outputs = self.read()
        self._supply(outputs)
        plant = self.plant
        fine = self.fine_at_dco(outputs["fine"])
        switch = plant.cycle_count * plant.period + plant.delay
        ones, early, late = plant.cycle(outputs["coarse"], fine, outputs["dither"])
        if self.hold_lag_s is not None:
            ones, early, late = quantize(self.params, self.hold_lag_s - outputs["dither"] * self.params.dither_step)
        if not (outputs["running"] and outputs["dco_en"]):
            ones, early, late = 0, False, True
        self.dut.tdc_next.value = int(early) << 9 | int(late) << 8 | thermometer(ones)

        if outputs["dco_en"]:
            write_s = (self.cycle * REF_PS + HALF_PS + WRITE_PS) * 1e-12
            bus, shifts = divider_events(plant, switch, switch + plant.period, plant.ref_offset_s, write_s)
            self.dut.event_bus.value = bus
            self.dut.event_seq.value = next(BATCHES) & 0xFFFFFFFF
            self.shifts += len(shifts)
            if self.shift_times_ps is not None:
                write_ps = self.origin_ps + self.cycle * REF_PS + HALF_PS + WRITE_PS
                self.shift_times_ps.extend(write_ps + offset for offset in shifts)

        record = self.trace
        for name in ("coarse", "fine", "dither", "dco_en", "div_rst_n", "locked", "lost_lock", "cal_fail", "running",
                     "ref_lost"):
            record[name].append(outputs[name])
        record["pgood"].append(self.pgood)
        record["ones"].append(ones)
        record["early"].append(int(early))
        record["late"].append(int(late))
        record["lag_s"].append(plant.lag_s)
        record["shifts"].append(self.shifts)
        record["frequency"].append(plant.frequency(outputs["coarse"], fine))
        record["offset_s"].append(plant.offset_s)
        for name, handle in self.probes.items():
            record[name].append(handle.value.to_signed() if name.endswith("_signed") else int(handle.value))
        record["en"].append(self.en)
        record["temp"].append(plant.temp if plant.temp is not None else np.nan)
        self.last = outputs
        self.cycle += 1
        await Timer(REF_PS, "ps")
        return outputs

    async def run(self, cycles, until=None):
        """Step up to cycles times, or until until(outputs) holds; cycles run."""
        for count in range(int(cycles)):
            outputs = await self.step()
            if until is not None and until(outputs):
                return count + 1
        return int(cycles)

    # --------------------------------------------------------------------------
    # Registers
    # --------------------------------------------------------------------------

    async def write_register(self, address, data):
        dut = self.dut
        dut.reg_addr.value = address
        dut.reg_wdata.value = data & 0xFFFF
        dut.reg_we.value = 1
        await self.step()
        dut.reg_we.value = 0

    async def read_register(self, address):
        self.dut.reg_addr.value = address
        await self.step()
        await self.step()
        return self.read()["reg_rdata"]

    # --------------------------------------------------------------------------
    # Trace
    # --------------------------------------------------------------------------

    def fall_ps(self, cycle):
        """Bench time of the falling ref_clk edge ahead of step cycle."""
        return self.origin_ps + cycle * REF_PS + HALF_PS

    def arrays(self):
        return {name: np.asarray(values) for name, values in self.trace.items()}
