* ==============================================================================
* startup.sp: bandgap start-up from en into the largest load
* ==============================================================================
.param t_vin=1u t_en=2u cload=5p

* ------------------------------------------------------------------------------
* Supplies and enable
* ------------------------------------------------------------------------------
* The run starts with every node at 0 and vin ramps up with en low, as at
* power-up. en then rises with a 100 ps logic edge through the 1 kohm of the
* logic output cell.
vvin    vin     0       pwl(0 0 {t_vin} {vin})
ven     en_src  0       pwl(0 0 {t_en} 0 {t_en+100p} {vdd})
ren     en_src  en      1k

* ------------------------------------------------------------------------------
* Reference and load
* ------------------------------------------------------------------------------
xbg     vin en vref 0 bandgap
cload   vref    0       {cload}

.options method=trap
.control
tran 2n 8u 0 2n uic
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vref) v(en) i(vvin)
write startup.raw
.endc
.end
