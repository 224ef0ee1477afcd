# flow: attempts at timing, cells and power of the routed logic

The logic is run through the stock OpenROAD flow by the flow bench. The specification asks for setup slack of at least 0 ns at slow with a 5% derate, hold slack of at least 0 ns at fast, no route violation and at most 2.4 mW at the typical Liberty corner. The architecture adds at most 8,000 routed cells and 15 CPU-minutes for the bench. Each attempt below is one flow run on two threads (attempt 2 on one), in build/run/flowhelper for the first two, build/run/flow3/flow1 and flow2 for the third and /work/run/flowcpu/run1 to run3 for the fourth.

The figures of the attempts are listed in the following table.

| Attempt | Setup at slow (ns) | Hold at fast (ns) | Cells | Power (mW) | CPU (s) | State |
|---|---|---|---|---|---|---|
| 1 | -6.608 | +0.103 | 18,992 | 34.31 | 6,040 | finished, 2 limit violations |
| 2 | -2.006 (after global route repair) | | 15,277 after synthesis | | | stopped in detailed route |
| 3 | -2.440 | +0.083 | 15,752 | 20.15 | 4,132 | finished, setup, cells, power and CPU missed |
| 3, read-back registered | -1.514 | +0.068 | 15,668 | 22.65 | 4,102 | finished, setup, cells, power and CPU missed |
| 4, no repair before global routing | -1.437 | +0.069 | 15,463 | 20.04 | 3,219 | finished, setup, cells, power and CPU missed |
| 4, two free sites between cells | -1.681 | +0.070 | 15,602 | 20.45 | 2,800 | finished, setup worse, not kept |
| 4, one free site between cells | -1.500 | +0.068 | 15,633 | 20.29 | 2,938 | finished, setup, cells, power and CPU missed |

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

## 4 Attempt 4: CPU time of the flow

The RTL is that of the second run of attempt 3, unchanged, and only the flow settings differ. The clean-clone run of cf03500 took 3,322 CPU-s, and its logs show where the time went. The following table gives the CPU time of its steps.

| Step | CPU (s) | Largest parts (CPU-s) |
|---|---|---|
| Synthesis to detailed placement | 107 | global placement 25 |
| Clock tree (4_1_cts) | 498 | timing repair 461 |
| Global route (5_1_grt) | 356 | pin access 199, timing repair 88 |
| Detailed route (5_2_route) | 2,202 | first pass 1,518 (pin access 163, iterations 518, 456, 371 and 170), antenna pass 483 (pin access 156) |
| Finish, reports and power | 159 | power 54 |

Four causes were found in these logs and in separate runs on the routed block of cf03500 (/work/run/flowcpu/exp).

1. The repair after the tree works on placement parasitics. It took the worst slack from -4.345 to -1.678 ns, but the global-route estimate of the same block read -4.477 ns before its own repair, which then ended at -2.454 ns. About three quarters of the 1,274 moves of the first repair came after its worst slack had stopped at -1.68 ns on the filter endpoints, which no repair meets. Without the first repair (run 1 below) the global-route estimate starts at -5.640 ns and its repair ends at -2.412 ns.
2. Pin access runs three times (global route, detailed route and the antenna pass), and 90% of each run goes to the step that solves every cluster of abutting cells together (8,252 clusters). With one free site between cells the same block took 48 s in place of 147 s, and with two free sites 19 s.
3. The detailed router starts from about 3,100 violations. Of these, 77% are Metal2 spacing and shorts at the pin height in the middle of the rows, most of them in cells with many pins (a22oi, a221oi and nor4 have one for every 3 to 5 cells, inv_1 one for every 50). 31% lie within 0.5 µm of an abutment, which covers 13% of the cell length. Global routing is not congested (Metal2 at 53% of its derated capacity, Metal5 at 3%), so the count is set by pin access rather than by the 45% utilisation or the density of 0.60. Free sites between the cells leave it at 3,157, and via-in-pin on Metal1 leaves some nand4_1 pins without an access point.
4. After routing, two to four nets exceed the cumulative antenna ratio of Metal3 to Metal5, for example net798 at 205 against 200 where the global-route estimate gave 92. All are long nets into a single buf_1 or buf_2 input, a fanout buffer or an output buffer placed about 270 µm from its driver. The flow then inserts diodes and routes again, which costs 380 to 480 CPU-s with its own pin access. The global-route antenna repair finds none of these nets even with a ratio margin of 60%.

A single thread for detailed routing gives no saving (7:19 against 6:59 CPU for the first iteration on the same block).

Three flow runs were made in /work/run/flowcpu/run1 to run3, all on two threads. Run 1 drops the repair after the tree (post_cts.tcl only reads the SDC again), so timing is repaired once, after global routing. Run 2 adds one site of padding on each side of every cell in detailed placement (CELL_PAD_IN_SITES_DETAIL_PLACEMENT), which leaves two free sites between neighbours. Run 3 replaces it with one site on the right side only (padding.tcl). The figures of the three runs are compared with cf03500 in the following table.

| Run | Setup at slow (ns) | Failing endpoints | Hold at fast (ns) | Violations | Cells | Power (mW) | Wire (mm) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| cf03500 | -1.514 | 27 | +0.068 | 0 | 15,668 | 22.65 | 513.0 | 3,322 |
| Run 1 | -1.437 | 28 | +0.069 | 0 | 15,463 | 20.04 | 508.5 | 3,219 |
| Run 2 | -1.681 | 29 | +0.070 | 0 | 15,602 | 20.45 | 534.4 | 2,800 |
| Run 3 | -1.500 | 27 | +0.068 | 0 | 15,633 | 20.29 | 520.9 | 2,938 |

The CPU time of each step is given in the following table. The first detailed-route iteration of the same block took 6:59 CPU at a light load, 8:38 in cf03500 and 8:24 to 9:46 in these runs, while other work kept the load average of the 8 cores between 6 and 18. Every CPU figure here therefore reads 20 to 40% above a run at a light load, and the runs compare only roughly.

| Step | cf03500 | Run 1 | Run 2 | Run 3 |
|---|---|---|---|---|
| Synthesis to detailed placement | 107 | 134 | 125 | 120 |
| Clock tree | 498 | 32 | 34 | 44 |
| Global route | 356 | 381 | 324 | 302 |
| Detailed route | 2,202 | 2,474 | 2,119 | 2,256 |
| Finish, reports and power | 159 | 198 | 198 | 216 |

Run 1 keeps every figure of cf03500 or betters it, except that reg_rdata[12] now fails by 0.02 ns beside the 27 filter endpoints. The 466 CPU-s of the repair after the tree are saved, and the repair after global routing takes 173 s in place of 88 s. Run 2 saves 143 s in each pin access, but its repair after global routing took 308 s and ended with 85 failing endpoints in place of 41, and setup at slow is 0.17 ns worse, so two free sites are not kept. Run 3 keeps every figure of cf03500 or betters it, with the same 27 filter endpoints failing, and it is the flow of this attempt. Its pin access took 31 s in global routing and 17 s in detailed routing in place of 157 and 176 s in run 1, and its repair after global routing ended with 42 failing endpoints. No net exceeded an antenna ratio after its routing, so it had no antenna pass, which is chance and not a result of the padding. Its detailed-route iterations took more CPU than those of run 1 at similar violation counts (36:38 against 27:40 for the first pass), most likely because the load had fallen and both threads ran at once, so the CPU figures of these runs compare only roughly.

## 5 Open

The RTL of the second run of attempt 3 went through the sign-off run of `.ci/run` on a clean clone of cf03500, whose flow bench on two threads gave the same setup, hold, violations, cells and power as build/run/flow3/flow2 in 3,322 CPU-s. logic_route and logic_hold are met there, and every run of attempt 4 gives the same hold margin and no violation. Setup, cells, power and the CPU time of the bench are unmet. The filter needs about 1.5 ns more in its code cycle, and its worst paths start at the controls hold and proportional_off, which reach every partial product. The sequencer's failure and state decisions drive hundreds of register selects, which the flow buffers slowly, so registering or duplicating them would cut the repair effort and its CPU time.

Run 3 still took 2,938 CPU-s, three quarters of them in detailed routing. Its time follows the size of the block, and in a synthesis of each module on its own (/work/run/flowcpu/synth) the sequencer maps to 8,448 of about 12,600 generic cells and holds 1,129 of the 1,602 flops, 504 of them in the band-step table. Reaching 8,000 cells, and the CPU budget with them, still needs the calibration arithmetic shared over one adder. The antenna pass after routing, which runs 1 and 2 needed, would go away if the long nets into a single buffer input were shortened or given a diode before routing. The power figure needs the table rows' activity from the dump.
