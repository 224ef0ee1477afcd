* ==============================================================================
* cml2cmos.sp: CML to 1.2 V CMOS clock converter
* ==============================================================================

.subckt cml2cmos inp inn out ibias vdda vdd vss

* ------------------------------------------------------------------------------
* Bias mirror
* ------------------------------------------------------------------------------
xrd    ibias gate  vss rppd w=0.5u l=2u               $ 1.1 kOhm lifts the port above 0.5 V
xmb    gate  gate  vss vss sg13_lv_nmos w=2u l=0.5u m=2
+      as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ 50 uA a unit
xmsp   gp    gate  vss vss sg13_lv_nmos w=2u l=0.5u m=4
+      as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ 200 uA follower sink
xmsn   gn    gate  vss vss sg13_lv_nmos w=2u l=0.5u m=4
+      as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt    tail  gate  vss vss sg13_lv_nmos w=2u l=0.5u m=3
+      as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ 150 uA pair tail

* ------------------------------------------------------------------------------
* Level shift from vdda
* ------------------------------------------------------------------------------
* The followers and shift resistors drop the CML levels near 2.3 V to about
* 0.8 V, so only the npn13G2 and the resistors see the vdda levels. The
* followers run with selft=0 for the reason given in cml_div2.sp.
xqfp   vdda  inp   ep  vss npn13G2 Nx=1 selft=0       $ 200 uA from the sink below
xqfn   vdda  inn   en  vss npn13G2 Nx=1 selft=0
xrsp   ep    gp    vss rppd w=0.5u l=7u               $ 3.7 kOhm, 0.75 V shift
xrsn   en    gn    vss rppd w=0.5u l=7u
xcsp   ep    gp    cap_cmim w=4u l=4u                 $ 24 fF passes the edge ahead of the resistor
xcsn   en    gn    cap_cmim w=4u l=4u

* ------------------------------------------------------------------------------
* Differential to single ended
* ------------------------------------------------------------------------------
xm1    d1    gp    tail vss sg13_lv_nmos w=2u l=0.13u
+      as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ fully switched by 0.25 V, small drain load
xm2    amp   gn    tail vss sg13_lv_nmos w=2u l=0.13u
+      as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm3    d1    d1    vdd  vdd sg13_lv_pmos w=2u l=0.13u
+      as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ mirror load, sets the trip level
xm4    amp   d1    vdd  vdd sg13_lv_pmos w=2u l=0.13u
+      as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Output inverters
* ------------------------------------------------------------------------------
xm5    mid   amp   vss  vss sg13_lv_nmos w=1u l=0.13u
+      as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm6    mid   amp   vdd  vdd sg13_lv_pmos w=2u l=0.13u
+      as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm7    out   mid   vss  vss sg13_lv_nmos w=3u l=0.13u
+      as=1.02p ad=1.02p ps=6.68u pd=6.68u          $ clock of four flops and the latch
xm8    out   mid   vdd  vdd sg13_lv_pmos w=6u l=0.13u
+      as=2.04p ad=2.04p ps=12.68u pd=12.68u

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
xwgp   gp    vss cparasitic c=2f
xwgn   gn    vss cparasitic c=2f
xwout  out   vss cparasitic c=8f

.ends cml2cmos
