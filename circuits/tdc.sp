* ==============================================================================
* tdc.sp: 8-stage vernier TDC with early and late flags
* ==============================================================================

.subckt tdc ref div q0 q1 q2 q3 q4 q5 q6 q7 early late vdd vss

* ------------------------------------------------------------------------------
* Inverter
* ------------------------------------------------------------------------------
.subckt tdc_inv a y vdd vss wn=1u wp=2u
xn     y     a     vss   vss  sg13_lv_nmos w={wn} l=0.13u
+      as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
xp     y     a     vdd   vdd  sg13_lv_pmos w={wp} l=0.13u
+      as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
.ends tdc_inv

* ------------------------------------------------------------------------------
* Arbiter: footless StrongARM latch and ratioed SR latch
* ------------------------------------------------------------------------------
* The ref line inverter that drives src is the tail, so src falls to evaluate
* while pre has already turned the precharge off. rsh gives the losing side a
* path to ground after the data lane has switched off its input device, so the
* latch always completes instead of stalling near the threshold.
.subckt tdc_arbiter pre src dp dn won lost vdd vss
xrsh   sp    sn    vss        rppd w=0.5u l=8u            $ 4.2 kohm, a 0.8 kohm short gave code bubbles
xinp   sp    dp    src   vss  sg13_lv_nmos w=2u l=0.13u
+      as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ input pair, 0.3 ps offset share at 2 um
xinn   sn    dn    src   vss  sg13_lv_nmos w=2u l=0.13u
+      as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcnp   op    on    sp    vss  sg13_lv_nmos w=2u l=0.26u
+      as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ long L halves the length mismatch of the aperture
xcnn   on    op    sn    vss  sg13_lv_nmos w=2u l=0.26u
+      as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcpp   op    on    vdd   vdd  sg13_lv_pmos w=0.7u l=0.26u
+      as=0.238p ad=0.238p ps=2.08u pd=2.08u      $ restores the winning side only
xcpn   on    op    vdd   vdd  sg13_lv_pmos w=0.7u l=0.26u
+      as=0.238p ad=0.238p ps=2.08u pd=2.08u
xprp   op    pre   vdd   vdd  sg13_lv_pmos w=0.4u l=0.13u
+      as=0.136p ad=0.136p ps=1.48u pd=1.48u      $ precharge within the 4 ns low phase
xprn   on    pre   vdd   vdd  sg13_lv_pmos w=0.4u l=0.13u
+      as=0.136p ad=0.136p ps=1.48u pd=1.48u
xsetw  won   op    vdd   vdd  sg13_lv_pmos w=2u l=0.13u
+      as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ set wins once its gate is below 0.55 V
xsetl  lost  on    vdd   vdd  sg13_lv_pmos w=2u l=0.13u
+      as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhwn   won   lost  vss   vss  sg13_lv_nmos w=0.3u l=1u
+      as=0.102p ad=0.102p ps=1.28u pd=1.28u      $ weak holder, overridden by the set devices
xhwp   won   lost  vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u
+      as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhln   lost  won   vss   vss  sg13_lv_nmos w=0.3u l=1u
+      as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhlp   lost  won   vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u
+      as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends tdc_arbiter

* ------------------------------------------------------------------------------
* Fixed delay on ref
* ------------------------------------------------------------------------------
* rfix places the centre of code 4 at zero lag. Its RC delay barely moves over
* PVT, and the div input buffer below tracks the arbiter aperture, so the centre
* stays within a few ps at every corner.
xrfix  ref   p0    vss        rppd w=0.5u l=11.4u

* ------------------------------------------------------------------------------
* Ref line, the fast line
* ------------------------------------------------------------------------------
* nk is the arbiter tail, so its inverter is 4 um to keep the arbiter current
* from moving the line delay.
xrn0   p0    n0    vdd   vss  tdc_inv wn=4u wp=4u          $ arbiter tail, its current barely moves the edge
xrp1   n0    p1    vdd   vss  tdc_inv wn=1.5u wp=3u        $ with xrnk gives the 60 ps ref stage
xrn1   p1    n1    vdd   vss  tdc_inv wn=4u wp=4u
xrp2   n1    p2    vdd   vss  tdc_inv wn=1.5u wp=3u
xrn2   p2    n2    vdd   vss  tdc_inv wn=4u wp=4u
xrp3   n2    p3    vdd   vss  tdc_inv wn=1.5u wp=3u
xrn3   p3    n3    vdd   vss  tdc_inv wn=4u wp=4u
xrp4   n3    p4    vdd   vss  tdc_inv wn=1.5u wp=3u
xrn4   p4    n4    vdd   vss  tdc_inv wn=4u wp=4u
xrp5   n4    p5    vdd   vss  tdc_inv wn=1.5u wp=3u
xrn5   p5    n5    vdd   vss  tdc_inv wn=4u wp=4u
xrp6   n5    p6    vdd   vss  tdc_inv wn=1.5u wp=3u
xrn6   p6    n6    vdd   vss  tdc_inv wn=4u wp=4u
xrp7   n6    p7    vdd   vss  tdc_inv wn=1.5u wp=3u
xrn7   p7    n7    vdd   vss  tdc_inv wn=4u wp=4u
xrp8   n7    p8    vdd   vss  tdc_inv wn=1.5u wp=3u
xrn8   p8    n8    vdd   vss  tdc_inv wn=4u wp=4u
xrp9   n8    p9    vdd   vss  tdc_inv wn=1.5u wp=3u
xrn9   p9    n9    vdd   vss  tdc_inv wn=4u wp=4u

* ------------------------------------------------------------------------------
* Div line, the slow line
* ------------------------------------------------------------------------------
* The rppd in each stage sets the step, so the step follows a resistor and not
* the MOS corner. The first stages carry their own lengths because the line
* starts without arbiters ahead of them, which loads the early taps less.
xdi1   div   di    vdd   vss  tdc_inv wn=1u wp=2u          $ light load on the div pin
xdi2   di    a0    vdd   vss  tdc_inv wn=3u wp=6u          $ drives a0 like every other lane
xdb0   a0    b0    vdd   vss  tdc_inv wn=3u wp=6u          $ 3 um, so a firing arbiter barely loads the lane
xda1   b0    c1    vdd   vss  tdc_inv wn=3u wp=6u
xra1   c1    a1    vss        rppd w=0.5u l=1.4u          $ late one LSB above the q7 threshold
xdb1   a1    b1    vdd   vss  tdc_inv wn=3u wp=6u
xda2   b1    c2    vdd   vss  tdc_inv wn=3u wp=6u
xra2   c2    a2    vss        rppd w=0.5u l=0.6u          $ code 7 comes out wide at the start of the line
xdb2   a2    b2    vdd   vss  tdc_inv wn=3u wp=6u
xda3   b2    c3    vdd   vss  tdc_inv wn=3u wp=6u
xra3   c3    a3    vss        rppd w=0.5u l=1.0u          $ 12 ps step, trimmed per stage at tt
xdb3   a3    b3    vdd   vss  tdc_inv wn=3u wp=6u
xda4   b3    c4    vdd   vss  tdc_inv wn=3u wp=6u
xra4   c4    a4    vss        rppd w=0.5u l=1.1u
xdb4   a4    b4    vdd   vss  tdc_inv wn=3u wp=6u
xda5   b4    c5    vdd   vss  tdc_inv wn=3u wp=6u
xra5   c5    a5    vss        rppd w=0.5u l=1.1u
xdb5   a5    b5    vdd   vss  tdc_inv wn=3u wp=6u
xda6   b5    c6    vdd   vss  tdc_inv wn=3u wp=6u
xra6   c6    a6    vss        rppd w=0.5u l=1.2u
xdb6   a6    b6    vdd   vss  tdc_inv wn=3u wp=6u
xda7   b6    c7    vdd   vss  tdc_inv wn=3u wp=6u
xra7   c7    a7    vss        rppd w=0.5u l=1.1u
xdb7   a7    b7    vdd   vss  tdc_inv wn=3u wp=6u
xda8   b7    c8    vdd   vss  tdc_inv wn=3u wp=6u
xra8   c8    a8    vss        rppd w=0.5u l=1.1u
xdb8   a8    b8    vdd   vss  tdc_inv wn=3u wp=6u
xda9   b8    c9    vdd   vss  tdc_inv wn=3u wp=6u
xra9   c9    a9    vss        rppd w=0.5u l=1.2u          $ early one LSB below the q0 threshold
xdb9   a9    b9    vdd   vss  tdc_inv wn=3u wp=6u

* ------------------------------------------------------------------------------
* Arbiters
* ------------------------------------------------------------------------------
* Arbiter k decides whether lane ak rose before ref node nk fell. The lost outputs
* of arbiters 8 down to 1 drive q0 up to q7, so the count of ones rises as div
* lags ref. Arbiter 0 drives late, and the won output of arbiter 9 drives early.
xa0    p0    n0    a0    b0    w0    late  vdd vss tdc_arbiter
xa1    p1    n1    a1    b1    w1    q7    vdd vss tdc_arbiter
xa2    p2    n2    a2    b2    w2    q6    vdd vss tdc_arbiter
xa3    p3    n3    a3    b3    w3    q5    vdd vss tdc_arbiter
xa4    p4    n4    a4    b4    w4    q4    vdd vss tdc_arbiter
xa5    p5    n5    a5    b5    w5    q3    vdd vss tdc_arbiter
xa6    p6    n6    a6    b6    w6    q2    vdd vss tdc_arbiter
xa7    p7    n7    a7    b7    w7    q1    vdd vss tdc_arbiter
xa8    p8    n8    a8    b8    w8    q0    vdd vss tdc_arbiter
xa9    p9    n9    a9    b9    early l9    vdd vss tdc_arbiter

.ends tdc
