* ==============================================================================
* out_buffer.sp: CML clock buffer from the tank to the spine
* ==============================================================================

.subckt out_buffer inp inn outp outn ibias vdda vss

* ------------------------------------------------------------------------------
* Input coupling
* ------------------------------------------------------------------------------
* The tank sits at vdda, so the pair is AC coupled. Each base is biased from its
* own collector through rhigh, which holds the pair near Vce = VBE without a
* reference. The small coupling capacitor passes about 0.7 of the tank swing to
* the base, which switches the pair fully at a 0.7 V tank and keeps the peak
* forward Vbc below 0.6 V.
xc1   inp  b1   cap_cmim w=3.2u l=3.2u              ; 15 fF, divides with about 7 fF of base
xc2   inn  b2   cap_cmim w=3.2u l=3.2u              ; matches xc1
xrb1  outn b1   vss rhigh w=0.5u l=10u              ; 30 kohm, far above the 1 kohm base reactance
xrb2  outp b2   vss rhigh w=0.5u l=10u              ; matches xrb1

* ------------------------------------------------------------------------------
* Switching pair and loads
* ------------------------------------------------------------------------------
* Self-heating is off (selft=0) in every npn13G2 because ngspice's VBIC
* temperature limiter can receive NaN at a 5 ps step and stop the transient.
* The loads are sized for the bcs resistor corner, where rppd is 10% low, and
* for the tank's common-mode ripple at 2f, which cancels most of the tail
* ripple that had lifted the swing. At 0.32 V a side the swing there was only
* 0.56 V pp differential.
xq1   outn b1   tail vss npn13G2 Nx=1 selft=0      ; 2 mA, same current density as Nx = 2 at 4 mA
xq2   outp b2   tail vss npn13G2 Nx=1 selft=0      ; matches xq1
xrl1  vdda outn vss rppd w=1.6u l=0.96u           ; 200 ohm, 0.39 V swing at 2 mA
xrl2  vdda outp vss rppd w=1.6u l=0.96u           ; matches xrl1

* ------------------------------------------------------------------------------
* Tail mirror
* ------------------------------------------------------------------------------
* The mirror is MOS because an HBT tail loses twenty base currents from the
* 100 uA diode and drifts with the current gain over the corners.
xmd   ibias ibias vss vss sg13_hv_nmos w=20u l=1u ng=2 as=4.4p ad=3.4p ps=22u pd=20.7u       ; port at 0.85 to 1.0 V
xmt   tail  ibias vss vss sg13_hv_nmos w=20u l=1u ng=2 m=19 as=4.4p ad=3.4p ps=22u pd=20.7u  ; 19 rather than 20 offsets the higher tail Vds

.ends out_buffer
