* ==============================================================================
* cml_div2.sp: HBT CML master-slave divide-by-two
* ==============================================================================
* ntail sets the tail of each latch in 50 uA units (24 for 2.5 mA, 14 for
* 1.5 mA). The loads scale with it, so the swing stays near 0.3 V.

.subckt cml_div2 inp inn outp outn ibias vdda vss ntail=24

* ------------------------------------------------------------------------------
* Input coupling
* ------------------------------------------------------------------------------
* The tank sits at vdda, so the clock pair is AC coupled and biased near 1.3 V.
xcp    inp  cp   cap_cmim w=5.2u l=5.2u               $ 40 fF, about 3x the clock base load
xcn    inn  cn   cap_cmim w=5.2u l=5.2u
xrbp   cp   vcm  vss rhigh w=0.5u l=3u                $ 10 kOhm, corner 400 MHz
xrbn   cn   vcm  vss rhigh w=0.5u l=3u
xrtop  vdda vcm  vss rhigh w=0.5u l=4.3u              $ 14.3 kOhm, 80 uA keeps base current drop small
xrbot  vcm  vss  vss rhigh w=0.5u l=5.06u             $ 16.7 kOhm
xcvcm  vcm  vss  cap_cmim w=8u l=8u                   $ 96 fF, quiet bias node

* ------------------------------------------------------------------------------
* Bias mirror
* ------------------------------------------------------------------------------
xrd    ibias gate  vss rppd w=0.5u l=2u               $ 1.1 kOhm lifts the port above 0.5 V
xmb    gate  gate  vss vss sg13_lv_nmos w=2u l=0.5u m=2
+      as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ 50 uA a unit
xmtm   tailm gate  vss vss sg13_lv_nmos w=2u l=0.5u m={ntail}
+      as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ master tail, ntail units
xmts   tails gate  vss vss sg13_lv_nmos w=2u l=0.5u m={ntail}
+      as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ slave tail

* ------------------------------------------------------------------------------
* Master latch, transparent while cp is high
* ------------------------------------------------------------------------------
* Every npn13G2 runs with selft=0. With self-heating on, the VBIC temperature
* limiter in ngspice receives NaN at some 5 ps steps and the transient stops
* (IHP-Open-PDK issue "Transient simulation converges on one computer but not
* on another"). The devices warm by less than 10 K, which moves
* Vbe by less than 20 mV.
xqmc   mtrk cp   tailm vss npn13G2 Nx=1 selft=0       $ 1.2 mA, half the 2.25 mA knee (ikf)
xqmh   mhld cn   tailm vss npn13G2 Nx=1 selft=0
xqm1   mp   outp mtrk  vss npn13G2 Nx=1 selft=0       $ track pair inverts the slave
xqm2   mn   outn mtrk  vss npn13G2 Nx=1 selft=0
xqm3   mp   mn   mhld  vss npn13G2 Nx=1 selft=0       $ hold pair
xqm4   mn   mp   mhld  vss npn13G2 Nx=1 selft=0
xrm1   vdda mp   vss rppd w={0.09u*ntail} l=2u        $ 0.3 V swing
xrm2   vdda mn   vss rppd w={0.09u*ntail} l=2u

* ------------------------------------------------------------------------------
* Slave latch, transparent while cn is high
* ------------------------------------------------------------------------------
xqsc   strk cn   tails vss npn13G2 Nx=1 selft=0
xqsh   shld cp   tails vss npn13G2 Nx=1 selft=0
xqs1   outn mp   strk  vss npn13G2 Nx=1 selft=0
xqs2   outp mn   strk  vss npn13G2 Nx=1 selft=0
xqs3   outp outn shld  vss npn13G2 Nx=1 selft=0
xqs4   outn outp shld  vss npn13G2 Nx=1 selft=0
xrs1   vdda outp vss rppd w={0.09u*ntail} l=2u
xrs2   vdda outn vss rppd w={0.09u*ntail} l=2u

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
xwip   inp  vss cparasitic c=4f                       $ MIM bottom plate and tap
xwin   inn  vss cparasitic c=4f
xwmp   mp   vss cparasitic c=3f
xwmn   mn   vss cparasitic c=3f
xwop   outp vss cparasitic c=5f
xwon   outn vss cparasitic c=5f
xwtm   tailm vss cparasitic c=2f
xwts   tails vss cparasitic c=2f

.ends cml_div2
