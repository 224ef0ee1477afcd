* cml dividers: noise of each slave held transparent at its crossing
* ==============================================================================
* cml_noise.sp: both cml_div2 stages held apart
* ==============================================================================
* Each slave is held transparent (cn high, cp low) with its inputs (the master
* outputs mp and mn) balanced, so the noise at its output is its own and no
* latch is left bistable. The bench sets the held levels from the chain run and
* writes the analyses below the circuit.

.options method=trap

* ------------------------------------------------------------------ supplies and bias
vdda    vdda      0         {vreg}
vdd     vdd       0         {vdd}
ibdiv1  vdda      bias_div1 100u
ibdiv2  vdda      bias_div2 100u

* ------------------------------------------------------------------ dividers
* The clock inputs meet the held tank and the held first divider, so both are
* at AC ground. The outputs carry stand-ins for the inputs they drive.
xdiv1   vdda vdda div1_p div1_n bias_div1 vdda 0 cml_div2 ntail=24
xl1p    div1_p    0         cparasitic c=15f                 ; clock input of the second divider
xl1n    div1_n    0         cparasitic c=15f
xdiv2   vdda vdda div2_p div2_n bias_div2 vdda 0 cml_div2 ntail=14
xl2p    div2_p    0         cparasitic c=10f                 ; follower bases of cml2cmos
xl2n    div2_n    0         cparasitic c=10f

* ------------------------------------------------------------------ holders
vh1cp   xdiv1.cp  0  dc 1.15
vh1cn   xdiv1.cn  0  dc 1.45
vh1mp   xdiv1.mp  0  dc 2.3
vh1mn   xdiv1.mn  0  dc 2.3
vh2cp   xdiv2.cp  0  dc 1.15
vh2cn   xdiv2.cn  0  dc 1.45
vh2mp   xdiv2.mp  0  dc 2.3
vh2mn   xdiv2.mn  0  dc 2.3
vnin    nin       0  dc 0 ac 1
rnin    nin       0  1 noisy=0
