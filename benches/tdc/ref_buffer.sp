* ref_buffer: supply current, output edges and noise spectra at the trip points
* ==============================================================================
* ref_buffer.sp: reference buffer testbench
* ==============================================================================

.options method=trap

* ------------------------------------------------------------------ supplies
vtdc    vdd   0     {vdd}
vbuf    vddb  0     {vdd}

* ------------------------------------------------------------------ reference source
* vtrip carries the trip-point bias and the AC drive of the noise runs. The 50 ohm
* source is noiseless, because its noise is the reference's and not the buffer's.
vsrc    src   0     pulse(0 {vdd} 1n 200p 200p 3.8n 8n)
vtrip   srcb  src   dc 0 ac 1
rsrc    srcb  in    50 noisy=0

* ------------------------------------------------------------------ buffer and loads
xbuf    in    ref   vddb 0 ref_buffer
xwref   ref   0     cparasitic c=3f
xdither ref   clk   0 0 0 vdd 0 dither
xlogic  clk   0     cparasitic c=10f
xtdc    clk   0     q0 q1 q2 q3 q4 q5 q6 q7 early late vdd 0 tdc

.tran 1p 18n 0 1p

.control
run
let half = vecmax(v(vdd)) / 2
let low = 0.2 * vecmax(v(vdd))
let high = 0.8 * vecmax(v(vdd))
meas tran ibuf   avg i(vbuf) from=9n to=17n
meas tran trise  trig v(ref) val=$&low rise=2 targ v(ref) val=$&high rise=2
meas tran tfall  trig v(ref) val=$&high fall=2 targ v(ref) val=$&low fall=2
meas tran tmid   trig v(xbuf.mid) val=$&high fall=2 targ v(xbuf.mid) val=$&low fall=2
meas tran tdelay trig v(in) val=$&half rise=2 targ v(ref) val=$&half rise=2
let current = -ibuf * 1e3
let rise = trise * 1e12
let fall = tfall * 1e12
let delay = tdelay * 1e12
let slew_out = (high - low) / trise
let slew_mid = (high - low) / tmid
echo "ref_buffer_ma = $&current"
echo "rise_ps = $&rise"
echo "fall_ps = $&fall"
echo "delay_ps = $&delay"
echo "slew_out = $&slew_out"
echo "slew_mid = $&slew_mid"

* Each stage is held at its own trip point for its noise run.
dc vtrip 0.3 0.9 0.5m
meas dc trip_mid when v(xbuf.mid)=$&tran1.half
meas dc trip_out when v(ref)=$&tran1.half
echo "trip_mid = $&trip_mid"
echo "trip_out = $&trip_out"
let bias_out = trip_out

alter vtrip dc = $&trip_mid
noise v(xbuf.mid) vtrip dec 20 1k 100g
setplot noise1
wrdata noise_stage1.txt onoise_spectrum

setplot dc1
alter vtrip dc = $&dc1.bias_out
noise v(ref) vtrip dec 20 1k 100g
setplot noise3
wrdata noise_out.txt onoise_spectrum
noise v(xbuf.mid) vtrip dec 20 1k 100g
setplot noise5
wrdata noise_mid.txt onoise_spectrum
ac dec 20 1k 100g
let gain = mag(v(ref) / v(xbuf.mid))
wrdata gain_stage2.txt gain
.endc
.end
