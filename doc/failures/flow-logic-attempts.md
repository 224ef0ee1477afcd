# flow: attempts at timing, cells and power of the routed logic

The logic is run through the stock OpenROAD flow by the flow bench. The specification asks for setup slack of at least 0 ns at slow with a 5% derate, hold slack of at least 0 ns at fast, no route violation and at most 2.4 mW at the typical Liberty corner. The architecture adds at most 8,000 routed cells and 15 CPU-minutes for the bench. Each attempt below is one flow run on two threads (attempt 2 on one), in build/run/flowhelper.

The figures of the attempts are listed in the following table.

| Attempt | Setup at slow (ns) | Hold at fast (ns) | Cells | Power (mW) | CPU (s) | State |
|---|---|---|---|---|---|---|
| 1 | -6.608 | +0.103 | 18,992 | 34.31 | 6,040 | finished, 2 limit violations |
| 2 | -2.006 (after global route repair) | | 15,277 after synthesis | | | stopped in detailed route |

## 1 Attempt 1: the merged RTL as it stands

The flow did not read rtl/ref_monitor.sv, and pgood and ref_lost had no constraints. ref_monitor.sv was added to the source list, pgood was given a false path because it enters through a two-flop synchroniser, and ref_lost was given the 1.5 ns of valid time of the other status outputs on the rising edge of div_clk. The run then routed with no route or antenna violation and two slew or capacitance violations. Setup was missed by 6.6 ns at slow on 1,002 endpoints, worst from the filter's q_taken to the fine register, through two full multipliers, the integrator saturation and the code clamp in series. The count of 18,992 cells holds about 1,540 clock inverters that the flow's clock-inverter repair cloned next to every falling-edge flop, and 505 tie cells. The power step of this run read a TRACK dump of the RTL of attempt 2, which was already in the tree, so only 67% of the registers took their activity from the dump and 34.3 mW is not a clean figure for this RTL (clock network 9.56, flops 11.44, combinational 13.30 mW). The run took 6,040 CPU-s, four times its budget, most of it in timing repair against the missed setup.

## 2 Attempt 2: carry-save filter and clock gates

The filter now takes its TDC sample as the phase error, formed from q, the flags and the applied dither ahead of the same falling edge, so the code still follows one cycle after the sample and the loop delay stays 1.5 reference cycles. Both products stay in carry-save form, the rounding carry of the increment enters as a carry-in, and the code is formed for the free integrator and for both of its limits at once. A synthesis of the filter alone with the flow's area script gave +1.22 ns of register-to-register slack and +0.65 ns on the input path at slow with the derate and no wires, with 3,298 cells against 2,216 before. The filter matches the direct form over 200,000 cycles.

Every register that holds in TRACK sits behind an sg13g2_lgcp_1 gate (rtl/clock_gate.sv): the calibration registers, the tracking registers between hops, the band-step table with one gate a row below a gate for the whole table, its learned bits, the register block, the gain former and the frequency counter with its div_clk counters. The flow keeps a single inversion of ref_clk at the root of the tree instead of cloning it next to every flop, removes the synthesis buffers before placement and builds the tree without sg13g2_buf_16. After clock-tree synthesis 130 registers remain on the free clock, and global-route repair ended at -2.006 ns, worst at reg_rdata[14], with 44 endpoints failing. Timing repair after the tree ended at -2.10 ns into the sequencer's filter_offset register, so the filter is no longer the worst path. The run was stopped in detailed route when the time set for this work ran out, so it gives no routed slack, power or cell figure.

The first build of the gated RTL did not lock in TRACK, because tracking was registered from the present state on the calibration clock, which had stopped by the cycle in which it should have risen. tracking now runs on the free clock and the calibration gate opens until it has risen. Of the 28 cases of the logic bench, only the nine of its second group (track, divider and failure cases) were run on the fixed RTL, all passing. The start, hop and holdover groups were not run.

## 3 Open

The RTL of attempt 2 is not part of the logic that is signed off, because only one of the logic bench's three groups was run on it. The signed-off logic is that of attempt 1, with the source list and the constraints of pgood and ref_lost from that attempt.


Setup, cells and power are all unmet. The 505 tie cells come from the reset pins of the table rows, which have no reset, and can be removed by giving the rows the ordinary reset. Reaching 8,000 cells needs the sequencer's calibration arithmetic shared over one adder, which was not attempted.
