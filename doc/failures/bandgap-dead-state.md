# Bandgap: a second stable state with x at vin

The core has a stable false state in which x sits at vin, vref near 1.9 to 2.2 V, the cascode gate vcas near 1.0 V and both npn13G2 in saturation. It is reached at ff_wcs (vref 2.18 V at the end of the start-up run, build/run/bandgap/ff_wcs) and in 2 of 20 mismatch samples at tt (seeds 15 and 16, build/run/bandgap/mismatch). The seeded operating point then needs gmin stepping and the bench fails.

The cascode bias takes its current from the mirror alone. With the cascodes starved, no collector current reaches the mirror, so the mirror stays off and vcas stays low. Nothing discharges x, and the follower holds vout high. The start-up senses vb, which is high in this state, so it never fires again.

The second design biased PMOS cascodes on the mirror from a mirror copy into a resistor on vout. The start-up kick drove that gate to vin, cut the cascodes and locked the cell at vref = 0.73 V at tt (build/run/h1/t1). A keep-alive current into vcas from a PMOS with its gate on enb broke the dead state, but its current follows vin and cost 10 dB of supply rejection. Sensing the start-up on the cascode-bias current instead of vb let more corners settle into the dead state.

The fix needs a cascode bias that is alive whatever the core does and still holds vin off vcas, for example a filtered keep-alive, together with a start-up that also fires when x is high and the core carries no current.

## Outcome

The first bandgap design was replaced. In the present one the cascode gate is fed from the mirror with a 0.3 uA keep-alive from vin, and the start-up senses vb (bandgap-cascode-bias.md). No corner, crossing or mismatch sample of the runs in build/run/bg5 and build/run/bandgap/mismatch ends in a false state.
