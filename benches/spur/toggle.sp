* ==============================================================================
* toggle.sp: DCO with the fine code toggling 63 and 64
* ==============================================================================

* ------------------------------------------------------------------ codes
.param coarse=27
.param cb0={coarse-2*floor(coarse/2)}      cb1={floor(coarse/2)-2*floor(coarse/4)}
.param cb2={floor(coarse/4)-2*floor(coarse/8)}   cb3={floor(coarse/8)-2*floor(coarse/16)}
.param cb4={floor(coarse/16)-2*floor(coarse/32)} cb5={floor(coarse/32)-2*floor(coarse/64)}

* ------------------------------------------------------------------ toggle timing
* The code moves 63 to 64 and back once every 8 ns reference cycle, as the
* logic drives it after each falling ref_clk edge. All seven bits switch.
.param t_ref=8n t_first=2n t_edge=50p r_code=1k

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

* ------------------------------------------------------------------ coarse code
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

* ------------------------------------------------------------------ fine code toggle
* Code 63 until t_first, then 64 and 63 in turn. The sources stand in for the
* logic's output cells and drive the array's own buffer cells through r_code
* and the route to the array.
Vlow    fs_low  0       pulse({vdd} 0 {t_first} {t_edge} {t_edge} {t_ref-t_edge} {2*t_ref})
Vhigh   fs_high 0       pulse(0 {vdd} {t_first} {t_edge} {t_edge} {t_ref-t_edge} {2*t_ref})
Rf0     fs_low  f0      {r_code}
Rf1     fs_low  f1      {r_code}
Rf2     fs_low  f2      {r_code}
Rf3     fs_low  f3      {r_code}
Rf4     fs_low  f4      {r_code}
Rf5     fs_low  f5      {r_code}
Rf6     fs_high f6      {r_code}
Xwf0    f0      0       cparasitic c=5f
Xwf1    f1      0       cparasitic c=5f
Xwf2    f2      0       cparasitic c=5f
Xwf3    f3      0       cparasitic c=5f
Xwf4    f4      0       cparasitic c=5f
Xwf5    f5      0       cparasitic c=5f
Xwf6    f6      0       cparasitic c=5f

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
.ic v(tank_p)={vreg+0.045} v(tank_n)={vreg-0.045} v(xdco.tail)={0.8*vreg-0.57}
