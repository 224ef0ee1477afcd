* ==============================================================================
* tspc_div8.sp: TSPC Johnson divide-by-eight with retimed output
* ==============================================================================
* Each flop output node bN holds not jN and floats while clk is low. Only the
* restoring inverters drive the j ports and the next flop.

.subckt tspc_div8 clk rst_n out j0 j1 j2 j3 vdd vss

* ------------------------------------------------------------------------------
* Flop 0 with feedback gate
* ------------------------------------------------------------------------------
* d0 = not j3 and (j1 or not j2) and rst_n. The extra terms break the illegal
* cycle within five clocks, and rst_n low flushes zeros in over four clocks.
xp0a   u0a   b3    vdd   vdd sg13_lv_pmos w=1u l=0.13u
+      as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ 2x the 0.5 um NMOS unit, hole mobility
xp0b   u0b   j1    vdd   vdd sg13_lv_pmos w=1u l=0.13u
+      as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ series pair, j1 low and j2 high
xp0c   u0a   b2    u0b   vdd sg13_lv_pmos w=1u l=0.13u
+      as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp0d   u0a   rst_n vdd   vdd sg13_lv_pmos w=1u l=0.13u
+      as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ reset acts only while clk is low
xp0k   x0    clk   u0a   vdd sg13_lv_pmos w=1u l=0.13u
+      as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ next to x0, so x0 is cut off from the gate
xn0a   x0    b3    s0a   vss sg13_lv_nmos w=0.8u l=0.13u
+      as=0.27p ad=0.27p ps=2.28u pd=2.28u          $ three high stack, 1.6x the unit
xn0b   s0a   rst_n s0b   vss sg13_lv_nmos w=0.8u l=0.13u
+      as=0.27p ad=0.27p ps=2.28u pd=2.28u
xn0c   s0b   j1    vss   vss sg13_lv_nmos w=0.8u l=0.13u
+      as=0.27p ad=0.27p ps=2.28u pd=2.28u
xn0d   s0b   b2    vss   vss sg13_lv_nmos w=0.8u l=0.13u
+      as=0.27p ad=0.27p ps=2.28u pd=2.28u
xp0y   y0    clk   vdd   vdd sg13_lv_pmos w=0.6u l=0.13u
+      as=0.2p ad=0.2p ps=1.88u pd=1.88u            $ precharge
xn0y   y0    x0    t0    vss sg13_lv_nmos w=1u l=0.13u
+      as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ fast discharge limits the stage 3 dip
xn0k   t0    clk   vss   vss sg13_lv_nmos w=1u l=0.13u
+      as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp0q   b0    y0    vdd   vdd sg13_lv_pmos w=1u l=0.13u
+      as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn0q   b0    clk   v0    vss sg13_lv_nmos w=0.5u l=0.13u
+      as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ weak pull-down keeps the rising-edge dip small
xn0r   v0    y0    vss   vss sg13_lv_nmos w=0.5u l=0.13u
+      as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp0i   j0    b0    vdd   vdd sg13_lv_pmos w=1u l=0.13u
+      as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ j port, next flop and the logic
xn0i   j0    b0    vss   vss sg13_lv_nmos w=0.5u l=0.13u
+      as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* Flops 1 to 3
* ------------------------------------------------------------------------------
xf1    clk   j0    b1    j1    vdd   vss tspc_div8_flop
xf2    clk   j1    b2    j2    vdd   vss tspc_div8_flop
xf3    clk   j2    b3    j3    vdd   vss tspc_div8_flop

* ------------------------------------------------------------------------------
* Output latch
* ------------------------------------------------------------------------------
* A single-phase latch, open while clk is low, takes j3 half a clock after it
* settles, so every out edge follows a falling clk edge.
xp5a   u5    j3    vdd   vdd sg13_lv_pmos w=1u l=0.13u
+      as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp5k   x5    clk   u5    vdd sg13_lv_pmos w=1u l=0.13u
+      as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn5a   x5    j3    vss   vss sg13_lv_nmos w=0.5u l=0.13u
+      as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp5b   u6    x5    vdd   vdd sg13_lv_pmos w=2u l=0.13u
+      as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ drives the output inverter
xp5l   q5    clk   u6    vdd sg13_lv_pmos w=2u l=0.13u
+      as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn5b   q5    x5    vss   vss sg13_lv_nmos w=1u l=0.13u
+      as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp5i   out   q5    vdd   vdd sg13_lv_pmos w=4u l=0.13u
+      as=1.36p ad=1.36p ps=8.68u pd=8.68u          $ 20 fF TDC input and the logic
xn5i   out   q5    vss   vss sg13_lv_nmos w=2u l=0.13u
+      as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
xwclk  clk   vss cparasitic c=6f
xwout  out   vss cparasitic c=4f

.ends tspc_div8

* ==============================================================================
* Flop with restoring inverter
* ==============================================================================
* Sizes match flop 0 without its feedback gate.
.subckt tspc_div8_flop clk d bar q vdd vss
xpa    u     d     vdd   vdd sg13_lv_pmos w=1u l=0.13u
+      as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ 2x the NMOS unit
xpk    x     clk   u     vdd sg13_lv_pmos w=1u l=0.13u
+      as=0.34p ad=0.34p ps=2.68u pd=2.68u
xna    x     d     vss   vss sg13_lv_nmos w=0.5u l=0.13u
+      as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ unit NMOS
xpy    y     clk   vdd   vdd sg13_lv_pmos w=0.6u l=0.13u
+      as=0.2p ad=0.2p ps=1.88u pd=1.88u            $ precharge, 0.5 ns available
xny    y     x     t     vss sg13_lv_nmos w=1u l=0.13u
+      as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ fast discharge limits the stage 3 dip
xnk    t     clk   vss   vss sg13_lv_nmos w=1u l=0.13u
+      as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpq    bar   y     vdd   vdd sg13_lv_pmos w=1u l=0.13u
+      as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnq    bar   clk   v     vss sg13_lv_nmos w=0.5u l=0.13u
+      as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ weak pull-down keeps the dip small
xnr    v     y     vss   vss sg13_lv_nmos w=0.5u l=0.13u
+      as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpi    q     bar   vdd   vdd sg13_lv_pmos w=1u l=0.13u
+      as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ j port, next flop and 5 fF of logic
xni    q     bar   vss   vss sg13_lv_nmos w=0.5u l=0.13u
+      as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends tspc_div8_flop
