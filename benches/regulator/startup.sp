* ==============================================================================
* startup.sp: regulator start-up from en with vdda at 0
* ==============================================================================
.param rload=1e9 t_vin=1u t_en=2u

* ------------------------------------------------------------------------------
* Supplies and enable
* ------------------------------------------------------------------------------
* The run starts with every node at 0 and vin ramps up with en low, as at
* power-up. en then rises with a 100 ps logic edge through the 1 kohm of the
* logic output cell.
vvin    vin     0       pwl(0 0 {t_vin} {vin})
vvdd    vdd     0       {vdd}
ven     en_src  0       pwl(0 0 {t_en} 0 {t_en+100p} {vdd})
ren     en_src  en      1k

* ------------------------------------------------------------------------------
* Bandgap, regulator and load
* ------------------------------------------------------------------------------
xbg     vin en vref 0 bandgap
xreg    vin vdda vdda en vref pgood vdd 0 regulator
xpgl    pgood_b pgood vdd 0 sg13g2_inv_1
rload   vdda    0       {rload}

.options method=trap
.control
tran 2n 14u 0 2n uic
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vdda) v(vref) v(en) v(pgood)
write startup.raw
.endc
.end
