# Bandgap: cascode bias of the core

Two cascode biases failed before the present one (schematic, build/run/bg2 and bg6).

- The cascode gate vcas took its current from the core's mirror alone. With the cascodes starved, no collector current reached the mirror, and the start-up run at tt ended at vref = 0.87 V with both npn13G2 saturated.
- A second diode above vcas gave a gate for a follower cascode. The body effect of the upper hv NMOS raised it to 3.2 V, which left its PMOS source in triode, so vcas followed vin at 0.25 V/V and the collectors at 0.2 V/V, and the rejection was -24 dB at tt.

Fix: vcas is one VGS above vref, fed from the mirror with a 0.3 uA keep-alive from vin, and the follower has no cascode but a 16/4 um device, so vin on its drain moves vref little.
