* divider chain: edges and bias levels of every stage from the tank to div_clk
* ==============================================================================
* divider_noise.sp: divider chain run for the edge slews of its stages
* ==============================================================================
* The noise of each stage is taken in decks of their own, with the stage held
* at its switching point, because the latches of the whole chain have no
* operating point that Newton finds at every corner. The bench writes the
* analyses below the circuit.

.options method=trap
.param swing=0.95

* ------------------------------------------------------------------ supplies and bias
vdda    vdda      0         {vreg}
vdd     vdd       0         {vdd}
ibdiv1  vdda      bias_div1 100u
ibdiv2  vdda      bias_div2 100u
ibc2c   vdda      bias_c2c  100u
vrst    rst_n     0         {vdd}

* ------------------------------------------------------------------ tank stand-in
* 150 ohm a side is about half the differential tank resistance.
vtankp  drive_p   vdda      sin(0 {swing/2} 4g)
vtankn  drive_n   vdda      sin(0 {-swing/2} 4g)
rtankp  drive_p   tank_p    150 noisy=0
rtankn  drive_n   tank_n    150 noisy=0

* ------------------------------------------------------------------ chain
xdiv1   tank_p tank_n div1_p div1_n bias_div1 vdda 0 cml_div2 ntail=24
xdiv2   div1_p div1_n div2_p div2_n bias_div2 vdda 0 cml_div2 ntail=14
xc2c    div2_p div2_n clk_1g bias_c2c vdda vdd 0 cml2cmos
xdiv8   clk_1g rst_n div_clk j0 j1 j2 j3 vdd 0 tspc_div8

* ------------------------------------------------------------------ loads
xldiv   div_clk   0         cparasitic c=20f
xllogic div_clk   0         cparasitic c=8f
xlj0    j0        0         cparasitic c=5f
xlj1    j1        0         cparasitic c=5f
xlj2    j2        0         cparasitic c=5f
xlj3    j3        0         cparasitic c=5f

