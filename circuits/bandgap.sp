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
xr1   e2   tail vss       rppd w=1u l=53.66u            ; 13.9 kohm, VT ln 8 at 4 uA
xr2   tail vss  vss       rppd w=1u l=167.5u            ; 43.1 kohm, sets the zero of the temperature coefficient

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
xra   vref vb   vss       rppd w=0.5u l=50.58u          ; 25.8 kohm, centres vref over the corners
xrb   vb   vss  vss       rppd w=0.5u l=330.3u          ; 167.9 kohm, 6 uA of follower bias

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* While vb is below one threshold xmsu lifts d1 from vin, and once the core
* conducts xmsd takes its gate down.
xmsp  sg   enb  vin  vin  sg13_hv_pmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; about 1 uA, off with en low
xmsd  sg   vb   vss  vss  sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsu  vin  sg   d1   vss  sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends bandgap
