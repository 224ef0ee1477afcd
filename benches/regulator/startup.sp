* ==============================================================================
* startup.sp: regulator start-up from en with vdda at 0
* ==============================================================================
.param rload=1e9 t_en=0.2u

* ------------------------------------------------------------------------------
* Supplies and enable
* ------------------------------------------------------------------------------
* vin is up before en. en rises with a 100 ps logic edge through the 1 kohm
* of the logic output cell.
vvin    vin     0       {vin}
ven     en_src  0       pwl(0 0 {t_en} 0 {t_en+100p} {vdd})
ren     en_src  en      1k

* ------------------------------------------------------------------------------
* Regulator, bias block and load
* ------------------------------------------------------------------------------
xreg    vin vdda vdda en vref 0 regulator
xbias   bias_en vref ibias_dco ibias_div1 ibias_div2 ibias_c2c ibias_out vdda 0 bias
vbias   bias_en 0 0
rload   vdda    0       {rload}

.options method=trap
.control
tran 2n 8u 0 2n uic
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vdda) v(vref) v(en)
write startup.raw
.endc
.end
