# flow: switching activity of the PI filter

The PI filter forms Kp e and Ki e from two tables of gain multiples in place of two multipliers. The sample register holds e + 40 in eighths of a TDC step (0 to 80, the flags giving 0 and 80), whose upper four bits are a row of 0 to 10 and whose lower three bits are a column of 0 to 7, so that

    Kp e = 8 Kp row + Kp column - 40 Kp

and the same holds for Ki. The multiples 0 to 10 of kp and ki take four adders each (3, 5, 7 and 9 times, the others are shifts). kp and ki change only after NORM or a register write, so these adders hold still in TRACK. Each product is then two table entries, selected by the row and the column, and hold and proportional_off take a product out by selecting row 5 and column 0, an error of zero. -40 Kp is part of the constant term of the proportional code, with 64.5 and the offset. -40 Ki enters the integrator sum as the inverse of 40 Ki, with the one that completes it in a free low bit of the integrator term. Every switching term is positive, so no sign extension follows the sign of the error. In TRACK the error moves between -8 and +7 eighths, the row between 4 and 5, and only the lowest row bit and the column switch.

The proportional code, 64.5 + offset + Kp e, is one carry-save row and a 24-bit adder. The integrator sum, I + step + Ki e + 1/2, is a carry-save tree of three rows whose first row adds the terms that hold still in TRACK. Its pair gives the integrator through a 23-bit adder, and the free code through a 25-bit adder together with the proportional code. The carry out of the ten dropped bits is formed once for both. The codes at the two integrator limits are the proportional code plus a constant. Saturation, clamp, ports and the loop delay of 1.5 reference cycles are unchanged.

## 1 Filter alone

The filter was synthesised alone by the flow's own synthesis step (slang, ABC area script, slow Liberty) and timed by OpenSTA at slow with the 5% derate and the 8 ns period, without wires. The controls and gains arrive at the falling edge and q, early and late 1.2 ns after the rising edge. The power is OpenSTA's at typical, with the ports and registers annotated from a TRACK dump of each RTL (2,000 cycles at tt, seed 1, as in the flow bench). Each form is listed in the following table, with its run folder under /work/run/filter/quick.

| Form | Run | Cells | Register to register (ns) | From hold or proportional_off (ns) | From q, early or late (ns) | Combinational (mW) | Sequential (mW) |
|---|---|---|---|---|---|---|---|
| Multipliers, as before | base0 | 3,121 | +0.079 | +0.325 | +0.656 | 7.40 | 0.54 |
| Table products summed on their own | synA1 | 3,813 | -0.120 | -0.038 | +0.652 | 5.40 | 0.52 |
| Table entries in four separate sums | synA2 | 4,151 | +0.710 | +1.011 | +0.600 | 4.82 | 0.46 |
| One carry-save integrator tree, inverted entries | synB1 | 3,636 | +0.413 | +0.935 | +0.653 | 4.31 | 0.47 |
| Rows biased by 5 after the register | synB2 | 4,605 | +1.013 | +1.504 | +0.625 | 3.79 | 0.49 |
| e + 40 registered | synB3 | 4,610 | +1.101 | +1.454 | +0.571 | 2.52 | 0.45 |
| One code adder after the saturation | synB4b | 4,089 | -0.823 | -0.490 | +0.588 | 2.17 | 0.48 |
| Free code in series with the integrator sum | synC2 | 4,190 | +0.542 | +0.843 | +0.588 | 2.28 | 0.46 |
| Form kept | synC3 | 4,408 | +1.226 | +1.543 | +0.571 | 2.38 | 0.47 |

The first five rows use the dump of the previous RTL (act0), whose sample register holds the same value. The kept form takes 68% less combinational power than the multipliers, with 1.15 ns more register-to-register slack and 1.22 ns more from the controls. Its worst path is now the TDC input (q to the sample register), whose slack is 0.085 ns smaller than before because of the one added to the count. The largest density in the netlist fell from 48 to 11 transitions a cycle, and the sum over all cells from 6,292 to 2,134. Slack moves by 0.2 to 0.4 ns between netlists that differ only slightly (synC1 writes the rounding carry as a sum and gives +0.795 ns with the same logic as synC3), so the rows compare to that accuracy.

## 2 Routed logic

The kept form was run through the whole flow on two threads and its power step with the flow bench (`--reuse`). Its figures are compared with those of the previous RTL in the following table (before: /work/run/flow0, after: /work/run/filter/flow1).

| Figure | Before | After |
|---|---|---|
| Setup slack at slow, 5% derate (ns) | -1.714 | -0.772 |
| Failing setup endpoints | 63 | 27 |
| Total negative slack (ns) | -68.3 | -16.6 |
| Worst path | filter_proportional_off to fine[4] | sample[3] to fine[6] |
| Slack from q, early and late (ns) | +0.247 | +0.049 |
| Hold slack at fast, 5% derate (ns) | +0.068 | +0.077 |
| Route, antenna, slew and capacitance violations | 0 | 0 |
| Cells | 15,576 | 17,399 |
| Power at 1.2 V, 25 °C, TRACK activity (mW) | 19.60 | 13.99 |
| Sequential (mW) | 4.67 | 4.61 |
| Combinational (mW) | 10.74 | 5.06 |
| Clock (mW) | 4.19 | 4.33 |
| Wall time of the flow (s) | 1,248 | 1,958 |

Before, 27 of the failing endpoints were in the filter, 15 were reg_rdata, 8 the sequencer's lookup_step, 7 the output fine and 6 others. After, only the filter's 7 fine and 20 integral endpoints fail. The TDC input path keeps 49 ps, against 247 ps before.

The fan-in cones of the filter's fine and integral registers are split in the following table, from the per-instance power of each routed netlist with its own TRACK dump (/work/run/explore for the run before, /work/run/filter/sta for the run after). A still cell draws no dynamic power in the TRACK window.

| Cones of fine and integral | Before | After |
|---|---|---|
| Cells | 3,161 | 4,825 |
| Still in TRACK | 838 | 2,864 |
| Switching | 2,323 | 1,961 |
| Dynamic power (mW) | 9.74 | 3.99 |

The extra cells are the gain tables, which hold still in TRACK. The switching cells fell by 16%, and their activity fell further, because the densities that OpenSTA propagates no longer pass through partial-product trees. The die grew with the cell count (504,988 against 477,916 µm² at the same utilisation), which accounts for most of the 0.14 mW of added clock power. Wall time is not comparable between the two runs, because the load of the machine differed.

## 3 Verification

The equivalence test of the filter against the direct form passes (200,000 cycles). The same bench run for 400,000 cycles with five other seeds, and for 200,000 cycles with DitherSign set to -1 in a copy of the package, found no mismatch. test_model_rtl.py and test_cosim_harness.py pass, and build_cosim.sh builds both d_cosim libraries. The logic bench gives 28 cases, 0 failures and the 35 listed misses (/work/run/filter/logic1), and every case figure but CPU time equals that of the previous RTL (/work/run/filter/logic0_base). Every signal of the flow bench's TRACK dump outside the filter, the filter's ports included, has the same density and duty as before (/work/run/filter/flow1/activity against /work/run/flow0/activity).

A formal proof of equivalence with the previous filter was tried and not obtained, as described in "logic: formal equivalence of the PI filter did not finish".

## 4 Open

Setup is still missed by 0.772 ns on the filter's 27 endpoints. The worst path spends 1.5 ns in the buffer tree of the row bit that selects every table entry and 4.3 ns in the integrator's carry chain, which ABC maps as a ripple. Registering a copy of the row for each table would cut the fanout, and the carry chains would need kept group carries, at more cells. The cells rose by 1,823 against a budget of 8,000 that was already missed. The TDC input path has 49 ps of slack, so a run that places the popcount less well can fail it. The loop bench with the transistor blocks and the sign-off run were not run on this RTL.
