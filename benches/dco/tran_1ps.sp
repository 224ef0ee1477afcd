* dco free-running transient at a 1 ps step, against the loop step

* ------------------------------------------------------------------ analysis
.options method=trap
.tran 1p 24n 0 1p

* ------------------------------------------------------------------ figures
.meas tran t_first when par('v(tank_p)-v(tank_n)')=0 rise=16
.meas tran t_last  when par('v(tank_p)-v(tank_n)')=0 rise=76
.meas tran f_ghz   param='60/(t_last-t_first)*1e-9'
.meas tran diff_pp pp par('v(tank_p)-v(tank_n)') from=12n to=20n
.meas tran swing_v param='diff_pp/2'
.meas tran idd_ma  avg par('-i(vdda)*1e3') from=12n to=20n
.meas tran tail_v  avg v(xdco.tail) from=12n to=20n
.meas tran vce_v   param='vreg-tail_v'

.end
