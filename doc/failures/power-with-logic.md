# power: the routed logic left out of the power row

The specification's power row takes in both supplies at typical, and the logic runs from the 1.2 V supply. The loop bench counted only the deck's vin and vdd sources, where the logic runs in d_cosim and draws nothing, and the flow's power was judged only against the logic's own 2.4 mW budget. At tt the transistor loop drew 52.14 mW and the routed logic 19.60 mW (estimate, typical Liberty corner, TRACK activity), 71.7 mW in all against 60, while sign-off passed the row (clean-clone sign-off run of e34bf8b).

## Cause

The routed logic drew about 20 mW: 594 of 1,602 flops saw a clock in TRACK, the clock tree could use sg13g2_buf_8, and the filter's two multipliers switched with every sample. No figure added it to the transistor loop's power.

## Fix

The loop bench at tt now runs the power step of the flow bench on the routed logic that `make flow` builds ahead of sign-off (the bench fails if that build is missing or older than its sources), and its power_mw is the transistor loop's vin and vdd power plus the routed logic's power. Three attempts then cut the power. Each figure of a single block comes from its own run, named in its note.

| Attempt | Change | Effect |
|---|---|---|
| 1 | out_buffer tail 4.0 to 2.0 mA, pair Nx = 1, rppd loads 200 Ω | about 6.9 mW less from vin (2.1 mA at 3.3 V); output swing 0.728 V pp at tt against its 0.6 V (out_buffer testbench with the tank's common-mode ripple, dco bench) |
| 2 | PI filter products from tables of gain multiples | routed logic 13.99 mW from 19.60 (combinational 10.74 to 5.06 mW), setup -0.772 ns from -1.714 ns (flow run /work/run/filter/flow1) |
| 3 | clock gates on every register that holds in TRACK, tree of sg13g2_buf_2 and buf_4 | 124 of 1,608 flops clocked in TRACK; routed logic 12.01 mW alone (/work/run/gating/flow4) |

Together, attempts 2 and 3 give 6.02 mW for the routed logic (sequential 1.23, combinational 4.06, clock 0.73 mW, clean-clone sign-off run of b610a94). The gated logic with the filter of tables needed one more change in the flow: the incremental global route after timing repair ended in GRT-0116 without overflow, so each incremental route is now a full route (flow: incremental global route after timing repair reported congestion).

## Result

In the clean-clone sign-off run of b610a94 the loop bench at tt reads 51.25 mW: the transistor loop 45.23 mW (vin 44.65, vdd 0.58) and the routed logic 6.02 mW, 8.75 mW below the limit. The transistor loop draws 39.98 and 49.04 mW at slow and fast, where the row sets no limit. The other rows held at every corner where they held before. The lock error reads 3.00, 2.11 and 3.10 ps at tt, slow and fast (3.50, 2.54 and 4.22 before), the model agreement 10.82, 7.08 and 8.37% (6.63, 5.80 and 19.21% before), the fine LSB 139.6, 135.7 and 142.9 kHz (136.7, 136.9 and 138.9 before) and the low end of the range at fast 3.874 GHz against 3.90. The routed logic still misses its own 2.4 mW and its setup slack, and both stay in `signoff/pending`.

On the way, the model bench stopped at slow on the linearity of its ISF kicks (model: linearity pair of the ISF kicks at two phases), and the stock flow stopped at once when CI started it from make -j2 (no rule to make 2_1_floorplan.sdc in the clean-clone run of 8941019). The flow script now removes the calling make's flags and job server from the stock flow's environment, and the flow then ran to the end under make -j2 in /work/main and in both later CI runs.
