* ==============================================================================
* out_buffer.sp: CML clock buffer from the tank to the spine
* ==============================================================================

.subckt out_buffer inp inn outp outn ibias vdda vss

* ------------------------------------------------------------------------------
* Input coupling
* ------------------------------------------------------------------------------
* The tank sits at vdda, so the pair is AC coupled. Each base is biased from its
* own collector through rhigh, which holds the pair near Vce = VBE without a
* reference. The small coupling capacitor halves the tank swing at the base,
* which keeps the pair out of saturation and the load on the tank low.
xc1   inp  b1   cap_cmim w=3.2u l=3.2u              ; 15 fF, divides with about 25 fF of base
xc2   inn  b2   cap_cmim w=3.2u l=3.2u              ; matches xc1
xrb1  outn b1   vss rhigh w=0.5u l=10u              ; 30 kohm, far above the 1 kohm base reactance
xrb2  outp b2   vss rhigh w=0.5u l=10u              ; matches xrb1

* ------------------------------------------------------------------------------
* Switching pair and loads
* ------------------------------------------------------------------------------
* Self-heating is off (selft=0) in every npn13G2 because ngspice's VBIC
* temperature limiter can receive NaN at a 5 ps step and stop the transient.
xq1   outn b1   tail vss npn13G2 Nx=2 selft=0      ; 4 mA peak, half the Nx = 2 limit
xq2   outp b2   tail vss npn13G2 Nx=2 selft=0      ; matches xq1
xrl1  vdda outn vss rppd w=4u l=0.96u             ; 80 ohm, 0.32 V swing at 4 mA
xrl2  vdda outp vss rppd w=4u l=0.96u             ; matches xrl1

* ------------------------------------------------------------------------------
* Tail mirror
* ------------------------------------------------------------------------------
* The mirror is MOS because an HBT tail loses forty base currents from the
* 100 uA diode and drifts with the current gain over the corners.
xmd   ibias ibias vss vss sg13_hv_nmos w=20u l=1u ng=2 as=4.4p ad=3.4p ps=22u pd=20.7u       ; port at 0.85 to 1.0 V
xmt   tail  ibias vss vss sg13_hv_nmos w=20u l=1u ng=2 m=39 as=4.4p ad=3.4p ps=22u pd=20.7u  ; 39 rather than 40 offsets the higher tail Vds

.ends out_buffer
