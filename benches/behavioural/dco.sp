* ==============================================================================
* dco.sp: behavioural DCO with a phase integrator
* ==============================================================================

.subckt dco_behavioural tank_p tank_n f0 f1 f2 f3 f4 f5 f6 vdda vss
+ f0=4.0e9 kfine=130e3 swing=0.45 phase=0 rout=10

* ------------------------------------------------------------------ code
* Each line counts from 0.3 V to 0.9 V, so a 1.14 V or 1.26 V code line still
* gives a whole bit and a code edge moves the frequency smoothly.
bcode code vss v = 1  * min(max((v(f0,vss) - 0.3) / 0.6, 0), 1)
+              + 2  * min(max((v(f1,vss) - 0.3) / 0.6, 0), 1)
+              + 4  * min(max((v(f2,vss) - 0.3) / 0.6, 0), 1)
+              + 8  * min(max((v(f3,vss) - 0.3) / 0.6, 0), 1)
+              + 16 * min(max((v(f4,vss) - 0.3) / 0.6, 0), 1)
+              + 32 * min(max((v(f5,vss) - 0.3) / 0.6, 0), 1)
+              + 64 * min(max((v(f6,vss) - 0.3) / 0.6, 0), 1)

* ------------------------------------------------------------------ phase
* Only the offset from f0 is integrated (in cycles on 1 pF), so the node stays
* near zero and its error does not grow with the run length. The current is
* held at zero in the operating point, so the offset starts at zero.
bslip vss slip i = (time > 0 ? 1 : 0) * 1e-12 * {kfine} * (v(code,vss) - 64)
cslip slip vss 1p
rslip slip vss 1e12

* ------------------------------------------------------------------ tank
btp tp vss v = v(vdda,vss) + {swing} * sin(2 * pi * ({f0} * time + v(slip,vss) + {phase}))
btn tn vss v = v(vdda,vss) - {swing} * sin(2 * pi * ({f0} * time + v(slip,vss) + {phase}))
rtp tp tank_p {rout}
rtn tn tank_n {rout}

.ends dco_behavioural
