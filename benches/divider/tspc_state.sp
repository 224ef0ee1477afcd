* tspc_div8 state recovery
* ==============================================================================
* tspc_state.sp: tspc_div8 started from a given state
* ==============================================================================
* The start state and the analysis lines are added by divider_ic.py. The clock
* is low at t = 0, so every flop output node holds its .ic value until the
* first rising edge at 0.5 ns.

.param period=1n edge=60p rst_low=1u rst_high=2u

vdd     vdd       0         {vdd}
vsdiv8  vdd       vdd_div8  0
vclock  clock     0         pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
rclock  clock     clk       50
vrst    rst_n     0         pwl(0 {vdd} {rst_low} {vdd} {rst_low+edge} 0 {rst_high} 0 {rst_high+edge} {vdd})

x_div8  clk rst_n div_clk j0 j1 j2 j3 vdd_div8 0 tspc_div8

xldiv   div_clk   0         cparasitic c=28f
xlj0    j0        0         cparasitic c=5f
xlj1    j1        0         cparasitic c=5f
xlj2    j2        0         cparasitic c=5f
xlj3    j3        0         cparasitic c=5f
