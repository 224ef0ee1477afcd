# Regulator: vdda after a load release

The pass device can only source current, so after the vdda loads switch off vdda falls only through the 80 uA bleed and the feedback network. With the bias block's first soft enable the load testbench read up to 2.71 V at tt, slow and fast (schematic, build/run/r10/<corner>/load). Three sinks were tried.

- A sink driven from a tenth-size copy of the driver, set to act below 20 uA of driver current, never acted: the loop lowers the driver current only to about 60 uA during a release, while the pass gate charges through its diode and xrpg.
- A comparator at +3% with a 20/1 um sink on its output held vdda near 2.57 V but oscillated against the output capacitor, with steps of 0.1 V every 100 ns (build/run/r15/tt/load3).
- A transconductor whose output was the drain of the vref-side input device could not pull its output below the tail node, about 0.5 V, so the sink leaked at 125 C and the quiescent current rose to 0.34 mA at ss_bcs (build/run/r16/ss_bcs).

Fix: the clamp subtracts a copy of the vref-side current from the ovt-side current at ovc, so xmv7 holds ovc at vss in normal operation, and only the excess above +2.5% reaches the diode xmvd and its 250-fold sink. The bias block's outputs now release over about 1.5 us, with a 3% rise for 0.2 us at the start (bias-soft-enable-release.md). The highest vdda is 2.60 to 2.62 V at tt, slow and fast.
