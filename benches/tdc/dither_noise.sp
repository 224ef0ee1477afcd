* dither: edge slews and noise spectra at the trip point of each stage
* ==============================================================================
* dither_noise.sp: dither jitter testbench
* ==============================================================================

.options method=trap

* ------------------------------------------------------------------ supplies
vdd     vdd   0     {vdd}
vdit    vddd  0     {vdd}

* ------------------------------------------------------------------ reference source
* The dither is driven from the ref_buffer output impedance, held here by a
* noiseless 200 ohm source with 30 ps edges. vtrip carries the bias and the AC
* drive of the noise runs. Code 7 puts every load on x, which gives its slowest edge.
vsrc    src   0     pulse(0 {vdd} 1n 30p 30p 3.97n 8n)
vtrip   srcb  src   dc 0 ac 1
rsrc    srcb  in    200 noisy=0
vd0     d0    0     {vdd}
vd1     d1    0     {vdd}
vd2     d2    0     {vdd}

* ------------------------------------------------------------------ dither and loads
xdither in    clk   d0 d1 d2 vddd 0 dither
xlogic  clk   0     cparasitic c=10f
xtdc    clk   0     q0 q1 q2 q3 q4 q5 q6 q7 early late vdd 0 tdc

.tran 1p 10.5n 0 2p

.control
run
let half = vecmax(v(vdd)) / 2
let low = 0.2 * vecmax(v(vdd))
let high = 0.8 * vecmax(v(vdd))
meas tran tx trig v(xdither.x) val=$&high fall=2 targ v(xdither.x) val=$&low fall=2
meas tran ty trig v(xdither.y) val=$&low rise=2 targ v(xdither.y) val=$&high rise=2
meas tran tz trig v(xdither.z) val=$&high fall=2 targ v(xdither.z) val=$&low fall=2
meas tran tout trig v(clk) val=$&low rise=2 targ v(clk) val=$&high rise=2
let slew_x = (high - low) / tx
let slew_y = (high - low) / ty
let slew_z = (high - low) / tz
let slew_out = (high - low) / tout
echo "slew_x = $&slew_x"
echo "slew_y = $&slew_y"
echo "slew_z = $&slew_z"
echo "slew_out = $&slew_out"

* Each stage is held at its own trip point for its noise run. The later stages
* have so much gain that their trip points need a fine sweep around the first.
dc vtrip 0.2 1.0 0.5m
meas dc trip_x when v(xdither.x)=$&tran1.half
let sweep_low = trip_x - 5m
let sweep_high = trip_x + 5m
echo "trip_x = $&trip_x"
dc vtrip $&sweep_low $&sweep_high 1u
meas dc trip_y when v(xdither.y)=$&tran1.half
meas dc trip_z when v(xdither.z)=$&tran1.half
meas dc trip_out when v(clk)=$&tran1.half
echo "trip_y = $&trip_y"
echo "trip_z = $&trip_z"
echo "trip_out = $&trip_out"
let bias_y = trip_y
let bias_z = trip_z
let bias_out = trip_out

alter vtrip dc = $&dc1.trip_x
noise v(xdither.x) vtrip dec 20 1k 100g
setplot previous
wrdata dither_noise_x.txt onoise_spectrum

setplot dc2
alter vtrip dc = $&dc2.bias_y
noise v(xdither.y) vtrip dec 20 1k 100g
setplot previous
wrdata dither_noise_y.txt onoise_spectrum
noise v(xdither.x) vtrip dec 20 1k 100g
setplot previous
wrdata dither_noise_y_x.txt onoise_spectrum
ac dec 20 1k 100g
let gain = mag(v(xdither.y) / v(xdither.x))
wrdata dither_gain_y.txt gain

setplot dc2
alter vtrip dc = $&dc2.bias_z
noise v(xdither.z) vtrip dec 20 1k 100g
setplot previous
wrdata dither_noise_z.txt onoise_spectrum
noise v(xdither.y) vtrip dec 20 1k 100g
setplot previous
wrdata dither_noise_z_y.txt onoise_spectrum
ac dec 20 1k 100g
let gain = mag(v(xdither.z) / v(xdither.y))
wrdata dither_gain_z.txt gain

setplot dc2
alter vtrip dc = $&dc2.bias_out
noise v(clk) vtrip dec 20 1k 100g
setplot previous
wrdata dither_noise_out.txt onoise_spectrum
noise v(xdither.z) vtrip dec 20 1k 100g
setplot previous
wrdata dither_noise_out_z.txt onoise_spectrum
ac dec 20 1k 100g
let gain = mag(v(clk) / v(xdither.z))
wrdata dither_gain_out.txt gain
.endc
.end
