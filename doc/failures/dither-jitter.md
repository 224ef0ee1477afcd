# dither: added jitter of the first cell

The first dither cell set its time constant with a 2 kohm rppd into unit loads of 0.5/0.195 um and a 1/2 um second inverter. Its added jitter at code 7, estimated as in the ref_buffer bench from each stage's noise at its trip point over its slew, came to 0.19 ps rms at tt, about twice the 0.105 ps that the same method gives for ref_buffer. The x node carried little capacitance for its edge rate, and the small second inverter added as much again.

The resistor is now 1 kohm, the unit loads are 1/0.195 um, and the first and second inverters are twice as wide, so the time constant at x and the dither step are unchanged while the noise at x falls with the larger capacitance. The estimate is now 0.13 ps rms at tt, 0.19 ps at slow and 0.10 ps at fast, against 0.105 and 0.156 ps for ref_buffer at tt and slow.
