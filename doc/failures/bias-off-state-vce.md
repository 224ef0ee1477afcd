# bias: HBT collectors at vdda with en low

The first bias netlist disabled the block by pulling the mirror gate x to vdda. Because x was also the collector of Q2, and the diode node of Q1 floated to within one threshold of vdda, both HBTs sat at a Vce of 2.5 V with en low, well above the 1.6 V limit of npn13G2.

NMOS switches between the mirror and the collectors were tried next, with their gates on the vdda-level enable. Body effect left them close to saturation, and at the slow corner they took 0.37 V, which drove Q2 to a Vce of 0.09 V and cut the output current to 94 uA.

The switches are now PMOS with their gates on dis (0 V when enabled), which drop about 60 mV. Two small NMOS devices ground the collectors when en is low, because the switch leakage alone charges the open collectors back up to vdda at tt and slow.
