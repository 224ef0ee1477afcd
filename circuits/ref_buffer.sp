* ==============================================================================
* ref_buffer.sp: reference clock buffer to ref_clk
* ==============================================================================

.subckt ref_buffer in out vdd vss
xn1    mid   in    vss   vss  sg13_lv_nmos w=2u l=0.13u
+      as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ 8 fF on the 50 ohm source, 0.4 ps RC
xp1    mid   in    vdd   vdd  sg13_lv_pmos w=4u l=0.13u
+      as=1.36p ad=1.36p ps=8.68u pd=8.68u        $ 2:1 for a trip point near vdd/2
xn2    out   mid   vss   vss  sg13_lv_nmos w=4u l=0.13u
+      as=1.36p ad=1.36p ps=8.68u pd=8.68u        $ fanout of 2 from the first stage
xp2    out   mid   vdd   vdd  sg13_lv_pmos w=8u l=0.13u
+      as=2.72p ad=2.72p ps=16.68u pd=16.68u      $ edge below 30 ps into the ref_clk load
.ends ref_buffer
