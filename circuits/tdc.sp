* ==============================================================================
* tdc.sp: 8-stage vernier TDC with early and late flags
* ==============================================================================

.subckt tdc ref div q0 q1 q2 q3 q4 q5 q6 q7 early late vdd vss

* ------------------------------------------------------------------ cells

.subckt tdc_inv a y vdd vss wn=1u wp=2u nlen=0.13u plen=0.13u
xn  y a vss vss sg13_lv_nmos w={wn} l={nlen} as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
xp  y a vdd vdd sg13_lv_pmos w={wp} l={plen} as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
.ends tdc_inv

.subckt tdc_arbiter clk dp dn won lost vdd vss
xtail  tail clk vss  vss sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinp   sp   dp  tail vss sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinn   sn   dn  tail vss sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcnp   op   on  sp   vss sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcnn   on   op  sn   vss sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcpp   op   on  vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcpn   on   op  vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xprp   op   clk vdd  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xprn   on   clk vdd  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsetw  won  op  vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsetl  lost on  vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhwn   won  lost vss vss sg13_lv_nmos w=0.3u l=0.26u as=0.1p  ad=0.1p  ps=1.28u pd=1.28u
xhwp   won  lost vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p  ad=0.1p  ps=1.28u pd=1.28u
xhln   lost won  vss vss sg13_lv_nmos w=0.3u l=0.26u as=0.1p  ad=0.1p  ps=1.28u pd=1.28u
xhlp   lost won  vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p  ad=0.1p  ps=1.28u pd=1.28u
.ends tdc_arbiter

* ------------------------------------------------------------------ ref line

xrd1  ref  rd   vdd vss tdc_inv wn=0.5u wp=1u nlen=0.5u plen=0.5u
xrd2  rd   r0   vdd vss tdc_inv
xr1a  r0   r1b  vdd vss tdc_inv
xr1b  r1b  r1   vdd vss tdc_inv
xr2a  r1   r2b  vdd vss tdc_inv
xr2b  r2b  r2   vdd vss tdc_inv
xr3a  r2   r3b  vdd vss tdc_inv
xr3b  r3b  r3   vdd vss tdc_inv
xr4a  r3   r4b  vdd vss tdc_inv
xr4b  r4b  r4   vdd vss tdc_inv
xr5a  r4   r5b  vdd vss tdc_inv
xr5b  r5b  r5   vdd vss tdc_inv
xr6a  r5   r6b  vdd vss tdc_inv
xr6b  r6b  r6   vdd vss tdc_inv
xr7a  r6   r7b  vdd vss tdc_inv
xr7b  r7b  r7   vdd vss tdc_inv
xr8a  r7   r8b  vdd vss tdc_inv
xr8b  r8b  r8   vdd vss tdc_inv
xr9a  r8   r9b  vdd vss tdc_inv
xr9b  r9b  r9   vdd vss tdc_inv

* ------------------------------------------------------------------ div line

xdin  div  dm   vdd vss tdc_inv wn=1u wp=2u nlen=0.2u plen=0.2u
xd0   dm   d0   vdd vss tdc_inv wn=1u wp=2u nlen=0.2u plen=0.2u
xd1   d0   d1   vdd vss tdc_inv wn=1u wp=2u nlen=0.2u plen=0.2u
xd2   d1   d2   vdd vss tdc_inv wn=1u wp=2u nlen=0.2u plen=0.2u
xd3   d2   d3   vdd vss tdc_inv wn=1u wp=2u nlen=0.2u plen=0.2u
xd4   d3   d4   vdd vss tdc_inv wn=1u wp=2u nlen=0.2u plen=0.2u
xd5   d4   d5   vdd vss tdc_inv wn=1u wp=2u nlen=0.2u plen=0.2u
xd6   d5   d6   vdd vss tdc_inv wn=1u wp=2u nlen=0.2u plen=0.2u
xd7   d6   d7   vdd vss tdc_inv wn=1u wp=2u nlen=0.2u plen=0.2u
xd8   d7   d8   vdd vss tdc_inv wn=1u wp=2u nlen=0.2u plen=0.2u
xd9   d8   d9   vdd vss tdc_inv wn=1u wp=2u nlen=0.2u plen=0.2u

* ------------------------------------------------------------------ arbiters

xa0   r0  d0  dm  w0    late  vdd vss tdc_arbiter
xa1   r1  d0  d1  w1    q7    vdd vss tdc_arbiter
xa2   r2  d2  d1  w2    q6    vdd vss tdc_arbiter
xa3   r3  d2  d3  w3    q5    vdd vss tdc_arbiter
xa4   r4  d4  d3  w4    q4    vdd vss tdc_arbiter
xa5   r5  d4  d5  w5    q3    vdd vss tdc_arbiter
xa6   r6  d6  d5  w6    q2    vdd vss tdc_arbiter
xa7   r7  d6  d7  w7    q1    vdd vss tdc_arbiter
xa8   r8  d8  d7  w8    q0    vdd vss tdc_arbiter
xa9   r9  d8  d9  early l9    vdd vss tdc_arbiter
.ends tdc
