* ==============================================================================
* tank.sp: DCO testbench body, coil, core, banks and loads
* ==============================================================================

* ------------------------------------------------------------------ codes
.param coarse=27 fine=64
.param cb0={coarse-2*floor(coarse/2)}      cb1={floor(coarse/2)-2*floor(coarse/4)}
.param cb2={floor(coarse/4)-2*floor(coarse/8)}   cb3={floor(coarse/8)-2*floor(coarse/16)}
.param cb4={floor(coarse/16)-2*floor(coarse/32)} cb5={floor(coarse/32)-2*floor(coarse/64)}
.param fb0={fine-2*floor(fine/2)}          fb1={floor(fine/2)-2*floor(fine/4)}
.param fb2={floor(fine/4)-2*floor(fine/8)}       fb3={floor(fine/8)-2*floor(fine/16)}
.param fb4={floor(fine/16)-2*floor(fine/32)}     fb5={floor(fine/32)-2*floor(fine/64)}
.param fb6={floor(fine/64)-2*floor(fine/128)}

* ------------------------------------------------------------------ regulated supply
Vin     vin     0       {vin}
Xbg     vin en vref 0 bandgap
Xreg    vin vdda vdda en vref pgood vdd 0 regulator
* ------------------------------------------------------------------ end of regulated supply

* ------------------------------------------------------------------ supplies and bias
Vdd     vdd     0       {vdd}
Ibias   vdda    ibias   100u
Ven     en_src  0       {vdd}
Ren     en_src  en      1k

* ------------------------------------------------------------------ code drive
Vc0     cs0     0       {vdd*cb0}
Vc1     cs1     0       {vdd*cb1}
Vc2     cs2     0       {vdd*cb2}
Vc3     cs3     0       {vdd*cb3}
Vc4     cs4     0       {vdd*cb4}
Vc5     cs5     0       {vdd*cb5}
Rc0     cs0     c0      1k
Rc1     cs1     c1      1k
Rc2     cs2     c2      1k
Rc3     cs3     c3      1k
Rc4     cs4     c4      1k
Rc5     cs5     c5      1k
Vf0     fs0     0       {vdd*fb0}
Vf1     fs1     0       {vdd*fb1}
Vf2     fs2     0       {vdd*fb2}
Vf3     fs3     0       {vdd*fb3}
Vf4     fs4     0       {vdd*fb4}
Vf5     fs5     0       {vdd*fb5}
Vf6     fs6     0       {vdd*fb6}
Rf0     fs0     f0      1k
Rf1     fs1     f1      1k
Rf2     fs2     f2      1k
Rf3     fs3     f3      1k
Rf4     fs4     f4      1k
Rf5     fs5     f5      1k
Rf6     fs6     f6      1k

* ------------------------------------------------------------------ oscillator
Xcoil   tank_p tank_n vdda                          coil
Xdco    tank_p tank_n ibias en vdda 0               dco_core
Xbank   tank_p tank_n c0 c1 c2 c3 c4 c5 vdd 0       coarse_bank
Xfine   tank_p tank_n f0 f1 f2 f3 f4 f5 f6 vdd 0    fine_array

* ------------------------------------------------------------------ tank loads
Ibdiv   vdda    ibdiv   100u
Ibout   vdda    ibout   100u
Xdiv1   tank_p tank_n d2g_p d2g_n ibdiv vdda 0       cml_div2 ntail=24
Xd2gp   d2g_p   0       cparasitic c=15f
Xd2gn   d2g_n   0       cparasitic c=15f
Xout    tank_p tank_n clk_out_p clk_out_n ibout vdda 0 out_buffer
Xspinep clk_out_p 0     cparasitic c=150f
Xspinen clk_out_n 0     cparasitic c=150f

* ------------------------------------------------------------------ start near steady state
* A small tank difference is forced on purpose. The operating point then drives
* 0.09 V / 2.54 ohm, about the steady peak coil current, so the run starts at a
* zero crossing with its final energy. A large difference would put hundreds of
* mA in the coil. The tail starts at its oscillating mean.
.ic v(tank_p)={vreg+0.045} v(tank_n)={vreg-0.045} v(xdco.tail)={0.8*vreg-0.57}
