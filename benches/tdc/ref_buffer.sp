* ref_buffer: supply current, output edge and jitter estimate at 125 MHz
* ==============================================================================
* ref_buffer.sp: reference buffer testbench
* ==============================================================================

.options method=trap

* ------------------------------------------------------------------ supplies
vtdc    vdd   0    {vdd}
vbuf    vddb  0    {vdd}

* ------------------------------------------------------------------ reference source
* The DC source in series carries the trip-point bias and the AC drive of the
* noise run. The 50 ohm source is noiseless because its noise is not the buffer's own.
vsrc    src   0    pulse(0 {vdd} 1n 200p 200p 3.8n 8n)
vtrip   src   srcb dc 0 ac 1
rsrc    srcb  in   50 noisy=0

* ------------------------------------------------------------------ buffer and loads
xbuf    in    ref  vddb 0 ref_buffer
xlogic  ref   0    cparasitic c=10f
xtdc    ref   0    q0 q1 q2 q3 q4 q5 q6 q7 early late vdd 0 tdc

.tran 1p 18n 0 5p

.control
run

* current and edges
meas tran ibuf_ua   avg i(vbuf) from=9n to=17n
let ibuf_ma = -ibuf_ua * 1e3
meas tran tcross    when v(ref)=0.6 rise=2
meas tran slew      deriv v(ref) at=tcross
meas tran rise_ps   trig v(ref) val=0.24 rise=2 targ v(ref) val=0.96 rise=2
meas tran fall_ps   trig v(ref) val=0.96 fall=2 targ v(ref) val=0.24 fall=2
meas tran delay_ps  trig v(in) val=0.6 rise=2 targ v(ref) val=0.6 rise=2

* trip point and noise
dc vtrip 0.3 0.9 0.5m
meas dc vtrip_v when v(ref)=0.6
alter vtrip dc = $&vtrip_v
noise v(ref) vtrip dec 20 1k 100g
setplot noise2
let jitter_ps = onoise_total / tran1.slew * 1e12
let rise = tran1.rise_ps * 1e12
let fall = tran1.fall_ps * 1e12
let delay = tran1.delay_ps * 1e12
let current = -tran1.ibuf_ua * 1e3
echo "ibuf_ma = $&current"
echo "rise_ps = $&rise"
echo "fall_ps = $&fall"
echo "delay_ps = $&delay"
echo "vtrip_v = $&dc1.vtrip_v"
echo "onoise_mv = $&onoise_total"
echo "jitter_ps = $&jitter_ps"
.endc
.end
