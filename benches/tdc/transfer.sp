* tdc transfer: one reference cycle for each div delay, swept in 1 ps steps over 280 ps
* ==============================================================================
* transfer.sp: TDC transfer testbench at 125 MHz
* ==============================================================================

.param period = 8n
.param shift  = 1p
.param first  = -140p
.param cycles = 281

.options method=trap

* ------------------------------------------------------------------ supplies
vdd     vdd   0     {vdd}
vbuf    vddb  0     {vdd}
vdit    vddd  0     {vdd}

* ------------------------------------------------------------------ reference
vref    src   0     pulse(0 {vdd} 1n 200p 200p {period/2-200p} {period})
rref    src   in    50
xbuf    in    buf   vddb 0 ref_buffer
xwbuf   buf   0     cparasitic c=3f
xdither buf   ref   0 0 0 vddd 0 dither
xlogic  ref   0     cparasitic c=10f

* ------------------------------------------------------------------ divided clock
* The div period is longer than the ref period by shift, so every cycle adds one
* step of lag. The 1.322 ns start allows for the ref_buffer and dither delays,
* which move the lag at the pins by -70 ps at slow and +50 ps at fast against
* tt, so the 280 ps sweep reaches both flags at every corner. The source impedance stands for the
* retiming flop of tspc_div8.
vdiv    dsrc  0     pulse(0 {vdd} {1.322n+first} 40p 40p {period/2-40p} {period+shift})
rdiv    dsrc  div   1k
xwdiv   div   0     cparasitic c=5f

* ------------------------------------------------------------------ converter and logic inputs
xtdc    ref div q0 q1 q2 q3 q4 q5 q6 q7 early late vdd 0 tdc
xwq0    q0    0     cparasitic c=3f
xwq1    q1    0     cparasitic c=3f
xwq2    q2    0     cparasitic c=3f
xwq3    q3    0     cparasitic c=3f
xwq4    q4    0     cparasitic c=3f
xwq5    q5    0     cparasitic c=3f
xwq6    q6    0     cparasitic c=3f
xwq7    q7    0     cparasitic c=3f
xwe     early 0     cparasitic c=3f
xwl     late  0     cparasitic c=3f

.tran 1p {1n+(cycles+1)*period} 0 5p

.control
* The sample point is the falling ref edge, where the logic reads the outputs.
let cycles = 281
let sample = 4n
run
let half = vecmax(v(vdd)) / 2
meas tran itdc avg i(vdd) from=9n to=17n
meas tran ibuf avg i(vbuf) from=9n to=17n
meas tran idit avg i(vdit) from=9n to=17n
let tdc_ma = -itdc * 1e3
let buffer_ma = -ibuf * 1e3
let dither_ma = -idit * 1e3
echo "tdc_ma = $&tdc_ma"
echo "ref_buffer_ma = $&buffer_ma"
echo "dither_ma = $&dither_ma"
let k = 1
while k <= cycles
  meas tran tr when v(ref)=$&half rise=$&k
  meas tran td when v(div)=$&half rise=$&k
  let ts = tr + sample
  meas tran b0 find v(q0) at=$&ts
  meas tran b1 find v(q1) at=$&ts
  meas tran b2 find v(q2) at=$&ts
  meas tran b3 find v(q3) at=$&ts
  meas tran b4 find v(q4) at=$&ts
  meas tran b5 find v(q5) at=$&ts
  meas tran b6 find v(q6) at=$&ts
  meas tran b7 find v(q7) at=$&ts
  meas tran be find v(early) at=$&ts
  meas tran bl find v(late) at=$&ts
  let lag = (td - tr) * 1e12
  let bits = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half) + 16*(b4 gt half) + 32*(b5 gt half) + 64*(b6 gt half) + 128*(b7 gt half) + 256*(be gt half) + 512*(bl gt half)
  echo "cycle $&k $&lag $&bits"
  let k = k + 1
end
.endc
.end
