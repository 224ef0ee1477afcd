* ==============================================================================
* bias.sp: 100 uA bias currents for the vdda blocks
* ==============================================================================
* The reference is a self-biased Brokaw cell. Its emitter resistor xr2 is rhigh
* while xr1 and xr3 are rppd, so the PTAT term scales with rhigh/rppd. That ratio
* rises in the wcs corner about as fast as rppd does, which cancels most of the
* process spread of the V/R output current.

.subckt bias en vref ibias_dco ibias_div1 ibias_div2 ibias_c2c ibias_out vdda vss

* ------------------------------------------------------------------------------
* Brokaw core
* ------------------------------------------------------------------------------
* Self-heating is off (selft=0) in every npn13G2 because ngspice's VBIC
* temperature limiter can receive NaN at a 5 ps step and stop the transient.
xq1   c1   vref   tail vss  npn13G2 Nx=1 selft=0          ; 42 uA, unit device
xq2   c2   vref   e2   vss  npn13G2 Nx=1 m=8 selft=0      ; 8:1 gives 54 mV of delta VBE
xr1   e2   tail vss       rppd  w=1u l=5u               ; 1.37 kohm sets 42 uA per side
xr2   tail vss  vss       rhigh w=1u l=6.5u             ; 9.4 kohm lifts vref to 1.58 V
xm1   d1   d1   vdda vdda sg13_hv_pmos w=40u l=1u ng=4 as=10.2p ad=6.8p ps=62u pd=41.4u  ; low VSG keeps Q1 out of saturation
xm2   x    d1   vdda vdda sg13_hv_pmos w=40u l=1u ng=4 as=10.2p ad=6.8p ps=62u pd=41.4u  ; matches xm1

* Both collectors reach the mirror through NMOS cascodes gated by vdda. They
* clamp the collectors one threshold below vdda, which keeps the HBT Vce low
* while x sits at vdda during start-up.
xmc1  d1   vdda c1   vss  sg13_hv_nmos w=40u l=0.5u ng=4 as=8.2p ad=6.8p ps=44u pd=41.4u  ; wide to cut the drop at the slow corner
xmc2  x    vdda c2   vss  sg13_hv_nmos w=40u l=0.5u ng=4 as=8.2p ad=6.8p ps=44u pd=41.4u  ; matches xmc1

* ------------------------------------------------------------------------------
* V/R converter
* ------------------------------------------------------------------------------
* The converter device drives vref from vdda and closes the loop through x. The
* MIM on x forms the dominant pole whether or not the output gates hang on it.
xmd   vref   x    vdda vdda sg13_hv_pmos w=80u l=1u ng=8 as=17p ad=13.6p ps=103u pd=82.7u    ; unit of the output mirror
xcx   x    vdda           cap_cmim w=26u l=26u          ; 1 pF, as much as the five output gates
xr3   vref vss  vss       rppd  w=1u l=60u              ; 15.6 kohm, 100 uA at vref = 1.58 V
xcref vref vss           cap_cmim w=26u l=26u          ; 1 pF, keeps the loop deck's Newton off vref at tank crossings

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
xo1   ibias_dco  g vdda vdda sg13_hv_pmos w=80u l=1u ng=8 as=17p ad=13.6p ps=103u pd=82.7u  ; 1:1 with xmd
xo2   ibias_div1 g vdda vdda sg13_hv_pmos w=80u l=1u ng=8 as=17p ad=13.6p ps=103u pd=82.7u  ; 1:1 with xmd
xo3   ibias_div2 g vdda vdda sg13_hv_pmos w=80u l=1u ng=8 as=17p ad=13.6p ps=103u pd=82.7u  ; 1:1 with xmd
xo4   ibias_c2c  g vdda vdda sg13_hv_pmos w=80u l=1u ng=8 as=17p ad=13.6p ps=103u pd=82.7u  ; 1:1 with xmd
xo5   ibias_out  g vdda vdda sg13_hv_pmos w=80u l=1u ng=8 as=17p ad=13.6p ps=103u pd=82.7u  ; 1:1 with xmd

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
xmps  st   vss  vdda vdda sg13_hv_pmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; about 1 uA pull-up
xmsn  st   vref   vss  vss  sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; releases once vref passes one Vth
xmsu  x    st   vss  vss  sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; pulls x low from the zero state

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
* dis and on are vdda-level copies of en. The core runs whenever vdda is up,
* because the regulator takes its reference from vref before en is asserted.
* When en is low the output gates g are cut from x and held at vdda, so every
* output carries no current.
xmpa  dis  vss  vdda vdda sg13_hv_pmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; about 1 uA pull-up
xmna  dis  en   vss  vss  sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; wins over xmpa at en = 1.14 V
xmpb  on   vss  vdda vdda sg13_hv_pmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; about 1 uA pull-up
xmnb  on   dis  vss  vss  sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; wins over xmpb
xmtn  gs   on   x    vss  sg13_hv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.7u pd=20.7u   ; gate switch, x sits near vdda - 1 V
xmtp  gs   dis  x    vdda sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.7u pd=20.7u   ; gate switch

* ------------------------------------------------------------------------------
* Soft enable
* ------------------------------------------------------------------------------
* The outputs feed about 13 mA of vdda tails, so g follows the gate switch
* through xrg and ramps in over about 0.5 us instead of switching the whole
* load onto the regulator at once. xmpx releases g more slowly still. xmby
* shorts xrg once late has fallen, 0.8 to 2.5 us after en, because the
* thermal noise of xrg alone about doubles the output noise below 1 MHz.
* xmpl re-arms late as soon as en falls, so a quick restart is soft as well.
* xrg is rppd because rhigh's temperature coefficient stretched the ramp to
* the end of the BIAS state at -40 C.
xrg   gs   g    vss       rppd  w=0.5u l=210u           ; 110 kohm, 1% settling about 1.4 us after en
xcg   g    vdda           cap_cmim w=18u l=18u          ; 0.5 pF beside the five output gates
xmpx  g    on   vdda vdda sg13_hv_pmos w=0.5u l=60u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; about 0.3 uA, 1.5 us turn-off
xmby  g    late x    vdda sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.7u pd=20.7u   ; matches xmtp
xrd   dis  late vss       rhigh w=0.5u l=368u           ; 1 Mohm
xcd   late vss            cap_cmim w=25.8u l=25.8u      ; 1 pF, xmby closes 0.8 to 2.5 us after en
xmpl  late on   vdda vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; resets late within 10 ns

.ends bias
