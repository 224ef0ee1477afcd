# coarse_bank: drain-to-source coupling of the switch straps

The first extraction of the coarse bank gave 111 fF between sw_p5 and sw_n5 and 0.55 to 0.58 fF per finger on every bit. The drain and source straps ran side by side over each finger row on Metal2, Metal3 and Metal4, 1.0 um wide and 0.4 um apart. A capacitance across an off switch counts twice per side in the differential half circuit, so it lowers the on-minus-off step of every bit by roughly the same share and shrinks the coarse range.

The straps are now on Metal2 and Metal3 only, 0.8 um wide and 0.6 um apart, and the spines carry the current up to Metal5. This brought the coupling down to 87 fF on bit 5 (0.45 fF per finger). Most of the rest is between the minimum-width Metal1 stripes of the kit's nmos PCell and their via pads, so it is still about ten times the wire load that the schematic had estimated.

The remaining coupling still lowered the on-minus-off step of every bit by about 17%, so every MIM side of the bits was scaled by 1.068 (3.87 um to 21.45 um). With the extracted bank at the slow corner the full-code step is then 438 fF.
