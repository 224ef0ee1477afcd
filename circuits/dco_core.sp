* ==============================================================================
* dco_core.sp: cross-coupled HBT core of the LC DCO
* ==============================================================================
* The bases meet the opposite collectors through MIM capacitors and sit near
* 0.8 vdda, so the tank can swing past Vbe without saturating the pair. The
* tail capacitor shunts the mirror noise near 2f0 to vss, after "A 10 GHz LC
* Voltage-Controlled Oscillator in 0.25 um CMOS", sections 2.3 and 2.4.
*
* en switches the tail source softly. The tail mirror is hv NMOS because
* its drain rises above 1.32 V when en is low.

.subckt dco_core tank_p tank_n ibias en vdda vss

* ------------------------------------------------------------------ switching pair
* Self-heating is off (selft=0) because ngspice's VBIC temperature limiter
* can receive NaN at a 5 ps step and stop the transient.
Xq1     tank_p  base_p  tail    vss     npn13G2 Nx=4 selft=0                ; 5.0 mA peak, under the 3 mA per Nx limit
Xq2     tank_n  base_n  tail    vss     npn13G2 Nx=4 selft=0

* ------------------------------------------------------------------ base coupling and bias
Xcc1    tank_n  base_p          cap_cmim    w=10u l=10u                     ; 150 fF, about 0.65 of the swing reaches the base
Xcc2    tank_p  base_n          cap_cmim    w=10u l=10u
Xrb1    base_p  vbase   vss     rhigh       w=1u l=3.4u                     ; 5 k, under 2% tank loss
Xrb2    base_n  vbase   vss     rhigh       w=1u l=3.4u
Xrtop   vdda    vbase   vss     rhigh       w=1u l=2.7u                     ; 4 k over 16 k, DC Vce near 1.4 V
Xrbot   vbase   vss     vss     rhigh       w=1u l=11.2u

* ------------------------------------------------------------------ tail
Xref    ibias   ibias   vss     vss     sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u      ; ibias port near 0.9 V
Xtail   tail    ibias   src     vss     sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u m=54 ; 5.0 mA for 0.7 V peak on the extracted banks at slow
Xctail  tail    vss             cap_cmim    w=25.8u l=25.8u                 ; 1 pF, 20 ohm at 2f0
Xen     src     gen     vss     vss     sg13_lv_nmos w=200u l=0.13u ng=40 ad=38p as=39.5p pd=215.2u ps=225.8u  ; 3 ohm, 14 mV drop

* ------------------------------------------------------------------ soft enable
* The tail is 5 mA of vdda load, so Xen turns on and off slowly. Xcm makes
* Xen a Miller integrator: the gate rests near threshold while src slews
* through the range in which Xtail takes up its current, so the current
* ramps in over 0.2 to 0.5 us. Xrg is rppd because the temperature
* coefficient of rhigh stretched the ramp past 1 us at -40 C.
Xrg     en      gen     vss     rppd        w=0.5u l=290u                   ; 151 k, 1% settling within 0.9 us
Xcm     gen     src             cap_cmim    w=25.8u l=25.8u                 ; 1 pF

.ends dco_core
