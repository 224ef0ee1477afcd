* ==============================================================================
* ac.sp: regulator loop gain and supply rejection at one load
* ==============================================================================
.param iload=0

* ------------------------------------------------------------------------------
* Supplies and enable
* ------------------------------------------------------------------------------
vvin    vin     0       dc {vin} ac 0
vvdd    vdd     0       {vdd}
ven     en_src  0       {vdd}
ren     en_src  en      1k

* ------------------------------------------------------------------------------
* Bandgap, regulator and load
* ------------------------------------------------------------------------------
* The loop is broken at the regulator output, which every feedback path
* passes. Near the crossover the output capacitor on the regulator side has
* far lower impedance than the feedback network on the load side, so the
* voltage injection reads the loop gain directly.
xbg     vin en vref 0 bandgap
xreg    vin reg_out vdda en vref pgood vdd 0 regulator
vinj    reg_out vdda    dc 0 ac 0
xpgl    pgood_b pgood vdd 0 sg13g2_inv_1
iload   vdda    0       {iload}

.control
set wr_singlescale
set wr_vecnames
op
print v(vdda) v(vref) i(vvin) v(xreg.o1) v(xreg.o2) v(xreg.pg) v(xreg.fb) v(pgood)
let vdda_dc = v(vdda)
let vref_dc = v(vref)
let pgood_dc = v(pgood)
let vdd_dc = v(vdd)
let iin_dc = -i(vvin)
print vdda_dc vref_dc pgood_dc vdd_dc iin_dc

* ------------------------------------------------------------------------------
* Loop gain
* ------------------------------------------------------------------------------
alter vinj acmag=1
ac dec 40 100 1g
let loop = -v(reg_out)/v(vdda)
let loop_re = real(loop)
let loop_im = imag(loop)
let hz = real(frequency)
wrdata loop.txt hz loop_re loop_im

* ------------------------------------------------------------------------------
* Supply rejection
* ------------------------------------------------------------------------------
alter vinj acmag=0
alter vvin acmag=1
ac dec 40 100 1g
let psrr_re = real(v(vdda))
let psrr_im = imag(v(vdda))
let hz = real(frequency)
wrdata psrr.txt hz psrr_re psrr_im
.endc
.end
