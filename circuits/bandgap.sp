* ==============================================================================
* bandgap.sp: 1.2 V reference of the regulator, on vin
* ==============================================================================
* A Brokaw cell whose bases sit at vb, near 1.05 V where its level does not
* move with temperature, and a follower with a divider that lifts it to vref.
* Every resistor is rppd, so the level is set by ratios and VBE alone. The
* collectors are held near vref by NMOS cascodes, which keeps every Vce under
* 1 V.

.subckt bandgap vin en vref vss

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
xmpe  enb  vss  vin  vin  sg13_hv_pmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; about 1 uA pull-up
xmne  enb  en   vss  vss  sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; wins over xmpe at en = 1.14 V
xmdd  d1   enb  vss  vss  sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; follower off
xmdr  vb   enb  vss  vss  sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; output low
xmdc  vcas enb  vss  vss  sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; cascodes off
xmds  sg   enb  vss  vss  sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; start-up off

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------
xq1   c1   vb   tail vss  npn13G2 Nx=1 selft=0          ; 4 uA
xq2a  c2   b2   e2   vss  npn13G2 Nx=1 selft=0          ; eight units, 8:1 in density
xq2b  c2   b2   e2   vss  npn13G2 Nx=1 selft=0
xq2c  c2   b2   e2   vss  npn13G2 Nx=1 selft=0
xq2d  c2   b2   e2   vss  npn13G2 Nx=1 selft=0
xq2e  c2   b2   e2   vss  npn13G2 Nx=1 selft=0
xq2f  c2   b2   e2   vss  npn13G2 Nx=1 selft=0
xq2g  c2   b2   e2   vss  npn13G2 Nx=1 selft=0
xq2h  c2   b2   e2   vss  npn13G2 Nx=1 selft=0
* The base current of the Q2 side drops across xrb2, so a lower beta lowers
* the PTAT current. The kit's HBT corners lower beta as they raise VBE, and
* this cancels most of the VBE shift between them.
xrb2  vb   b2   vss       rppd w=0.5u l=200u            ; 100 kohm
* R1 and R2 are 9 and 28 units of 1.5 kohm, so their ratio holds when the
* sheet and end resistances of rppd part in the corners.
xr1a  e2    r1_1  vss       rppd w=1u l=5.72u             ; R1 13.4 kohm, VT ln 8 at 4 uA
xr1b  r1_1  r1_2  vss       rppd w=1u l=5.72u
xr1c  r1_2  r1_3  vss       rppd w=1u l=5.72u
xr1d  r1_3  r1_4  vss       rppd w=1u l=5.72u
xr1e  r1_4  r1_5  vss       rppd w=1u l=5.72u
xr1f  r1_5  r1_6  vss       rppd w=1u l=5.72u
xr1g  r1_6  r1_7  vss       rppd w=1u l=5.72u
xr1h  r1_7  r1_8  vss       rppd w=1u l=5.72u
xr1i  r1_8  tail  vss       rppd w=1u l=5.72u
xr2_01 tail  r2_1  vss       rppd w=1u l=5.72u             ; R2 42 kohm, sets the zero of the temperature coefficient
xr2_02 r2_1  r2_2  vss       rppd w=1u l=5.72u
xr2_03 r2_2  r2_3  vss       rppd w=1u l=5.72u
xr2_04 r2_3  r2_4  vss       rppd w=1u l=5.72u
xr2_05 r2_4  r2_5  vss       rppd w=1u l=5.72u
xr2_06 r2_5  r2_6  vss       rppd w=1u l=5.72u
xr2_07 r2_6  r2_7  vss       rppd w=1u l=5.72u
xr2_08 r2_7  r2_8  vss       rppd w=1u l=5.72u
xr2_09 r2_8  r2_9  vss       rppd w=1u l=5.72u
xr2_10 r2_9  r2_10 vss       rppd w=1u l=5.72u
xr2_11 r2_10 r2_11 vss       rppd w=1u l=5.72u
xr2_12 r2_11 r2_12 vss       rppd w=1u l=5.72u
xr2_13 r2_12 r2_13 vss       rppd w=1u l=5.72u
xr2_14 r2_13 r2_14 vss       rppd w=1u l=5.72u
xr2_15 r2_14 r2_15 vss       rppd w=1u l=5.72u
xr2_16 r2_15 r2_16 vss       rppd w=1u l=5.72u
xr2_17 r2_16 r2_17 vss       rppd w=1u l=5.72u
xr2_18 r2_17 r2_18 vss       rppd w=1u l=5.72u
xr2_19 r2_18 r2_19 vss       rppd w=1u l=5.72u
xr2_20 r2_19 r2_20 vss       rppd w=1u l=5.72u
xr2_21 r2_20 r2_21 vss       rppd w=1u l=5.72u
xr2_22 r2_21 r2_22 vss       rppd w=1u l=5.72u
xr2_23 r2_22 r2_23 vss       rppd w=1u l=5.72u
xr2_24 r2_23 r2_24 vss       rppd w=1u l=5.72u
xr2_25 r2_24 r2_25 vss       rppd w=1u l=5.72u
xr2_26 r2_25 r2_26 vss       rppd w=1u l=5.72u
xr2_27 r2_26 r2_27 vss       rppd w=1u l=5.72u
xr2_28 r2_27 vss   vss       rppd w=1u l=5.72u

* ------------------------------------------------------------------------------
* Cascodes and mirror
* ------------------------------------------------------------------------------
* The loop senses at d1. With the diode on the Q2 side, a vb above the
* balance draws more from Q1 and pulls d1 and the follower down.
xmc1  d1   vcas c1   vss  sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmc2  d2   vcas c2   vss  sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp2  d2   d2   vin  vin  sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u     ; long for matching
xmp1  d1   d2   vin  vin  sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcd1  d1   vss           cap_cmim w=26u l=26u           ; 1 pF, dominant pole

* vcas is one VGS above vref, so the collectors sit near vref. Its current
* comes from the mirror, so it does not follow vin, and xmpk keeps it alive
* without the core, because a cascode bias fed by the mirror alone held the
* core off at vref = 0.87 V with both HBTs saturated.
xmp3  vcas d2   vin  vin  sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; 2 uA
xmpk  vcas enb  vin  vin  sg13_hv_pmos w=0.5u l=40u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; 0.3 uA keep-alive
xmn3  vcas vcas vref vss  sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ------------------------------------------------------------------------------
* Output follower
* ------------------------------------------------------------------------------
xmf   vin  d1   vref vss  sg13_hv_nmos w=16u l=4u as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; long, so vin on its drain barely moves vref
* Ra and Rb are 6 and 39 units of 4.3 kohm.
xra1  vref  ra_1  vss       rppd w=0.5u l=8.2u             ; Ra 25.6 kohm, centres vref over the corners
xra2  ra_1  ra_2  vss       rppd w=0.5u l=8.2u
xra3  ra_2  ra_3  vss       rppd w=0.5u l=8.2u
xra4  ra_3  ra_4  vss       rppd w=0.5u l=8.2u
xra5  ra_4  ra_5  vss       rppd w=0.5u l=8.2u
xra6  ra_5  vb    vss       rppd w=0.5u l=8.2u
xrb01 vb    rb_1  vss       rppd w=0.5u l=8.2u             ; Rb 168 kohm, 6 uA of follower bias
xrb02 rb_1  rb_2  vss       rppd w=0.5u l=8.2u
xrb03 rb_2  rb_3  vss       rppd w=0.5u l=8.2u
xrb04 rb_3  rb_4  vss       rppd w=0.5u l=8.2u
xrb05 rb_4  rb_5  vss       rppd w=0.5u l=8.2u
xrb06 rb_5  rb_6  vss       rppd w=0.5u l=8.2u
xrb07 rb_6  rb_7  vss       rppd w=0.5u l=8.2u
xrb08 rb_7  rb_8  vss       rppd w=0.5u l=8.2u
xrb09 rb_8  rb_9  vss       rppd w=0.5u l=8.2u
xrb10 rb_9  rb_10 vss       rppd w=0.5u l=8.2u
xrb11 rb_10 rb_11 vss       rppd w=0.5u l=8.2u
xrb12 rb_11 rb_12 vss       rppd w=0.5u l=8.2u
xrb13 rb_12 rb_13 vss       rppd w=0.5u l=8.2u
xrb14 rb_13 rb_14 vss       rppd w=0.5u l=8.2u
xrb15 rb_14 rb_15 vss       rppd w=0.5u l=8.2u
xrb16 rb_15 rb_16 vss       rppd w=0.5u l=8.2u
xrb17 rb_16 rb_17 vss       rppd w=0.5u l=8.2u
xrb18 rb_17 rb_18 vss       rppd w=0.5u l=8.2u
xrb19 rb_18 rb_19 vss       rppd w=0.5u l=8.2u
xrb20 rb_19 rb_20 vss       rppd w=0.5u l=8.2u
xrb21 rb_20 rb_21 vss       rppd w=0.5u l=8.2u
xrb22 rb_21 rb_22 vss       rppd w=0.5u l=8.2u
xrb23 rb_22 rb_23 vss       rppd w=0.5u l=8.2u
xrb24 rb_23 rb_24 vss       rppd w=0.5u l=8.2u
xrb25 rb_24 rb_25 vss       rppd w=0.5u l=8.2u
xrb26 rb_25 rb_26 vss       rppd w=0.5u l=8.2u
xrb27 rb_26 rb_27 vss       rppd w=0.5u l=8.2u
xrb28 rb_27 rb_28 vss       rppd w=0.5u l=8.2u
xrb29 rb_28 rb_29 vss       rppd w=0.5u l=8.2u
xrb30 rb_29 rb_30 vss       rppd w=0.5u l=8.2u
xrb31 rb_30 rb_31 vss       rppd w=0.5u l=8.2u
xrb32 rb_31 rb_32 vss       rppd w=0.5u l=8.2u
xrb33 rb_32 rb_33 vss       rppd w=0.5u l=8.2u
xrb34 rb_33 rb_34 vss       rppd w=0.5u l=8.2u
xrb35 rb_34 rb_35 vss       rppd w=0.5u l=8.2u
xrb36 rb_35 rb_36 vss       rppd w=0.5u l=8.2u
xrb37 rb_36 rb_37 vss       rppd w=0.5u l=8.2u
xrb38 rb_37 rb_38 vss       rppd w=0.5u l=8.2u
xrb39 rb_38 vss   vss       rppd w=0.5u l=8.2u

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* While vb is below one threshold xmsu lifts d1 from vin, and once the core
* conducts xmsd takes its gate down.
xmsp  sg   enb  vin  vin  sg13_hv_pmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; about 1 uA, off with en low
xmsd  sg   vb   vss  vss  sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsu  vin  sg   d1   vss  sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends bandgap
