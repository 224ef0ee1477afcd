# flow: attempts at timing, cells and power of the routed logic

The logic is run through the stock OpenROAD flow by the flow bench. The specification asks for setup slack of at least 0 ns at slow with a 5% derate, hold slack of at least 0 ns at fast, no route violation and at most 2.4 mW at the typical Liberty corner. The architecture adds at most 8,000 routed cells and 15 CPU-minutes for the bench. Each attempt below is one flow run on two threads (attempt 2 on one), in build/run/flowhelper for the first two and build/run/flow3/flow1 and flow2 for the third.

The figures of the attempts are listed in the following table.

| Attempt | Setup at slow (ns) | Hold at fast (ns) | Cells | Power (mW) | CPU (s) | State |
|---|---|---|---|---|---|---|
| 1 | -6.608 | +0.103 | 18,992 | 34.31 | 6,040 | finished, 2 limit violations |
| 2 | -2.006 (after global route repair) | | 15,277 after synthesis | | | stopped in detailed route |
| 3 | -2.440 | +0.083 | 15,752 | 20.15 | 4,132 | finished, setup, cells, power and CPU missed |
| 3, read-back registered | -1.514 | +0.068 | 15,668 | 22.65 | 4,102 | finished, setup, cells, power and CPU missed |

## 1 Attempt 1: the merged RTL as it stands

The flow did not read rtl/ref_monitor.sv, and pgood and ref_lost had no constraints. ref_monitor.sv was added to the source list, pgood was given a false path because it enters through a two-flop synchroniser, and ref_lost was given the 1.5 ns of valid time of the other status outputs on the rising edge of div_clk. The run then routed with no route or antenna violation and two slew or capacitance violations. Setup was missed by 6.6 ns at slow on 1,002 endpoints, worst from the filter's q_taken to the fine register, through two full multipliers, the integrator saturation and the code clamp in series. The count of 18,992 cells holds about 1,540 clock inverters that the flow's clock-inverter repair cloned next to every falling-edge flop, and 505 tie cells. The power step of this run read a TRACK dump of the RTL of attempt 2, which was already in the tree, so only 67% of the registers took their activity from the dump and 34.3 mW is not a clean figure for this RTL (clock network 9.56, flops 11.44, combinational 13.30 mW). The run took 6,040 CPU-s, four times its budget, most of it in timing repair against the missed setup.

## 2 Attempt 2: carry-save filter and clock gates

The filter now takes its TDC sample as the phase error, formed from q, the flags and the applied dither ahead of the same falling edge, so the code still follows one cycle after the sample and the loop delay stays 1.5 reference cycles. Both products stay in carry-save form, the rounding carry of the increment enters as a carry-in, and the code is formed for the free integrator and for both of its limits at once. A synthesis of the filter alone with the flow's area script gave +1.22 ns of register-to-register slack and +0.65 ns on the input path at slow with the derate and no wires, with 3,298 cells against 2,216 before. The filter matches the direct form over 200,000 cycles.

Every register that holds in TRACK sits behind an sg13g2_lgcp_1 gate (rtl/clock_gate.sv): the calibration registers, the tracking registers between hops, the band-step table with one gate a row below a gate for the whole table, its learned bits, the register block, the gain former and the frequency counter with its div_clk counters. The flow keeps a single inversion of ref_clk at the root of the tree instead of cloning it next to every flop, removes the synthesis buffers before placement and builds the tree without sg13g2_buf_16. After clock-tree synthesis 130 registers remain on the free clock, and global-route repair ended at -2.006 ns, worst at reg_rdata[14], with 44 endpoints failing. Timing repair after the tree ended at -2.10 ns into the sequencer's filter_offset register, so the filter is no longer the worst path. The run was stopped in detailed route when the time set for this work ran out, so it gives no routed slack, power or cell figure.

The first build of the gated RTL did not lock in TRACK, because tracking was registered from the present state on the calibration clock, which had stopped by the cycle in which it should have risen. tracking now runs on the free clock and the calibration gate opens until it has risen. Of the 28 cases of the logic bench, only the nine of its second group (track, divider and failure cases) were run on the fixed RTL, all passing. The start, hop and holdover groups were not run.

## 3 Attempt 3: retimed filter, clock gates and a single root inversion

The filter forms the phase error from q, the flags and the applied dither ahead of the falling edge that samples them, and registers it with the flag (8 bits in place of the 13 of the TDC word and the dither). The following cycle holds only the two products, the sums, the saturation and the clamp. The increment's rounding costs no carry chain of its own, because every other term of the integrator and code sums is a whole number of integrator LSB, so both sums are taken ten bits wider with the full Ki e product and the half in them, and the ten bits are dropped at the end. The code is formed for the free integrator and for both limits at once, and the saturation only selects among them. The loop delay stays 1.5 reference cycles, and the filter matches the direct form over the 200,000 cycles of the equivalence test.

Every register that holds in TRACK sits behind an sg13g2_lgcp_1 gate (rtl/clock_gate.sv). The gate works on the inverted clock, so its enable has the whole cycle, as a register enable has. There is one gate for each of the 63 rows of the band-step table, which also take the ordinary reset, one for the register block (enable reg_we), one for the gain former (open during a pass and in the first idle cycle after it) and one for 36 calibration registers of the sequencer (open unless the sequencer is in TRACK and stays there). A check in simulation stops the run if a calibration register would change while its gate is closed. The flow keeps a single inversion of ref_clk at the root (pre_cts.tcl replaces the stock clock-inverter repair), removes the synthesis buffers before placement, and builds the tree without sg13g2_buf_16.

The following table gives the effect of each change in a quick synthesis (the flow's own synthesis step, OpenSTA at slow with the derate and no wires, reset synchroniser paths excluded), in build/run/flow3/synth0 to synth6.

| Step | Cells | Flops | Worst setup (ns) | Worst path |
|---|---|---|---|---|
| RTL of attempt 1 | 15,310 | 1,597 | -4.755 | filter q_taken to fine |
| Error registered, codes in parallel, Ki split at bit 10 | 16,128 | 1,592 | -0.800 | filter_proportional_off to fine |
| Row gates and row reset | 14,814 | 1,592 | -0.981 | filter_proportional_off to fine |
| Register block and gain former gates | 14,640 | 1,594 | -0.865 | filter_proportional_off to fine |
| Wide sums with the rounding in the final adder | 14,388 | 1,593 | -0.548 | filter_proportional_off to fine |
| Calibration gate | 14,497 | 1,593 | -0.685 | filter_proportional_off to fine |

Three other forms were tried and dropped: radix-4 digits of the error registered before the edge (-1.145 ns), Yosys's booth and arith_tree passes (-0.89 and -0.88 ns), and the speed script of ABC, which on the filter alone gave -1.10 ns against -0.03 ns with 35% more cells. The results of ABC move by about 0.2 ns between netlists that differ only slightly.

The run routed with no route, antenna, slew or capacitance violation, and hold passes at +0.083 ns. Setup is missed by 2.44 ns on 72 endpoints, which are listed in the following table with their worst slack at slow.

| Endpoints | Count | Worst slack (ns) |
|---|---|---|
| reg_rdata, from bandstep_select through the table's read multiplexer | 16 | -2.440 |
| Sequencer lookup_step | 8 | -1.574 |
| Filter fine | 7 | -1.306 |
| Filter integral | 20 | -1.209 |
| Output fine | 7 | -0.841 |
| Sequencer count_product | 5 | -0.789 |
| Register block bandstep_nominal, from the bus ports | 8 | -0.728 |
| div_rst_n | 1 | -0.039 |

The read-back of reg_rdata has half a cycle less 1 ns, which the 63-row multiplexer behind a select of high fanout does not meet. The filter lost about 0.6 ns from synthesis to the routed block. After the clock tree 630 endpoints failed, most of them sequencer paths from the filter's outputs through the failure and next-state logic, whose selects the fanout repair drives through chains of sg13g2_buf_1 of eight loads each. Repair after global routing left 311, and the extracted parasitics of the routed block leave 72.

The design has 15,752 cells. The power step gives 20.15 mW (sequential 4.59, combinational 11.47, clock 4.08). Every gated clock takes its activity from the dump, and all 66 of them are still in the TRACK window. The table rows therefore hold still, but the 504 table flops keep propagated activity because the dump holds no unpacked arrays, so part of the combinational figure comes from activity that the table does not have. The run took 4,132 CPU-s, and detailed routing alone took 1,164 s of wall time on two threads.

The RTL of this run passed the whole logic bench (failures 0, 35 listed misses) in build/run/flow3/logic4.

A second run (build/run/flow3/flow2) registers the read-back of the selected table entry, which then follows a new select or a learned step one cycle late. The bus reads of the logic bench wait two cycles after setting the address, and its RTL passed the whole logic bench in build/run/flow3/logic5 (failures 0, 35 listed misses). Setup is then missed by 1.514 ns on 27 endpoints, all in the filter (20 integral and 7 fine bits, worst from filter_hold), and hold passes at +0.068 ns with no violation of any kind. The power step gives 22.65 mW (sequential 4.67, combinational 13.69, clock 4.30). The difference from the first run lies in the propagated combinational activity, since the dump annotates the same share of registers and nets. The run took 4,102 CPU-s.

## 4 Open

The RTL of the second run of attempt 3 went through the sign-off run of `.ci/run` on a clean clone of cf03500, whose flow bench on two threads gave the same setup, hold, violations, cells and power as build/run/flow3/flow2 in 3,322 CPU-s. logic_route and logic_hold are met there. Setup, cells, power and the CPU time of the bench are unmet. The filter needs about 1.5 ns more in its code cycle, and its worst paths start at the controls hold and proportional_off, which reach every partial product. The sequencer's failure and state decisions drive hundreds of register selects, which the flow buffers slowly, so registering or duplicating them would cut the repair effort and its CPU time. Reaching 8,000 cells still needs the calibration arithmetic shared over one adder, and the power figure needs the table rows' activity from the dump.
