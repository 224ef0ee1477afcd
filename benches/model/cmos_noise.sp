* divider CMOS stages: noise at held switching points of cml2cmos and tspc_div8
* ==============================================================================
* cmos_noise.sp: cml2cmos and the tspc_div8 output stage, held apart
* ==============================================================================
* Each stage has its input held at the trip point of its output. The inputs of
* cml2cmos are held at the common mode of the divider outputs, which the bench
* sets from the chain run. clk_1g carries a stand-in for the tspc_div8 clock
* input, and tspc_div8 has its clock held low, so the two cells solve apart.
* The holders hang on 1 mohm during their own analysis and on 1 Tohm
* otherwise, both noiseless. The bench writes the analyses below the circuit.

.options method=trap

* ------------------------------------------------------------------ supplies and bias
vdda    vdda      0         {vreg}
vdd     vdd       0         {vdd}
ibc2c   vdda      bias_c2c  100u
vrst    rst_n     0         {vdd}
vclk    clk_held  0         dc 0

* ------------------------------------------------------------------ converter
vhcp    hcp       0         dc 2.3 ac 1
vhcn    hcn       0         dc 2.3
xc2c    hcp hcn clk_1g bias_c2c vdda vdd 0 cml2cmos
xlclk   clk_1g    0         cparasitic c=15f                 ; four flops and the output latch

* ------------------------------------------------------------------ divider
xdiv8   clk_held rst_n div_clk j0 j1 j2 j3 vdd 0 tspc_div8
xldiv   div_clk   0         cparasitic c=20f
xllogic div_clk   0         cparasitic c=8f
xlj0    j0        0         cparasitic c=5f
xlj1    j1        0         cparasitic c=5f
xlj2    j2        0         cparasitic c=5f
xlj3    j3        0         cparasitic c=5f

* ------------------------------------------------------------------ holders
vhamp   hamp  0  dc 0.6
rhamp   xc2c.amp hamp 1e12 noisy=0
vhmid   hmid  0  dc 0.6
rhmid   xc2c.mid hmid 1e12 noisy=0
vhq5    hq5   0  dc 0.6
rhq5    xdiv8.q5 hq5 1e12 noisy=0
vnin    nin   0  dc 0 ac 1
rnin    nin   0  1 noisy=0
