* divider chain: tank drive to div_clk
* ==============================================================================
* chain.sp: divider chain from the tank to div_clk
* ==============================================================================
* The corner header and the analysis lines are added by divider_ic.py.

.param freq=4e9 swing=0.95 phase=0

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdda    vdda      0         {vreg}
vdd     vdd       0         {vdd}
vsdiv1  vdda      vdda_div1 0
vsdiv2  vdda      vdda_div2 0
vsc2ca  vdda      vdda_c2c  0
vsc2cd  vdd       vdd_c2c   0
vsdiv8  vdd       vdd_div8  0
ibdiv1  vdda      bias_div1 100u
ibdiv2  vdda      bias_div2 100u
ibc2c   vdda      bias_c2c  100u
vrst    rst_n     0         {vdd}

* ------------------------------------------------------------------------------
* Tank stand-in
* ------------------------------------------------------------------------------
* 150 Ohm a side is about half the differential tank resistance.
vtankp  drive_p   vdda      sin(0 {swing/2} {freq} 0 0 {phase})
vtankn  drive_n   vdda      sin(0 {-swing/2} {freq} 0 0 {phase})
rtankp  drive_p   tank_p    150
rtankn  drive_n   tank_n    150

* ------------------------------------------------------------------------------
* Chain
* ------------------------------------------------------------------------------
x_div1  tank_p tank_n div1_p div1_n bias_div1 vdda_div1 0 cml_div2 ntail=24
x_div2  div1_p div1_n div2_p div2_n bias_div2 vdda_div2 0 cml_div2 ntail=14
x_c2c   div2_p div2_n clk_1g bias_c2c vdda_c2c vdd_c2c 0 cml2cmos
x_div8  clk_1g rst_n div_clk j0 j1 j2 j3 vdd_div8 0 tspc_div8

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
xldiv   div_clk   0         cparasitic c=20f
xllogic div_clk   0         cparasitic c=8f
xlj0    j0        0         cparasitic c=5f
xlj1    j1        0         cparasitic c=5f
xlj2    j2        0         cparasitic c=5f
xlj3    j3        0         cparasitic c=5f
