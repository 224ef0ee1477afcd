* ref_buffer: supply current, output edges and a jitter estimate at 125 MHz
* ==============================================================================
* ref_buffer.sp: reference buffer testbench
* ==============================================================================

.options method=trap

* ------------------------------------------------------------------ supplies
vtdc    vdd   0     {vdd}
vbuf    vddb  0     {vdd}

* ------------------------------------------------------------------ reference source
* vtrip carries the trip-point bias and the AC drive of the noise run. The 50 ohm
* source is noiseless, because its noise is the reference's and not the buffer's.
vsrc    src   0     pulse(0 {vdd} 1n 200p 200p 3.8n 8n)
vtrip   srcb  src   dc 0 ac 1
rsrc    srcb  in    50 noisy=0

* ------------------------------------------------------------------ buffer and loads
xbuf    in    ref   vddb 0 ref_buffer
xlogic  ref   0     cparasitic c=10f
xtdc    ref   0     q0 q1 q2 q3 q4 q5 q6 q7 early late vdd 0 tdc

.tran 1p 18n 0 1p

.control
run
let half = vecmax(v(vdd)) / 2
let low = 0.2 * vecmax(v(vdd))
let high = 0.8 * vecmax(v(vdd))
meas tran ibuf   avg i(vbuf) from=9n to=17n
meas tran tcross when v(ref)=$&half rise=2
meas tran slew   deriv v(ref) at=$&tcross
meas tran trise  trig v(ref) val=$&low rise=2 targ v(ref) val=$&high rise=2
meas tran tfall  trig v(ref) val=$&high fall=2 targ v(ref) val=$&low fall=2
meas tran tdelay trig v(in) val=$&half rise=2 targ v(ref) val=$&half rise=2

* The noise is taken with the buffer held at its trip point, where it is
* integrated over the output bandwidth and divided by the slew of the edge.
dc vtrip 0.3 0.9 0.5m
meas dc vtrip_v when v(ref)=$&half
alter vtrip dc = $&vtrip_v
noise v(ref) vtrip dec 20 1k 100g
setplot noise2
let noise_mv = onoise_total * 1e3
let jitter = onoise_total / tran1.slew * 1e12
let current = -tran1.ibuf * 1e3
let rise = tran1.trise * 1e12
let fall = tran1.tfall * 1e12
let delay = tran1.tdelay * 1e12
echo "ref_buffer_ma = $&current"
echo "rise_ps = $&rise"
echo "fall_ps = $&fall"
echo "delay_ps = $&delay"
echo "trip_v = $&dc1.vtrip_v"
echo "noise_mv = $&noise_mv"
echo "jitter_estimate_ps = $&jitter"
.endc
.end
