* ==============================================================================
* fine_array.sp: seven-bit MOS varactor fine tuning array
* ==============================================================================
* Every unit is an sg13_lv_nmos varactor whose gate meets the tank through its
* own minimum cap_cmim and is biased from vb through rhigh, as in "A 10 GHz LC
* Voltage-Controlled Oscillator in 0.25 um CMOS", section 2.3. The MIM blocks
* the tank DC, so low-frequency noise on the code lines and wells stays off the
* tank. A high bit drives the channel (source and drain) to vdd, turns the
* unit off and lowers its capacitance, so the frequency rises with the code.
*
* The kit svaricap is not used because it stops a transient above 50 C. The
* varactors use the quasi-static card (rfmode=0), because the rfmode=1 card
* (NQS PSP with a substrate network) stops the 5 ps DCO transient with
* "Timestep too small" on a channel node held at 0 V. A second minimum MIM
* from each gate to vss lowers the gate swing, so rhigh can be short enough
* for a 0.2 ns gate time constant without loading the tank.
*
* Bits 0 and 1 use longer varactors than the unit. Their single steps in the
* oscillating tank at the slow corner came out 16% and 11% light with equal
* units, while bits 2 to 6 scale with their unit count. Bit 0 was fitted to the
* 60 to 68 code steps of the dco testbench at the slow corner, and bit 1 to the
* same steps on the extracted array, whose plate ends add more tank-to-gate
* wiring to a unit of bit 1 than to one of bit 6.

.subckt fine_array tank_p tank_n f0 f1 f2 f3 f4 f5 f6 vdd vss

* ----------------------------------------------------------------- gate bias
* vb sits at 0.54 vdd. Code edges kick it by up to 90 mV, and every varactor
* terminal pair still stays below 1.2 V with the tank swinging 0.5 V peak.
Xbtop  vdd    vb     vss           rhigh        w=0.5u l=27u          ; 7 uA divider
Xbbot  vb     vss    vss           rhigh        w=0.5u l=33u
Xbdec  vb     vss                  cap_cmim     w=36u l=36u           ; holds vb through code-edge kicks

* ---------------------------------------------------- bit 0, one long unit a side
Xd0    ch0    f0     vdd    vss    sg13g2_buf_1                       ; smallest cell
Xcp0   tank_p gp0                  cap_cmim     w=1.15u l=1.3u  m=1   ; 1.3 um tall for the fine span in bands, sets the LSB
Xfp0   gp0    vss                  cap_cmim     w=1.15u l=1.14u m=1   ; gate load, cuts the rhigh loss
Xvp0   ch0    gp0    ch0    vss    sg13_lv_nmos w=0.6u l=0.52u m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; step 19% above the unit, fitted in the tank
Xrp0   gp0    vb     vss           rhigh        w=0.5u l=12u m=1      ; 35 kohm, 0.2 ns at the gate
Xcn0   tank_n gn0                  cap_cmim     w=1.15u l=1.3u  m=1
Xfn0   gn0    vss                  cap_cmim     w=1.15u l=1.14u m=1
Xvn0   ch0    gn0    ch0    vss    sg13_lv_nmos w=0.6u l=0.52u m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xrn0   gn0    vb     vss           rhigh        w=0.5u l=12u m=1

* ------------------------------------------------ bit 1, 2 long units a side
Xd1    ch1    f1     vdd    vss    sg13g2_buf_1                       ; smallest cell
Xcp1   tank_p gp1                  cap_cmim     w=1.15u l=1.3u  m=2
Xfp1   gp1    vss                  cap_cmim     w=1.15u l=1.14u m=2
Xvp1   ch1    gp1    ch1    vss    sg13_lv_nmos w=0.6u l=0.45u m=2 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; fitted on the extracted array
Xrp1   gp1    vb     vss           rhigh        w=0.5u l=12u m=2
Xcn1   tank_n gn1                  cap_cmim     w=1.15u l=1.3u  m=2
Xfn1   gn1    vss                  cap_cmim     w=1.15u l=1.14u m=2
Xvn1   ch1    gn1    ch1    vss    sg13_lv_nmos w=0.6u l=0.45u m=2 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xrn1   gn1    vb     vss           rhigh        w=0.5u l=12u m=2

* ----------------------------------------------------- bit 2, 4 units a side
Xd2    ch2    f2     vdd    vss    sg13g2_buf_1                       ; one buf_1 drive per 4 units, 87 ps skew at slow
Xcp2   tank_p gp2                  cap_cmim     w=1.15u l=1.3u  m=4
Xfp2   gp2    vss                  cap_cmim     w=1.15u l=1.14u m=4
Xvp2   ch2    gp2    ch2    vss    sg13_lv_nmos w=0.6u l=0.42u m=4 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 200 aF on minus off at slow, sets the span
Xrp2   gp2    vb     vss           rhigh        w=0.5u l=12u m=4
Xcn2   tank_n gn2                  cap_cmim     w=1.15u l=1.3u  m=4
Xfn2   gn2    vss                  cap_cmim     w=1.15u l=1.14u m=4
Xvn2   ch2    gn2    ch2    vss    sg13_lv_nmos w=0.6u l=0.42u m=4 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xrn2   gn2    vb     vss           rhigh        w=0.5u l=12u m=4

* ----------------------------------------------------- bit 3, 8 units a side
Xd3    ch3    f3     vdd    vss    sg13g2_buf_2                       ; one buf_1 drive per 4 units
Xcp3   tank_p gp3                  cap_cmim     w=1.15u l=1.3u  m=8
Xfp3   gp3    vss                  cap_cmim     w=1.15u l=1.14u m=8
Xvp3   ch3    gp3    ch3    vss    sg13_lv_nmos w=0.6u l=0.42u m=8 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xrp3   gp3    vb     vss           rhigh        w=0.5u l=12u m=8
Xcn3   tank_n gn3                  cap_cmim     w=1.15u l=1.3u  m=8
Xfn3   gn3    vss                  cap_cmim     w=1.15u l=1.14u m=8
Xvn3   ch3    gn3    ch3    vss    sg13_lv_nmos w=0.6u l=0.42u m=8 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xrn3   gn3    vb     vss           rhigh        w=0.5u l=12u m=8

* ---------------------------------------------------- bit 4, 16 units a side
Xd4    ch4    f4     vdd    vss    sg13g2_buf_4                       ; one buf_1 drive per 4 units
Xcp4   tank_p gp4                  cap_cmim     w=1.15u l=1.3u  m=16
Xfp4   gp4    vss                  cap_cmim     w=1.15u l=1.14u m=16
Xvp4   ch4    gp4    ch4    vss    sg13_lv_nmos w=0.6u l=0.42u m=16 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xrp4   gp4    vb     vss           rhigh        w=0.5u l=12u m=16
Xcn4   tank_n gn4                  cap_cmim     w=1.15u l=1.3u  m=16
Xfn4   gn4    vss                  cap_cmim     w=1.15u l=1.14u m=16
Xvn4   ch4    gn4    ch4    vss    sg13_lv_nmos w=0.6u l=0.42u m=16 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xrn4   gn4    vb     vss           rhigh        w=0.5u l=12u m=16

* ---------------------------------------------------- bit 5, 32 units a side
Xd5    ch5    f5     vdd    vss    sg13g2_buf_8                       ; one buf_1 drive per 4 units
Xcp5   tank_p gp5                  cap_cmim     w=1.15u l=1.3u  m=32
Xfp5   gp5    vss                  cap_cmim     w=1.15u l=1.14u m=32
Xvp5   ch5    gp5    ch5    vss    sg13_lv_nmos w=0.6u l=0.42u m=32 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xrp5   gp5    vb     vss           rhigh        w=0.5u l=12u m=32
Xcn5   tank_n gn5                  cap_cmim     w=1.15u l=1.3u  m=32
Xfn5   gn5    vss                  cap_cmim     w=1.15u l=1.14u m=32
Xvn5   ch5    gn5    ch5    vss    sg13_lv_nmos w=0.6u l=0.42u m=32 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xrn5   gn5    vb     vss           rhigh        w=0.5u l=12u m=32

* ---------------------------------------------------- bit 6, 64 units a side
Xd6    ch6    f6     vdd    vss    sg13g2_buf_16                      ; one buf_1 drive per 4 units
Xcp6   tank_p gp6                  cap_cmim     w=1.15u l=1.3u  m=64
Xfp6   gp6    vss                  cap_cmim     w=1.15u l=1.14u m=64
Xvp6   ch6    gp6    ch6    vss    sg13_lv_nmos w=0.6u l=0.42u m=64 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xrp6   gp6    vb     vss           rhigh        w=0.5u l=12u m=64
Xcn6   tank_n gn6                  cap_cmim     w=1.15u l=1.3u  m=64
Xfn6   gn6    vss                  cap_cmim     w=1.15u l=1.14u m=64
Xvn6   ch6    gn6    ch6    vss    sg13_lv_nmos w=0.6u l=0.42u m=64 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xrn6   gn6    vb     vss           rhigh        w=0.5u l=12u m=64

.ends fine_array
