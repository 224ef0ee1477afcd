* dco noise: short-circuit noise currents of the tank nodes at one bias point
* ==============================================================================
* noise.sp: bias-point holders on the DCO testbench
* ==============================================================================
* Both tank nodes are held by sources, so the noise of every device reaches them
* as short-circuit current. The bases and the tail are held only at DC, through
* 1 H, so at the analysis frequency they move as they do in the oscillator. The
* sensors hp, hn and es turn the holder currents into voltages (1 V per A).

.param vtp=2.5 vtn=2.5 vbp=2 vbn=2 vtl=1.4

* ------------------------------------------------------------------ tank holders
vhp     tank_p  0           dc {vtp}
vhn     tank_n  0           dc {vtn}

* ------------------------------------------------------------------ DC holders
vbp     hbp     0           dc {vbp}
lbp     xdco.base_p hbp     1
vbn     hbn     0           dc {vbn}
lbn     xdco.base_n hbn     1
vtl     htl     0           dc {vtl}
ltl     xdco.tail htl       1

* ------------------------------------------------------------------ tail sensor
* rts is switched to 1 mohm for the tail run only, and is noiseless in both states.
vts     hts     0           dc {vtl}
rts     xdco.tail hts       1e12 noisy=0

* ------------------------------------------------------------------ sensors
hp      wp      0           vhp 1
hn      wn      0           vhn 1
es      ws      wn          wp 0 1
ht      wt      0           vts 1

* ------------------------------------------------------------------ bias probe
* AC current into the ibias port gives the gain from the bias block's output
* noise to the tail.
ibac    vdda    ibias       dc 0 ac 1

* ------------------------------------------------------------------ noise input
vnin    nin     0           dc 0 ac 1
rnin    nin     0           1 noisy=0

.options itl1=500
