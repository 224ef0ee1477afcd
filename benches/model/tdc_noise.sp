* tdc and ref_buffer noise: edge slews and noise at held switching points
* ==============================================================================
* tdc_noise.sp: switching-point noise of ref_buffer and both TDC lines
* ==============================================================================
* Each stage is measured with its own input held at the trip point of its
* output, so the holder takes the noise of everything before it. The holders
* hang on 1 mohm during their own analysis and on 1 Tohm otherwise, both
* noiseless. The bench writes the analyses below the circuit.

.options method=trap

* ------------------------------------------------------------------ supplies
vtdc    vdd   0     {vdd}

* ------------------------------------------------------------------ reference
* vtrip sets the trip-point bias and the AC drive of the buffer's noise run. The
* 50 ohm source is noiseless, because its noise belongs to the reference.
vsrc    src   0     pulse(0 {vdd} 1n 200p 200p 3.8n 8n)
vtrip   srcb  src   dc 0 ac 1
rsrc    srcb  in    50 noisy=0
xbuf    in    ref   vdd 0 ref_buffer
xlogic  ref   0     cparasitic c=10f

* ------------------------------------------------------------------ divided clock
vdiv    dsrc  0     pulse(0 {vdd} 1.188n 40p 40p 3.96n 8n)
rdiv    dsrc  div   1k
xwdiv   div   0     cparasitic c=5f

* ------------------------------------------------------------------ converter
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

* ------------------------------------------------------------------ holders
vhmid   hmid  0     dc 0.6
rhmid   xbuf.mid hmid 1e12 noisy=0
vhn3    hn3   0     dc 0.6
rhn3    xtdc.n3 hn3 1e12 noisy=0
vhp4    hp4   0     dc 0.6
rhp4    xtdc.p4 hp4 1e12 noisy=0
vha3    ha3   0     dc 0.6
rha3    xtdc.a3 ha3 1e12 noisy=0
vhb3    hb3   0     dc 0.6
rhb3    xtdc.b3 hb3 1e12 noisy=0
vnin    nin   0     dc 0 ac 1
rnin    nin   0     1 noisy=0
