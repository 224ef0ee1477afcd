* ==============================================================================
* ac.sp: bandgap operating point and supply rejection
* ==============================================================================
.param cload=0

* ------------------------------------------------------------------------------
* Supplies and enable
* ------------------------------------------------------------------------------
vvin    vin     0       dc {vin} ac 1
ven     en_src  0       {vdd}
ren     en_src  en      1k

* ------------------------------------------------------------------------------
* Reference and load
* ------------------------------------------------------------------------------
xbg     vin en vref 0 bandgap
cload   vref    0       {cload}

.control
set wr_singlescale
set wr_vecnames
op
let vref_dc = v(vref)
let supply_dc = -i(vvin)
let startup_dc = @n.xbg.xmsu.nsg13_hv_nmos[ids]
let vce_q1 = v(xbg.c1) - v(xbg.tail)
let vce_q2 = v(xbg.c2) - v(xbg.e2)
print vref_dc supply_dc startup_dc vce_q1 vce_q2

* ------------------------------------------------------------------------------
* Supply rejection, bare and with the largest load
* ------------------------------------------------------------------------------
ac dec 20 10k 100meg
let hz = real(frequency)
let bare_re = real(v(vref))
let bare_im = imag(v(vref))
wrdata psrr_bare.txt hz bare_re bare_im
alter cload 5p
ac dec 20 10k 100meg
let hz = real(frequency)
let loaded_re = real(v(vref))
let loaded_im = imag(v(vref))
wrdata psrr_loaded.txt hz loaded_re loaded_im
.endc
.end
