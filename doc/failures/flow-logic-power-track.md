# flow: power of the routed logic in TRACK

In TRACK only the filter, the dither sequence, the lock and reference monitors, the input synchronisers and the integrator's mean need a clock in every cycle. Every other register now sits behind an sg13g2_lgcp_1 gate in the style of rtl/clock_gate.sv, and the frequency counter stops with its div_clk counters whenever no count is wanted. Of the 1,608 flops, 124 still see a running clock in the TRACK window of the power step, against 594 of 1,602 before (clock-pin activity listed by /work/run/gating/explore.tcl in /work/run/gating/flow4 and by the same script in /work/run/explore for /work/run/flow0). The routed logic then draws 12.01 mW at the typical corner in place of 19.60 mW (/work/run/gating/flow4 against /work/run/flow0).

## 1 Gates

The gates that this change adds or widens are listed in the following table. Every gate on ref_clk takes the inverted clock, so its enable has the whole cycle up to the falling edge that it passes.

| Gate | Clock | Open when | Registers | Flops |
|---|---|---|---|---|
| control.sequencer_gate | ref_clk | outside steady TRACK, in the first TRACK cycle, from a hop until its step is learned, and while the code is at a rail | state, phase, timer, elapsed, band, rail and quiet counts, hop holdoff and learning, learned flags, every calibration register, the filter controls, coarse and the enables | 494 |
| control.rows[0..62].row_gate | sequencer gate output | the row is written | band-step table rows | 504 |
| control.read_gate | ref_clk | in the cycle after a sequencer, table or register write, and when the fine code changes sides of 64 | looked-up step and the table read-back | 18 |
| control.holdover_gate | ref_clk | the holdover code changes | holdover_fine | 7 |
| control.gain_divider.divide_gate | ref_clk | at a start and while dividing | divider, with the divisor taken at the start | 87 |
| counter.sample_gate | ref_clk | in DCO and BAND (counting) | Johnson and Gray synchronisers and the count | 61 |
| counter.count_gate | div_clk | counting, passed through two div_clk flops | rising and falling Gray counters | 38 |
| reference_monitor.held_gate | div_clk | the loss of the reference is declared | held_fine | 7 |

The sequencer gate replaces the calibration gate, which held 36 registers. The row gates were there before, and now take the sequencer's gated clock, so they see no clock in TRACK between hops. The register block and the gain former keep their gates.

Both gates on div_clk take their enable from div_clk registers only. The counter's enable is counting, a ref_clk register, passed through two div_clk flops. These flops are set while div_rst_n holds the counters in reset, when div_clk stands still, so the counters run from the first edge after each release. The gate passes whole div_clk pulses, and the rising counter takes their leading edges and the falling counter their trailing edges, so a stop drops the same number of edges from both. Counting also runs in DCO, so the count of a part held at manual codes can be read as before.

## 2 Behaviour

Every output takes the same value in every cycle as before. timer and elapsed stand still in TRACK, which reads neither and clears both on every exit. The quiet count is read in TRACK only at the end of a learning window, which counts for at least 63 cycles, so it stands still between hops. Outside TRACK it is read 31 cycles or more after TRACK is left, when it no longer depends on the cycles it did not count. Every entry to BAND holds tspc_div8 and the Gray counters in reset for 64 cycles, which also clears the stopped counters.

Simulation stops if a register behind the sequencer or read gate would change while its gate is closed, if a step is learned while the row clocks are stopped, or if the count moves apart from a free-running copy of the counter while a count is wanted. The logic bench gave 0 failures and the 35 listed misses in /work/run/gating/logic1 (the first gated RTL, before flow1), logic2 (the RTL of flow3) and logic3 (the RTL of flow4), and no logic bench was run on the RTL of flow2, and every figure of its 28 cases equals that of the unchanged RTL in /work/run/gating/logic0_base, the CPU times aside. The reset bench gave 0 unknown outputs.

The fault patch of the falling Gray counter now moves that counter to the leading edge of the gated clock. With it, johnson_wrap fails in /work/run/gating/fault_gray2 through the counter check in simulation. With that check reduced to a message in a scratch copy, the case fails through its own count checks (errors of +8, /work/run/gating/fault_gray3). The learned-sign fault still fails carry_hops_tt (/work/run/gating/fault_learned2).

## 3 Flow runs

Each run is one flow on two threads in /work/run/gating, with the power step of the flow bench (khuren.benches.flow --reuse). The following table gives the figures of every run, power at the typical corner with the TRACK activity and CPU as the sum of the flow's stage logs plus the power step.

| Run | RTL | Tree buffers, spacing | Setup at slow (ns) | Hold at fast (ns) | Violations | Cells | Power (mW) | Sequential | Combinational | Clock | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| /work/run/flow0 | before | buf_2, 4, 8, 100 µm | -1.714 | +0.068 | 0 | 15,576 | 19.60 | 4.67 | 10.74 | 4.19 | 2,066 without the power step |
| flow1 | gated, two counter gates | buf_2, 4, 8, 100 µm | | | | | | | | | 450, stopped in global routing |
| flow2 | gated, two counter gates | buf_2, 4, 100 µm | -1.665 | +0.037 | 4 fanout | 15,557 | 12.79 | 1.34 | 10.20 | 1.25 | 3,209 |
| flow3 | one counter gate, holdover gate | buf_2, 4, 50 µm | -1.660 | +0.023 | 0 | 15,813 | 12.79 | 1.28 | 10.31 | 1.20 | 2,859 |
| flow4 | flow3 with the row gates on the sequencer clock | buf_2, 4, 50 µm | -1.706 | +0.034 | 0 | 15,819 | 12.01 | 1.29 | 10.02 | 0.69 | 3,229 |
| flow5 | as flow4 | buf_2, 4, 8, 50 µm | -1.914 | +0.034 | 0 | 15,458 | 12.49 | 1.30 | 9.96 | 1.23 | 2,737 |
| flow6 | as flow4 | buf_2, 50 µm | -2.012 | -0.005 | 0 | 15,515 | 11.75 | 1.28 | 9.89 | 0.57 | 2,957 |

flow1 stopped when the incremental global route after timing repair reported congestion, although a fresh route of the same database found none. flow2 left two fanout violations at each corner on the div_clk side and in a small H-tree. Both are described in their own notes (flow: incremental global route after timing repair reported congestion, and flow: gated div_clk counter and a small gate without a clock tree).

Every run from flow3 on routes with no route, antenna, slew, capacitance or fanout violation, and keeps the five unconstrained synchroniser inputs of the run before. The worst hold path of flow2 to flow5 is the output regulator_en, at +0.023 to +0.037 ns, where the worst of flow0 was +0.068 ns between two synchroniser flops. In flow4 the worst setup path runs from filter_proportional_off into the filter's fine code, as before.

The routed cells grew by about 240 in flow3 and flow4, although synthesis gives 14,414 cells for the RTL of flow4 against 14,451 before. The growth comes from the repair after global routing, which inserted 418 buffers in flow3 and 533 in flow4 against 274 in flow0. The divisor copy of the sequencer is gone, because the divider takes its divisor at the start.

## 4 Clock tree buffers

With only about 120 free-running sinks left, the tree buffers matter much less than before, but the larger ones still cost power. The tree without sg13g2_buf_8 (flow4) is built almost entirely of sg13g2_buf_4 (575 of 580 tree buffers, most of them behind closed gates) and draws 0.69 mW in the clock network. The same RTL with sg13g2_buf_8 allowed (flow5) ends up with 583 sg13g2_buf_8 of 586 tree buffers, draws 1.23 mW there, and misses setup by 1.914 ns, worst from band into lookup_step across two gated clocks. A tree of sg13g2_buf_2 alone (flow6) draws 0.57 mW, but misses hold at the fast corner by 0.005 ns (count_product into the divider's quotient, across the sequencer and divider gates) and setup at slow by 2.012 ns (filter fine code to its output port). The list of sg13g2_buf_2 and buf_4 is kept, which is the flow of flow4 (flow: tree buffer lists on the gated logic).

Of the 0.69 mW in flow4, the free-running tree behind the root inversion of ref_clk draws 0.38 mW (34 buffers), the div_clk tree 0.07 mW, and the nine gates on free clocks 0.02 mW. The 63 row gates draw nothing in TRACK.

## 5 Open

Of the 10.02 mW of combinational power in flow4, the cones of the filter's fine code and integrator take 9.36 mW (fan-in cones of the routed netlist, /work/run/gating/cones4.py), and the sequencer's cones about 0.5 mW, of which the mean of the integrator takes 0.13 mW. A further cut therefore lies in the filter. Its activity is propagated by OpenSTA from the registers, so that figure is an estimate.

The 124 flops still clocked in TRACK are the filter (43), the dither sequence (18), the lock monitor (18), the reference monitor (11), the input and reset synchronisers with the reference toggle (11, the counter's run flops included), the integrator's mean (20) and three single flops (refresh, the TRACK history of the sequencer gate, and the dither load strobe).

The hold margin fell from +0.068 to +0.034 ns, now at the regulator_en output. The setup paths between registers behind different gates carry the skew of two gated subtrees, as the worst path of flow5 shows. No run was made at other corners or seeds of the activity dump.
