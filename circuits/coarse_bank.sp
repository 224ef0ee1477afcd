* ==============================================================================
* coarse_bank.sp: six-bit switched MIM coarse tuning bank
* ==============================================================================
* A high bit turns its switch on and adds capacitance, so the frequency falls
* as the code rises.
*
* The drains of an off switch are held near 0.5 V through rhigh, so the
* differential swing and the 2f0 common mode of the tank stay inside 1.2 V on
* every thin-oxide terminal pair. An on switch has its drains near 0.15 V
* rather than 0 V, because the common mode would otherwise add to the full
* gate drive and reach 1.4 V at the fast corner.
*
* Each bit is 2^k copies of the bit 0 cell in MIM area, switch width, junction
* area and wire load, apart from trims below 1% on bits 0, 2, 3 and 4. The trims
* were fitted to the band steps of the oscillating tank, because the rhigh
* parasitics of each bit do not scale with it. Every MIM side is then scaled
* by 1.068, which restores the step lost to the drain-to-source coupling of the
* extracted switch straps.
*
* The layout draws each long rhigh as straight pieces in series, which LVS
* merges: Xfp and Xfn as three, Xup as eight, Xtop as four and Xbot as two.
* Wire loads come from the extracted layout, so none are estimated here.

.subckt coarse_bank tank_p tank_n c0 c1 c2 c3 c4 c5 vdd vss

* ------------------------------------------------------------------ fixed part
Xfixp   tank_p  tank_n  cap_cmim    w=14.31u l=14.31u          ; centres the range; reversed halves balance the bottom plates
Xfixn   tank_n  tank_p  cap_cmim    w=14.31u l=14.31u

* ------------------------------------------------------------------ bit 0
Xinv0   hold0   c0      vdd     vss     sg13g2_inv_1   ; code buffer, keeps the code line off the bias divider
Xdrv0   gate0   hold0   vdd     vss     sg13g2_inv_1
Xcp0    tank_p  sw_p0   cap_cmim    w=3.87u l=3.87u           ; 23.1 fF, step restored for the extracted strap coupling
Xcn0    tank_n  sw_n0   cap_cmim    w=3.87u l=3.87u
Xsw0    sw_p0   gate0   sw_n0   vss     sg13_lv_nmos w=16.5u l=0.13u ng=6 ad=3.754p as=3.754p pd=23.36u ps=23.36u ; Q above 45 at slow with the 0.15 V on-state bias
Xfp0    sw_p0   mid0    vss     rhigh   w=0.5u l=40u      ; 120 k, off-state loss under 1% of the tank
Xfn0    sw_n0   mid0    vss     rhigh   w=0.5u l=40u
Xup0    vdd     mid0    vss     rhigh   w=0.5u l=108u     ; with top and bottom: 0.15 V on, 0.5 V off
Xtop0   hold0   mid0    vss     rhigh   w=0.5u l=46.3u
Xbot0   mid0    vss     vss     rhigh   w=0.5u l=23.1u

* ------------------------------------------------------------------ bit 1
Xinv1   hold1   c1      vdd     vss     sg13g2_inv_1
Xdrv1   gate1   hold1   vdd     vss     sg13g2_inv_1
Xcp1    tank_p  sw_p1   cap_cmim    w=5.39u l=5.39u
Xcn1    tank_n  sw_n1   cap_cmim    w=5.39u l=5.39u
Xsw1    sw_p1   gate1   sw_n1   vss     sg13_lv_nmos w=33u l=0.13u ng=12 ad=7.508p as=7.508p pd=46.72u ps=46.72u
Xfp1    sw_p1   mid1    vss     rhigh   w=0.5u l=40u
Xfn1    sw_n1   mid1    vss     rhigh   w=0.5u l=40u
Xup1    vdd     mid1    vss     rhigh   w=0.5u l=108u
Xtop1   hold1   mid1    vss     rhigh   w=0.5u l=46.3u
Xbot1   mid1    vss     vss     rhigh   w=0.5u l=23.1u

* ------------------------------------------------------------------ bit 2
Xinv2   hold2   c2      vdd     vss     sg13g2_inv_1
Xdrv2   gate2   hold2   vdd     vss     sg13g2_inv_1
Xcp2    tank_p  sw_p2   cap_cmim    w=7.58u l=7.58u
Xcn2    tank_n  sw_n2   cap_cmim    w=7.58u l=7.58u
Xsw2    sw_p2   gate2   sw_n2   vss     sg13_lv_nmos w=66u l=0.13u ng=24 ad=15.02p as=15.02p pd=93.44u ps=93.44u
Xfp2    sw_p2   mid2    vss     rhigh   w=0.5u l=40u
Xfn2    sw_n2   mid2    vss     rhigh   w=0.5u l=40u
Xup2    vdd     mid2    vss     rhigh   w=0.5u l=108u
Xtop2   hold2   mid2    vss     rhigh   w=0.5u l=46.3u
Xbot2   mid2    vss     vss     rhigh   w=0.5u l=23.1u

* ------------------------------------------------------------------ bit 3
Xinv3   hold3   c3      vdd     vss     sg13g2_inv_1
Xdrv3   gate3   hold3   vdd     vss     sg13g2_inv_2
Xcp3    tank_p  sw_p3   cap_cmim    w=10.71u l=10.71u
Xcn3    tank_n  sw_n3   cap_cmim    w=10.71u l=10.71u
Xsw3    sw_p3   gate3   sw_n3   vss     sg13_lv_nmos w=132u l=0.13u ng=48 ad=30.03p as=30.03p pd=186.9u ps=186.9u
Xfp3    sw_p3   mid3    vss     rhigh   w=0.5u l=40u
Xfn3    sw_n3   mid3    vss     rhigh   w=0.5u l=40u
Xup3    vdd     mid3    vss     rhigh   w=0.5u l=108u
Xtop3   hold3   mid3    vss     rhigh   w=0.5u l=46.3u
Xbot3   mid3    vss     vss     rhigh   w=0.5u l=23.1u

* ------------------------------------------------------------------ bit 4
Xinv4   hold4   c4      vdd     vss     sg13g2_inv_1
Xdrv4   gate4   hold4   vdd     vss     sg13g2_inv_4
Xcp4    tank_p  sw_p4   cap_cmim    w=15.14u l=15.14u
Xcn4    tank_n  sw_n4   cap_cmim    w=15.14u l=15.14u
Xsw4    sw_p4   gate4   sw_n4   vss     sg13_lv_nmos w=264u l=0.13u ng=96 ad=60.06p as=60.06p pd=373.8u ps=373.8u
Xfp4    sw_p4   mid4    vss     rhigh   w=0.5u l=40u
Xfn4    sw_n4   mid4    vss     rhigh   w=0.5u l=40u
Xup4    vdd     mid4    vss     rhigh   w=0.5u l=108u
Xtop4   hold4   mid4    vss     rhigh   w=0.5u l=46.3u
Xbot4   mid4    vss     vss     rhigh   w=0.5u l=23.1u

* ------------------------------------------------------------------ bit 5
Xinv5   hold5   c5      vdd     vss     sg13g2_inv_1
Xdrv5   gate5   hold5   vdd     vss     sg13g2_inv_4
Xcp5    tank_p  sw_p5   cap_cmim    w=21.45u l=21.45u
Xcn5    tank_n  sw_n5   cap_cmim    w=21.45u l=21.45u
Xsw5    sw_p5   gate5   sw_n5   vss     sg13_lv_nmos w=528u l=0.13u ng=192 ad=120.1p as=120.1p pd=747.5u ps=747.5u
Xfp5    sw_p5   mid5    vss     rhigh   w=0.5u l=40u
Xfn5    sw_n5   mid5    vss     rhigh   w=0.5u l=40u
Xup5    vdd     mid5    vss     rhigh   w=0.5u l=108u
Xtop5   hold5   mid5    vss     rhigh   w=0.5u l=46.3u
Xbot5   mid5    vss     vss     rhigh   w=0.5u l=23.1u

.ends coarse_bank
