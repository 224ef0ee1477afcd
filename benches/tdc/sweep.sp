* tdc sweep: compressed reference period, one div lag and one dither code a cycle
* ==============================================================================
* sweep.sp: TDC and dither testbench for the command bench
* ==============================================================================
* The command bench rewrites the lines of vclk, vj3, vd0 to vd2, the period,
* the high phase, the time step and the cycle count for each run.

.param period = 2n
.param high   = 1n
.param cycles = 1

.options method=trap

* ------------------------------------------------------------------ supplies
vdd     vdd   0     {vdd}
vbuf    vddb  0     {vdd}

* ------------------------------------------------------------------ reference path
vref    src   0     pulse(0 {vdd} 0.3n 200p 200p {high-200p} {period})
rref    src   in    50
xbuf    in    buf   vddb 0 ref_buffer
xwbuf   buf   0     cparasitic c=3f
vd0     d0    0     0
vd1     d1    0     0
vd2     d2    0     0
xdither buf   ref   d0 d1 d2 vdd 0 dither
xlogic  ref   0     cparasitic c=10f

* ------------------------------------------------------------------ divided clock
* div comes from a copy of the output latch of tspc_div8, which the bench cuts
* from the cell, so the TDC sees the edge and the source it sees in the loop.
* Each falling clk edge moves div, and j3 sets its direction, as in the cell.
* The wire is the loop's div_clk wire.
vclk    clk   0     0
vj3     j3    0     0
xdivout clk   j3    div   vdd   0     tdc_div_output
xwdiv   div   0     cparasitic c={8f/cap_cpara}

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

.tran 1p {0.4n+(cycles+1)*period} 0 10p

.control
* The outputs are read just before the next rising reference edge. The ref_clk
* edge time is the centroid of its rise inside a fixed window after the source
* edge, which is far less sensitive to the time step than a threshold crossing.
let cycles = 1
let sample = 1.97n
let window = 0.7n
let first = 0.4n
let period = 2n
run
let half = vecmax(v(vdd)) / 2
let full = vecmax(v(vdd))
let k = 1
while k <= cycles
  let w0 = first + (k - 1) * period
  let w1 = w0 + window
  meas tran tr when v(ref)=$&half rise=$&k
  meas tran td when v(div)=$&half rise=$&k
  meas tran area integ v(ref) from=$&w0 to=$&w1
  meas tran top find v(ref) at=$&w1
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
  let centre = (window - area / full) * 1e12
  let ref_ps = (tr - w0) * 1e12
  let div_ps = td * 1e12
  let settled = top / full
  echo "cycle $&k $&lag $&bits $&centre $&ref_ps $&div_ps $&settled"
  let k = k + 1
end
.endc
.end
