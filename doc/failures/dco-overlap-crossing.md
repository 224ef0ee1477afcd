# DCO band overlap at ff with wcs passives

The dco bench meets every row at tt, slow and fast. At the crossing of ff transistors with wcs passives (hbt bcs, 1.26 V, vreg 2.55, -40 °C) the band overlap falls to 0.227 band against 0.25. The other figures of that run hold (fine step 138.5 kHz, fine span 1.42 bands at the 4.0 GHz code).

The binary weighting of the coarse bank drifts at this crossing. The steps across the carries are heavy against their neighbours, by 19% at 31 to 32 (10.94 MHz against about 9.2 MHz), 10% at 23 to 24 and 9% at 15 to 16, while the fine span at those codes is 13.3 to 15.7 MHz. At tt the same carries lie within 5% of their neighbours, because the bit trims were fitted there. The likely cause is the part of each bit that does not scale with it, such as the rhigh bias network, which is the same size in every bit. Its capacitance follows the MOS and resistor sections of the kit while the bit MIMs follow the capacitor section, so the trims hold only where the sections move together. This was not isolated further.

## Fix

Not made, because the coarse bank and fine array are separate blocks. Either each bit cell must scale as a whole, bias network included, so that no trim is needed, or the fine span must rise by about 10%. The second would raise the fine step at this crossing to about 152 kHz against 150 kHz, so the first is preferred.
