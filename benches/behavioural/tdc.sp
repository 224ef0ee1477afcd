* ==============================================================================
* tdc.sp: behavioural thermometer TDC with early and late flags
* ==============================================================================

.subckt tdc_behavioural ref div q0 q1 q2 q3 q4 q5 q6 q7 early late vdd vss
+ step=12p centre=0 latency=60p edge=30p

* ------------------------------------------------------------------ edge time
* Each input is integrated while high (1 V per ns on 1 pF) and discharged
* with 200 ps while low. Once both are high the difference of the two
* integrals is the lag of div behind ref, independent of the time step.
bsr  sr vss v = 0.5 * (1 + tanh((v(ref,vss) - 0.5 * v(vdd,vss)) / 0.1))
bsd  sd vss v = 0.5 * (1 + tanh((v(div,vss) - 0.5 * v(vdd,vss)) / 0.1))
bir  vss ar i = (time > 0 ? 1 : 0) * 1e-3 * v(sr,vss) - (1 - v(sr,vss)) * 5e-3 * v(ar,vss)
bid  vss ad i = (time > 0 ? 1 : 0) * 1e-3 * v(sd,vss) - (1 - v(sd,vss)) * 5e-3 * v(ad,vss)
car  ar vss 1p
cad  ad vss 1p
rar  ar vss 1e9
rad  ad vss 1e9
blag lag vss v = v(ar,vss) - v(ad,vss)

* ------------------------------------------------------------------ compare
* Thresholds in ns, at half steps about centre, so a lag of centre gives four
* ones.
ac0 [lag] [k0] tdc_c0
ac1 [lag] [k1] tdc_c1
ac2 [lag] [k2] tdc_c2
ac3 [lag] [k3] tdc_c3
ac4 [lag] [k4] tdc_c4
ac5 [lag] [k5] tdc_c5
ac6 [lag] [k6] tdc_c6
ac7 [lag] [k7] tdc_c7
ace [lag] [ke] tdc_ce
acl [lag] [kl] tdc_cl

.model tdc_c0 adc_bridge in_low={(-3.5 * step + centre) / 1n} in_high={(-3.5 * step + centre) / 1n} rise_delay=1p fall_delay=1p
.model tdc_c1 adc_bridge in_low={(-2.5 * step + centre) / 1n} in_high={(-2.5 * step + centre) / 1n} rise_delay=1p fall_delay=1p
.model tdc_c2 adc_bridge in_low={(-1.5 * step + centre) / 1n} in_high={(-1.5 * step + centre) / 1n} rise_delay=1p fall_delay=1p
.model tdc_c3 adc_bridge in_low={(-0.5 * step + centre) / 1n} in_high={(-0.5 * step + centre) / 1n} rise_delay=1p fall_delay=1p
.model tdc_c4 adc_bridge in_low={( 0.5 * step + centre) / 1n} in_high={( 0.5 * step + centre) / 1n} rise_delay=1p fall_delay=1p
.model tdc_c5 adc_bridge in_low={( 1.5 * step + centre) / 1n} in_high={( 1.5 * step + centre) / 1n} rise_delay=1p fall_delay=1p
.model tdc_c6 adc_bridge in_low={( 2.5 * step + centre) / 1n} in_high={( 2.5 * step + centre) / 1n} rise_delay=1p fall_delay=1p
.model tdc_c7 adc_bridge in_low={( 3.5 * step + centre) / 1n} in_high={( 3.5 * step + centre) / 1n} rise_delay=1p fall_delay=1p
.model tdc_ce adc_bridge in_low={(-4.5 * step + centre) / 1n} in_high={(-4.5 * step + centre) / 1n} rise_delay=1p fall_delay=1p
.model tdc_cl adc_bridge in_low={( 4.5 * step + centre) / 1n} in_high={( 4.5 * step + centre) / 1n} rise_delay=1p fall_delay=1p

* ------------------------------------------------------------------ capture
* The code is taken a latency after the later rising edge and held until the
* next capture. early is the inverse of its comparator.
aedges [ref div] [dref ddiv] tdc_edge
aboth  [dref ddiv] both tdc_both
ainv   ke kei tdc_inv

.model tdc_edge adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=1p fall_delay=1p
.model tdc_both d_and rise_delay={latency} fall_delay=1p
.model tdc_inv  d_inverter rise_delay=1p fall_delay=1p

aq0 k0  both NULL NULL h0 NULL tdc_flop
aq1 k1  both NULL NULL h1 NULL tdc_flop
aq2 k2  both NULL NULL h2 NULL tdc_flop
aq3 k3  both NULL NULL h3 NULL tdc_flop
aq4 k4  both NULL NULL h4 NULL tdc_flop
aq5 k5  both NULL NULL h5 NULL tdc_flop
aq6 k6  both NULL NULL h6 NULL tdc_flop
aq7 k7  both NULL NULL h7 NULL tdc_flop
aqe kei both NULL NULL he NULL tdc_flop
aql kl  both NULL NULL hl NULL tdc_flop

.model tdc_flop d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p

* ------------------------------------------------------------------ outputs
adac [h0 h1 h2 h3 h4 h5 h6 h7 he hl] [l0 l1 l2 l3 l4 l5 l6 l7 le ll] tdc_level
.model tdc_level dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise={edge} t_fall={edge}

bq0    q0    vss v = v(vdd,vss) * v(l0,vss)
bq1    q1    vss v = v(vdd,vss) * v(l1,vss)
bq2    q2    vss v = v(vdd,vss) * v(l2,vss)
bq3    q3    vss v = v(vdd,vss) * v(l3,vss)
bq4    q4    vss v = v(vdd,vss) * v(l4,vss)
bq5    q5    vss v = v(vdd,vss) * v(l5,vss)
bq6    q6    vss v = v(vdd,vss) * v(l6,vss)
bq7    q7    vss v = v(vdd,vss) * v(l7,vss)
bearly early vss v = v(vdd,vss) * v(le,vss)
blate  late  vss v = v(vdd,vss) * v(ll,vss)

.ends tdc_behavioural
