* ==============================================================================
* vddq_reg.sp: quiet 1.2 V rail for the timing path
* ==============================================================================
* A five-transistor amplifier on vdda drives a PMOS pass device, and vddq
* follows the filtered vref in unity gain. The decoupling capacitor on vddq
* sets the dominant pole. xrz and xcz hold the gate at a flat gain of about
* two above 0.3 MHz, so the loop is first order at the crossover while the
* amplifier keeps its full gain at DC. xcz goes to vdda, so the gate follows
* vdda ripple above the zero and the pass current does not.
*
* sense is the Kelvin tap of the feedback and meets vddq at the load. Only
* devices that can see more than 1.5 V across a terminal pair are hv.

.subckt vddq_reg vdda vref vddq sense vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xrb   vdda nb   vss       rhigh w=0.5u l=77u            ; 210 kohm, about 10 uA from vdda
xmb   nb   nb   vss  vss  sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; 5 uA/um, gm/ID 10

* ------------------------------------------------------------------------------
* Reference filter
* ------------------------------------------------------------------------------
* vddq copies vref in unity gain, so the bandgap's own vin ripple passes.
* The filter takes it down above 0.5 MHz. A lower corner would leave vddq
* settling for tens of us after vdda is good, when the sequencer already
* counts the DCO.
xrf   vref vrf  vss       rhigh w=0.5u l=55u            ; 150 kohm, no DC current
xcf   vrf  vss            cap_cmim w=36.5u l=36.5u      ; 2 pF, 0.3 us

* ------------------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------------------
xmt   tail nb   vss  vss  sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u    ; 40 uA, four times xmb, drain below 0.6 V
xm1   dm   sense tail vss sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u    ; 1 uA/um, gm/ID 13.6, about 270 uS
xm2   gate vrf  tail vss  sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm3   dm   dm   vdda vdda sg13_hv_pmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u  ; 0.5 uA/um, gm/ID 9.5, gm/gds 665
xm4   gate dm   vdda vdda sg13_hv_pmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------
xrz   gate nz   vss       rppd w=1u l=31u               ; 8 kohm, flat gain 2 with xm2
xcz   nz   vdda           cap_cmim w=70u l=70u m=9      ; 66 pF, zero near 0.3 MHz

* ------------------------------------------------------------------------------
* Pass device, bleed and decoupling
* ------------------------------------------------------------------------------
xmp   vddq gate vdda vdda sg13_hv_pmos w=200u l=0.5u ng=10 as=40.8p ad=34p ps=250u pd=208u  ; 2 mA at 1.2 V VSG at slow, 0.4 pF gate
* The bleed keeps the pass device near 1 mS with no load, which holds the
* crossover above the zero.
xmbl  vddq nb   vss  vss  sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u    ; 50 uA, five times xmb
* The decoupling holds the up to 1.2 pC per reference cycle that the
* dividers and the TDC draw about their mean to 5 mV.
xcq   vddq vss            cap_cmim w=30u l=30u m=185    ; 250 pF, 0.17 mm2

.ends vddq_reg
