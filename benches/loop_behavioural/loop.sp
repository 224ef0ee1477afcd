* loop.sp: closed loop on behavioural blocks with the RTL in d_cosim
* ==============================================================================
* loop.sp: closed loop on behavioural blocks with the RTL in d_cosim
* ==============================================================================
* run_loop.py places the corner header, the behavioural blocks, the plan
* parameters, the reference source and the logic instance ahead of this deck.

* ---------------------------------------------------------------- supplies
vvdd   vdd   0  dc {vdd}
vvdda  vdda  0  dc {vreg}
vrst   rst_n 0  pwl(0 0 1n 0 1.05n {vdd})

* ---------------------------------------------------------------- reference
rref   ref_src ref 50

* ---------------------------------------------------------------- loop
xdco   tank_p tank_n f0 f1 f2 f3 f4 f5 f6 vdda 0 dco_behavioural
+      f0={f_dco} kfine={kfine} phase={dco_phase}
xdiv   tank_p tank_n div vdd 0 div32_behavioural delay={div_delay} count={div_count}
xtdc   ref div q0 q1 q2 q3 q4 q5 q6 q7 early late vdd 0 tdc_behavioural step={tdc_step}

* ---------------------------------------------------------------- logic
abridge [ref rst_n early late q7 q6 q5 q4 q3 q2 q1 q0]
+       [d_ref d_rst_n d_early d_late d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0] logic_in
aone    d_one  logic_one
azero   d_zero logic_zero
adac    [d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_e3 d_e2 d_e1 d_e0 d_i6 d_i5 d_i4 d_i3 d_i2 d_i1 d_i0]
+       [f6 f5 f4 f3 f2 f1 f0 e3 e2 e1 e0 i6 i5 i4 i3 i2 i1 i0] logic_out

.model logic_in   adc_bridge in_low={vdd/2-0.05} in_high={vdd/2+0.05} rise_delay=1p fall_delay=1p
.model logic_out  dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p
.model logic_one  d_pullup
.model logic_zero d_pulldown

* ---------------------------------------------------------------- monitors
* Codes are read back as numbers so the run writes a few columns only.
bcode  code  0 v = (v(f0) > {vdd/2}) + 2 * (v(f1) > {vdd/2}) + 4 * (v(f2) > {vdd/2})
+               + 8 * (v(f3) > {vdd/2}) + 16 * (v(f4) > {vdd/2}) + 32 * (v(f5) > {vdd/2})
+               + 64 * (v(f6) > {vdd/2})
berr   error 0 v = (v(e0) > {vdd/2}) + 2 * (v(e1) > {vdd/2}) + 4 * (v(e2) > {vdd/2})
+               - 8 * (v(e3) > {vdd/2})
bint   whole 0 v = (v(i0) > {vdd/2}) + 2 * (v(i1) > {vdd/2}) + 4 * (v(i2) > {vdd/2})
+               + 8 * (v(i3) > {vdd/2}) + 16 * (v(i4) > {vdd/2}) + 32 * (v(i5) > {vdd/2})
+               - 64 * (v(i6) > {vdd/2})
bflag  flag  0 v = (v(early) > {vdd/2}) - (v(late) > {vdd/2})

.options method=trap
.tran 5p {stop} 0 5p

.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.txt v(ref) v(div) v(code) v(error) v(whole) v(flag) v(xtdc.lag)
.endc

.end
