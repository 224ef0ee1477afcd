* bias testbench: supply ramp start-up, output currents, enable
* ==============================================================================
* bias.sp: cold start and output currents of the bias block
* ==============================================================================
.include ../../circuits/bias.sp
.options method=trap

* ------------------------------------------------------------------------------
* Supplies and enable
* ------------------------------------------------------------------------------
* en rises with the supply, so the first 0.5 us is a cold start. It is
* then pulsed low once to check the off state and a second start. The
* outputs switch on within 1.5 us and off within 2 us, so every window opens
* after that.
vdda  vdda 0 pwl(0 0  0.5u {vreg})
ven   en_source 0 pwl(0 0  0.5u {vdd}  2.8u {vdd}  2.801u 0  5.1u 0  5.101u {vdd})
xren  en_source en 0 rppd w=4u l=0.8u

xbias en vref ibias_dco ibias_div1 ibias_div2 ibias_c2c ibias_out vdda 0 bias

* ------------------------------------------------------------------------------
* Receiving sinks
* ------------------------------------------------------------------------------
* Each output meets a different diode-connected sink, so the five ports span
* the 0.5 to 1.1 V range the receiving blocks may present.
vm1   ibias_dco  sink1 0
xs1   sink1 sink1 0 0 npn13G2 Nx=1
vm2   ibias_div1 sink2 0
xs2   sink2 sink2 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vm3   ibias_div2 sink3 0
xs3   sink3 sink3 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vm4   ibias_c2c  sink4 0
xs4   sink4 sink4 0 0 sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.7u pd=40.7u
vm5   ibias_out  sink5 0
xs5   sink5 sink5 0 0 npn13G2 Nx=1
xw1   ibias_dco  0 cparasitic c=20f
xw2   ibias_div1 0 cparasitic c=20f
xw3   ibias_div2 0 cparasitic c=20f
xw4   ibias_c2c  0 cparasitic c=20f
xw5   ibias_out  0 cparasitic c=20f

.tran 5p 7.4u 0 20p

.control
run

* ------------------------------------------------------------------------------
* Settled currents and port voltages
* ------------------------------------------------------------------------------
meas tran i_dco  avg i(vm1) from=2.3u to=2.8u
meas tran i_div1 avg i(vm2) from=2.3u to=2.8u
meas tran i_div2 avg i(vm3) from=2.3u to=2.8u
meas tran i_c2c  avg i(vm4) from=2.3u to=2.8u
meas tran i_out  avg i(vm5) from=2.3u to=2.8u
meas tran i_vdda avg i(vdda) from=2.3u to=2.8u
meas tran i_ripple pp i(vm1) from=2.3u to=2.8u
meas tran v_dco  avg v(ibias_dco)  from=2.3u to=2.8u
meas tran v_div1 avg v(ibias_div1) from=2.3u to=2.8u
meas tran v_div2 avg v(ibias_div2) from=2.3u to=2.8u
meas tran v_c2c  avg v(ibias_c2c)  from=2.3u to=2.8u
meas tran v_out  avg v(ibias_out)  from=2.3u to=2.8u
meas tran v_ref  avg v(vref)       from=2.3u to=2.8u

* ------------------------------------------------------------------------------
* Start-up, off state and restart
* ------------------------------------------------------------------------------
meas tran t_start when i(vm1)=90u rise=1
meas tran i_off  max i(vm1) from=4.9u to=5.1u
meas tran i_off_all avg i(vdda) from=4.9u to=5.1u
meas tran i_again avg i(vm1) from=6.9u to=7.4u

* ------------------------------------------------------------------------------
* HBT headroom
* ------------------------------------------------------------------------------
let vce_q1 = v(xbias.c1) - v(xbias.tail)
let vce_q2 = v(xbias.c2) - v(xbias.e2)
let vce_high = vce_q1 + (vce_q2 - vce_q1)*(vce_q2 gt vce_q1)
let vce_low  = vce_q1 + (vce_q2 - vce_q1)*(vce_q2 lt vce_q1)
meas tran vce_on  max vce_high from=2.3u to=2.8u
meas tran vce_off max vce_high from=2u to=2.1u
meas tran vce_min min vce_low from=2.3u to=2.8u
meas tran vce_peak max vce_high from=0 to=2.8u

let ibias_dco_ua  = i_dco*1e6
let ibias_div1_ua = i_div1*1e6
let ibias_div2_ua = i_div2*1e6
let ibias_c2c_ua  = i_c2c*1e6
let ibias_out_ua  = i_out*1e6
let supply_ua     = -i_vdda*1e6
let own_ua        = supply_ua - ibias_dco_ua - ibias_div1_ua - ibias_div2_ua - ibias_c2c_ua - ibias_out_ua
let ripple_ua     = i_ripple*1e6
let start_us      = t_start*1e6
let off_na        = i_off*1e9
let off_supply_ua = -i_off_all*1e6
let restart_ua    = i_again*1e6
let vce_max       = vce_on + (vce_off - vce_on)*(vce_off gt vce_on)
print ibias_dco_ua ibias_div1_ua ibias_div2_ua ibias_c2c_ua ibias_out_ua
print v_dco v_div1 v_div2 v_c2c v_out v_ref
print supply_ua own_ua ripple_ua start_us off_na off_supply_ua restart_ua vce_max vce_min vce_peak
.endc
.end
