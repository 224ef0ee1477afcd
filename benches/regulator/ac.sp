* ==============================================================================
* ac.sp: regulator loop gain and supply rejection at one load
* ==============================================================================
.param iload=0

* ------------------------------------------------------------------------------
* Supplies and enable
* ------------------------------------------------------------------------------
vvin    vin     0       dc {vin} ac 0
ven     en_src  0       {vdd}
ren     en_src  en      1k

* ------------------------------------------------------------------------------
* Regulator, bias block and load
* ------------------------------------------------------------------------------
* The loop is broken at the regulator output, which every feedback path
* passes, the feedback network and the bias block's vref alike. Near the
* crossover the output capacitor on the regulator side is two decades below
* the load side, so the voltage injection reads the loop gain directly.
xreg    vin reg_out vdda en vref 0 regulator
vinj    reg_out vdda    dc 0 ac 0
* vmb counts the bias block's own supply current, so the quiescent figure
* holds the regulator alone.
xbias   bias_en vref ibias_dco ibias_div1 ibias_div2 ibias_c2c ibias_out vdda_bias 0 bias
vmb     vdda    vdda_bias 0
vbias   bias_en 0 0
iload   vdda    0       {iload}

.control
set wr_singlescale
set wr_vecnames
op
print v(vdda) v(vref) i(vvin) v(xreg.o1) v(xreg.pg) v(xreg.fb)
let vdda_dc = v(vdda)
let iin_dc = -i(vvin)
let ibias_dc = i(vmb)
print vdda_dc iin_dc ibias_dc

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
