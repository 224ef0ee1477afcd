* ==============================================================================
* regulator.sp: 2.5 V low-dropout regulator for vdda
* ==============================================================================
* A two-stage Miller amplifier on vin drives the pass gate through a cascoded
* driver into a diode referenced to vin, so the gate rides on vin. The output
* capacitor sets the dominant pole, and the Miller zero-nulling resistor makes
* the amplifier flat above its zero, which keeps the loop first order at the
* crossover over the whole load range.
*
* sense is the Kelvin tap of the feedback network and meets vdda at the load.

.subckt regulator vin vdda sense en vref pgood vdd vss

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
xmpi  enb  vss  vin  vin  sg13_hv_pmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; about 1 uA pull-up
xmni  enb  en   vss  vss  sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; wins over xmpi at en = 1.14 V
xmoff o2   enb  vss  vss  sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; holds the driver off
* The driver is also held off until the cascode bias ncg is up, because the
* PMOS bias overshoots while the bias cell starts and would turn the pass
* device on before the loop is in control.
xmhp  hold vss  vin  vin  sg13_hv_pmos w=0.5u l=40u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; about 0.3 uA
xmhn  hold ncg  vss  vss  sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmoh  o2   hold vss  vss  sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Amplifier bias
* ------------------------------------------------------------------------------
* A constant-gm cell on vin. Its current follows rppd and temperature but not
* vin. It shares the cascode bias ncg of the gate driver.
xmb   nbp  nbp  vin  vin  sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; 5 uA, gm/ID 9
xmbm  nbn  nbp  vin  vin  sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn1  nbn  nbn  vss  vss  sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; moderate inversion
xmn2  nd2  nbn  nrs  vss  sg13_hv_nmos w=40u l=2u ng=2 as=10.2p ad=6.8p ps=61.36u pd=40.68u  ; 4:1 sets the drop across xrs
xmcn  nbp  ncg  nd2  vss  sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; cascode, cuts the cell's vin sensitivity from 4 to 0.4 %/V
xrs   nrs  vss  vss       rppd w=1u l=57u               ; 14.9 kohm, 5 uA
xmbo  nbn  enb  vss  vss  sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; holds the cell off
* The start-up pulls nbp down until xmn1 carries its share of the cell
* current, so it never drives the bias past its level.
xms1  nst  enb  vin  vin  sg13_hv_pmos w=0.5u l=40u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; about 0.3 uA, off with en low
xms2  nst  nbn  vss  vss  sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u   ; sinks xms1 well below the cell's nbn
xms3  nbp  nst  vss  vss  sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* xcbp ties every PMOS bias gate to vin above a few hundred kHz, where the
* cell's own tracking fails.
xcbp  nbp  vin           cap_cmim w=58u l=58u           ; 5 pF

* ------------------------------------------------------------------------------
* Soft start and reference filter
* ------------------------------------------------------------------------------
* The amplifier follows the filtered reference up from zero, so vdda ramps
* under loop control and no start-up current is needed. Once vdda is good,
* xmsw opens and xrf2 with xcf2 filter the reference from 13 kHz up, because
* the bandgap passes about -45 dB of vin ripple at 100 kHz.
xrss  vref vs1   vss     rppd w=0.5u l=196u             ; 100 kohm, 0.7 us ramp with xcss and xcf2
xcss  vs1  vss           cap_cmim w=36.5u l=36.5u       ; 2 pF
xrf2  vs1  vsoft vss     rhigh w=0.5u l=920u            ; 2.5 Mohm
xcf2  vsoft vss          cap_cmim w=58u l=58u           ; 5 pF
xmsw  vs1  byp  vsoft vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; bypass while vdda is not good
* byp falls slowly once vdda is good, so vsoft has reached the reference when
* xmsw opens.
xmbp  byp  good vin  vin  sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbn  byp  good nbd  vss  sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbd  nbd  nbn  vss  vss  sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; about 0.3 uA from the bias cell
xcbyp byp  vss           cap_cmim w=26u l=26u           ; 1 pF, opens xmsw about 5 us after vdda is good
* xmsb loads vdda with about 0.3 mA until byp falls, which speeds the no-load
* loop through the soft start and drains its overshoot.
xmsb  vdda byp  nsb  vss  sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrsb  nsb  vss  vss       rppd w=1u l=31u               ; 8 kohm, 0.3 mA with byp at vin

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------
* The pair is degenerated by xrdeg, so its transconductance is about 1/xrdeg
* whatever the corner does to the MOS. xrdeg and xrz are rppd, because the
* temperature coefficient of rhigh moved the amplifier's zero onto the no-load
* crossover at 125 C with bcs resistors. Each device sits in its own well, so
* the body effect does not lift the tails with vin and kick the reference.
xmt1  t1   nbp  vin  vin  sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u     ; 10 uA per side
xmt2  t2   nbp  vin  vin  sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrdeg t1   t2   vss       rppd w=0.5u l=196u            ; 100 kohm, 10 uS
xm1   m    fb   t1   t1   sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u    ; gm/ID 14, weak inversion
xm2   o1   vsoft t2  t2   sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm3   m    m    vss  vss  sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u     ; long for output resistance
xm4   o1   m    vss  vss  sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ------------------------------------------------------------------------------
* Second stage and Miller compensation
* ------------------------------------------------------------------------------
* The second stage is NMOS so that o1 and o2 are both held to vss. Its load is
* the one current source on vin whose ripple reaches the loop.
xmt5  o2   nbp  vin  vin  sg13_hv_pmos w=12u l=2u as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; 30 uA load
xm5   o2   o1   vss  vss  sg13_hv_nmos w=12u l=2u as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; three times xm4 for no systematic offset
xrz   o1   nz   vss       rppd w=0.5u l=196u            ; 100 kohm, amplifier gain 1.0 above the zero
xcc   nz   o2   cap_cmim w=83.6u l=83.6u                 ; 10.5 pF, zero near 150 kHz

* ------------------------------------------------------------------------------
* Gate driver and pass device
* ------------------------------------------------------------------------------
xm6   dc   o2   vss  vss  sg13_hv_nmos w=80u l=0.5u ng=4 as=20.4p ad=13.6p ps=122.04u pd=81.36u  ; up to 1 mA at full load
* The pass gate follows vin, so without xm6c the driver's own output
* conductance turns supply ripple into pass current at the mirror ratio.
xm6c  pg   ncg  dc   vss  sg13_hv_nmos w=80u l=1u ng=4 as=20.4p ad=13.6p ps=122.04u pd=81.36u  ; cascode, keeps vin off the driver current
xmcb  ncg  nbp  vin  vin  sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; 5 uA into the cascode bias
xmc1  ncg  ncg  nc1  vss  sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u     ; two VGS, about 1.8 V
xmc2  nc1  nc1  vss  vss  sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xccg  ncg  vss           cap_cmim w=41u l=41u           ; 2.5 pF holds the cascode gate against vin ripple in xmcb
xmd   pg   pg   vin  vin  sg13_hv_pmos w=460u l=1.15u ng=8 as=82.1p ad=78.2p ps=500u pd=469.4u ; 1:20 with the pass device, gate pole above the crossover
xrpg  vin  pg   vss       rppd  w=1u l=38u              ; 10 kohm holds the gate pole up at light load
xmp   vdda pg   vin  vin  sg13_hv_pmos w=9200u l=1.15u ng=184 as=1590p ad=1564p ps=9417u pd=9262u  ; 20 mA at 1.07 V VSG, gds 0.65 mS at slow

* ------------------------------------------------------------------------------
* Over-voltage clamp
* ------------------------------------------------------------------------------
* The pass device can only source, and after a load release or a start-up
* overshoot vdda would fall only through the bleed. Once ovt passes vref, that
* is once vdda is 2.5% high, the ovt side's current exceeds the vref side's
* copy at ovc, the excess flows into xmvd, and xmsnk sinks 250 times as much
* from vdda, up to 2.5 mA. In normal operation xmv7 holds ovc at vss, so the
* sink is off at every corner. The clamp is a transconductor, not a
* comparator, because a comparator with a sink of a few mA oscillated
* against the output capacitor.
xmt7  t7   nbn  vss  vss  sg13_hv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u   ; 10 uA tail
xmv1  ova  ovt  t7   vss  sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmv2  ovb  vref t7   vss  sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmv3  ova  ova  vin  vin  sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmv4  ovc  ova  vin  vin  sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u     ; ovt side to ovc
xmv5  ovb  ovb  vin  vin  sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmv6  ovn  ovb  vin  vin  sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmv8  ovn  ovn  vss  vss  sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmv7  ovc  ovn  vss  vss  sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; vref side from ovc
xmvd  ovc  ovc  vss  vss  sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmvo  ovc  enb  vss  vss  sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; off with en low
xmsnk vdda ovc  vss  vss  sg13_hv_nmos w=250u l=1u ng=10 as=63.75p ad=42.5p ps=380.1u pd=253.4u  ; 250 times xmvd

* ------------------------------------------------------------------------------
* Output capacitor and bleed
* ------------------------------------------------------------------------------
xcout vdda vss  cap_cmim w=30u l=30u m=740                ; 1.0 nF, 0.67 mm2
xcmos vss  vdda vss  vss  sg13_hv_nmos w=100u l=4u ng=10 as=34p ad=34p ps=220u pd=220u m=960 ; 1.5 nF of gate oxide, 0.38 mm2
xrbl  vdda vss  vss       rhigh w=0.5u l=11.5u           ; 31 kohm, 80 uA sets the no-load crossover

* ------------------------------------------------------------------------------
* Feedback network
* ------------------------------------------------------------------------------
* One resistor type sets the ratio, so vdda is 2.5/1.2 of vref at every
* corner. pgt sits 2% above fb for the power-good comparator and ovt 2.5%
* below it for the over-voltage clamp.
xr1   sense pgt vss       rhigh w=0.5u l=46.8u          ; 127.55 kohm
xr2   pgt  fb   vss       rhigh w=0.5u l=0.9u           ; 2.45 kohm
* xcff adds a zero near 12 MHz, which lifts the margin at full load where the
* gate and amplifier poles crowd the crossover.
xcff  sense fb            cap_cmim w=8u l=8u            ; 0.1 pF
xr3a  fb   ovt  vss       rhigh w=0.5u l=1.08u          ; 2.93 kohm
xr3b  ovt  vss  vss       rhigh w=0.5u l=43u            ; 117.07 kohm

* ------------------------------------------------------------------------------
* Power good
* ------------------------------------------------------------------------------
* cmp falls once pgt passes vref, that is once vdda is within 2% of its
* level. xmq trips at the mirror's balance, and its output is moved to vdd
* for the logic.
xmt6  t6   nbn  vss  vss  sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u     ; 2 uA tail
xmg1  cmp  pgt  t6   vss  sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmg2  gm   vref t6   vss  sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmg3  gm   gm   vin  vin  sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmg4  cmp  gm   vin  vin  sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmq   good cmp  vin  vin  sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; 1 uA at the balance
xmql  good nbn  vss  vss  sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; 0.5 uA
xmgo  good enb  vss  vss  sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; low while en is low
xmgh  good hold vss  vss  sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; and until the bias is up
xmpd  pgb  good vss  vss  sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpu  pgb  vss  vdd  vdd  sg13_lv_pmos w=0.3u l=4u as=0.1p ad=0.1p ps=1.28u pd=1.28u     ; about 1 uA from vdd
xmop  pgood pgb vdd  vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmon  pgood pgb vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends regulator
