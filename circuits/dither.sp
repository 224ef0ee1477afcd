* ==============================================================================
* dither.sp: reference delay of d/8 TDC step
* ==============================================================================

.subckt dither in out d0 d1 d2 vdd vss

* ------------------------------------------------------------------------------
* Code buffers
* ------------------------------------------------------------------------------
* Each bit sets the source and drain of its load devices. Inverting cells give
* ck low for dk high, which turns the loads on, so the delay rises with d. The
* cell strength follows the bit weight, so the three lines settle together and
* a carry from code 3 to code 4 passes no wrong code.
xb0    c0    d0    vdd   vss  sg13g2_inv_1
xb1    c1    d1    vdd   vss  sg13g2_inv_2
xb2    c2    d2    vdd   vss  sg13g2_inv_4

* The channel charge of the loads flows through ck at every edge. A decoupling
* capacitor in proportion to the bit weight holds each ck within a few mV, so
* the load is not seen through the resistance of the code buffer.
xdc0   c0    vss        cap_cmim w=5u l=5u               $ 37 fF against about 1 fF of unit load
xdc1   c1    vss        cap_cmim w=7u l=7u               $ twice bit 0, like its load
xdc2   c2    vss        cap_cmim w=10u l=10u             $ four times bit 0, like its cell strength
xwc0   c0    vss        cparasitic c=1f
xwc1   c1    vss        cparasitic c=1f
xwc2   c2    vss        cparasitic c=1f

* ------------------------------------------------------------------------------
* Delay path
* ------------------------------------------------------------------------------
* rs sets the time constant at x, so the added delay follows an rppd like the
* TDC step does. A rising ref edge is a falling x edge, and the loads stay in
* inversion down to their threshold, below the trip point of xn2 and xp2.
xn1    drv   in    vss   vss  sg13_lv_nmos w=8u l=0.13u
+      as=2.72p ad=2.72p ps=16.68u pd=16.68u      $ under 0.2 kohm, small beside rs
xp1    drv   in    vdd   vdd  sg13_lv_pmos w=8u l=0.13u
+      as=2.72p ad=2.72p ps=16.68u pd=16.68u      $ rising x is the ref_clk fall, not timed
xrs    drv   x     vss        rppd w=0.5u l=1.8u               $ 1 kohm, the width of the TDC resistors
xwx    x     vss        cparasitic c=2f                  $ x wire across the loads
xn2    y     x     vss   vss  sg13_lv_nmos w=2u l=0.13u
+      as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ fixed load at x no larger than the loads
xp2    y     x     vdd   vdd  sg13_lv_pmos w=4u l=0.13u
+      as=1.36p ad=1.36p ps=8.68u pd=8.68u
xwy    y     vss        cparasitic c=1f
xn3    z     y     vss   vss  sg13_lv_nmos w=2u l=0.13u
+      as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ fanout of 1 from xn2, a fast edge at y
xp3    z     y     vdd   vdd  sg13_lv_pmos w=4u l=0.13u
+      as=1.36p ad=1.36p ps=8.68u pd=8.68u
xwz    z     vss        cparasitic c=1f
xn4    out   z     vss   vss  sg13_lv_nmos w=4u l=0.13u
+      as=1.36p ad=1.36p ps=8.68u pd=8.68u        $ as the ref_buffer output, 22 ps ref_clk edge at tt
xp4    out   z     vdd   vdd  sg13_lv_pmos w=8u l=0.13u
+      as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ------------------------------------------------------------------------------
* Switched loads
* ------------------------------------------------------------------------------
* Binary weights are whole unit devices, so each bit is the same device repeated.
xl0a   c0    x     c0    vss  sg13_lv_nmos w=1u l=0.195u
+      as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ unit, 1.5 ps through rs, wide for low noise at x
xl1a   c1    x     c1    vss  sg13_lv_nmos w=1u l=0.195u
+      as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl1b   c1    x     c1    vss  sg13_lv_nmos w=1u l=0.195u
+      as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl2a   c2    x     c2    vss  sg13_lv_nmos w=1u l=0.195u
+      as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl2b   c2    x     c2    vss  sg13_lv_nmos w=1u l=0.195u
+      as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl2c   c2    x     c2    vss  sg13_lv_nmos w=1u l=0.195u
+      as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl2d   c2    x     c2    vss  sg13_lv_nmos w=1u l=0.195u
+      as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends dither
