* ==============================================================================
* load.sp: vdda through the sequencer's load enables
* ==============================================================================
.param rcoil=1.27

* ------------------------------------------------------------------------------
* Supplies and enables
* ------------------------------------------------------------------------------
* vin ramps up from 0 with every enable low, as at power-up. Every enable is
* a vdd logic output with 100 ps edges behind the 1 kohm of the logic output
* cell. en rises at 2 us, the bias block at 8 us and the DCO tail 2 us later,
* as the sequencer's REG, BIAS and DCO states run. The loads are released at
* 14 us with the regulator on and switched again, and en falls at 22 us with
* them on.
vvin     vin      0  pwl(0 0  1u {vin})
vvdd     vdd      0  {vdd}
ven      en_src   0  pwl(0 0  2u 0  2.0001u {vdd}  22u {vdd}  22.0001u 0)
ren      en_src   en 1k
vbias_en bias_src 0  pwl(0 0  8u 0   8.0001u {vdd}  14u {vdd}  14.0001u 0  16u 0  16.0001u {vdd})
rbias_en bias_src bias_en 1k
vdco_en  dco_src  0  pwl(0 0  10u 0  10.0001u {vdd}  14u {vdd}  14.0001u 0  18u 0  18.0001u {vdd})
rdco_en  dco_src  dco_en 1k

* ------------------------------------------------------------------------------
* Reference and regulator
* ------------------------------------------------------------------------------
xbg      vin en vref 0 bandgap
xreg     vin vdda vdda en vref pgood vdd 0 regulator
vload    vdda     vdda_load 0

* ------------------------------------------------------------------------------
* Bias block
* ------------------------------------------------------------------------------
* The block's own reference node bias_ref stays apart from the regulator's.
xbias    bias_en bias_ref ibias_dco ibias_div1 ibias_div2 ibias_c2c ibias_out vdda_load 0 bias
vm_dco   ibias_dco  port_dco  0
vm_div1  ibias_div1 port_div1 0
vm_div2  ibias_div2 port_div2 0
vm_c2c   ibias_c2c  port_c2c  0
vm_out   ibias_out  port_out  0

* ------------------------------------------------------------------------------
* DCO core
* ------------------------------------------------------------------------------
* The coil is replaced by its winding resistance from each tank node to the
* centre tap, because the tank would oscillate and a 22 us run at 4 GHz is
* far beyond the CPU budget. With about 1 ohm of collector load the pair's
* loop gain is far below one, so the core holds its DC state.
xdco     tank_p tank_n port_dco dco_en vdda_load 0 dco_core
vtank_p  vdda_load coil_p 0
vtank_n  vdda_load coil_n 0
rcoil_p  coil_p tank_p {rcoil}
rcoil_n  coil_n tank_n {rcoil}

* ------------------------------------------------------------------------------
* Dividers
* ------------------------------------------------------------------------------
* A CML divider with a balanced clock runs free, so each divider is the held
* copy of cml_div2 with its clock DC coupled and steered 0.3 V to one side by
* an rppd divider from vdda (0.6 and 0.48 of vdda). Its master latch then
* tracks and its slave holds. rpick unbalances the second divider, so the
* converter's output rests at a logic level.
xrclk_t  vdda_load clk_p   0 rppd w=1u l=77u
xrclk_m  clk_p     clk_n   0 rppd w=1u l=23u
xrclk_b  clk_n     0       0 rppd w=1u l=92u
xdiv1    clk_p clk_n div1_p div1_n port_div1 vdda_load 0 cml_div2_held ntail=24
xdiv2    clk_p clk_n div2_p div2_n port_div2 vdda_load 0 cml_div2_held ntail=14
rpick    div2_n 0 200k

* ------------------------------------------------------------------------------
* Converter and output buffer
* ------------------------------------------------------------------------------
xc2c     div2_p div2_n clk_out port_c2c vdda_load vdd 0 cml2cmos
cclk     clk_out 0 10f
xbuf     tank_p tank_n buf_p buf_n port_out vdda_load 0 out_buffer
cbuf_p   buf_p 0 150f
cbuf_n   buf_n 0 150f

* Gear because trap stopped with a time step too small at slow and ss_bcs,
* and nothing in the deck oscillates. The step is held to 2 ns, because at
* fast_hot_low a 5 ns step ran into the bias block's start-up edge as vdda
* came up and gear stopped there too.
.options method=gear
.control
tran 5n 24u 0 2n uic
let iload = i(vload)
let idco  = i(vm_dco)
let idiv1 = i(vm_div1)
let idiv2 = i(vm_div2)
let ic2c  = i(vm_c2c)
let iout  = i(vm_out)
let itail = i(vtank_p) + i(vtank_n)
let tank  = v(tank_p) - v(tank_n)
let held  = v(div2_p) - v(div2_n)
let buf   = v(buf_p) - v(buf_n)
set wr_singlescale
set wr_vecnames
wrdata load.txt v(vdda) iload idco idiv1 idiv2 ic2c iout itail tank held buf v(clk_out) v(vref)
.endc
.end
