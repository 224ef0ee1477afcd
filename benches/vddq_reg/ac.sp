* ==============================================================================
* ac.sp: vddq regulator level, loop gain and vdda transfer at one load
* ==============================================================================
.param iload=0

* ------------------------------------------------------------------------------
* Supplies and load
* ------------------------------------------------------------------------------
* vdda and vref are ideal here. The main regulator's own figures cover them.
vvdda   vdda    0       dc {vreg} ac 0
vvref   vref    0       dc 1.2
xq      vdda vref reg_out vddq 0 vddq_reg
iload   vddq    0       {iload}

* ------------------------------------------------------------------------------
* Loop break
* ------------------------------------------------------------------------------
* The loop is broken between the decoupled output and the sense tap, which
* drives only a gate, so the voltage injection reads the loop gain directly.
vinj    reg_out vddq    dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
let vddq_dc = v(vddq)
let vref_dc = v(vref)
let idd_dc = -i(vvdda)
print vddq_dc vref_dc idd_dc v(xq.gate) v(xq.tail) v(xq.dm)

* ------------------------------------------------------------------------------
* Loop gain
* ------------------------------------------------------------------------------
alter vinj acmag=1
ac dec 40 1k 1g
let loop = -v(reg_out)/v(vddq)
let loop_re = real(loop)
let loop_im = imag(loop)
let hz = real(frequency)
wrdata loop.txt hz loop_re loop_im

* ------------------------------------------------------------------------------
* Transfer from vdda
* ------------------------------------------------------------------------------
alter vinj acmag=0
alter vvdda acmag=1
ac dec 40 1k 1g
let vdda_re = real(v(vddq))
let vdda_im = imag(v(vddq))
let hz = real(frequency)
wrdata vdda.txt hz vdda_re vdda_im
.endc
.end
