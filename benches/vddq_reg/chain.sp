* ==============================================================================
* chain.sp: vin to vddq through the bandgap, the main regulator and vddq_reg
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and enable
* ------------------------------------------------------------------------------
vvin    vin     0       dc {vin} ac 1
vvdd    vdd     0       {vdd}
ven     en_src  0       {vdd}
ren     en_src  en      1k

* ------------------------------------------------------------------------------
* Main regulator and vddq
* ------------------------------------------------------------------------------
* vin reaches vddq through vdda and through vref. The main regulator carries
* its typical load beside the vddq regulator's own.
xbg     vin en vref 0 bandgap
xreg    vin vdda vdda en vref pgood vdd 0 regulator
xpgl    pgood_b pgood vdd 0 sg13g2_inv_1
imain   vdda    0       13.3m
xq      vdda vref vddq vddq 0 vddq_reg
iload   vddq    0       1m

.control
set wr_singlescale
set wr_vecnames
op
let vdda_dc = v(vdda)
let vddq_dc = v(vddq)
let vref_dc = v(vref)
print vdda_dc vddq_dc vref_dc
ac dec 40 1k 1g
let vdda_re = real(v(vdda))
let vdda_im = imag(v(vdda))
let vddq_re = real(v(vddq))
let vddq_im = imag(v(vddq))
let hz = real(frequency)
wrdata chain.txt hz vdda_re vdda_im vddq_re vddq_im
.endc
.end
