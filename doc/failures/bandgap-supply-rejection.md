# Bandgap: supply rejection near -37 dB instead of -50 dB

The worst supply rejection from vin to vref between 100 kHz and 20 MHz is -36.5 to -37.0 dB at tt, slow, fast and slow_cold (schematic, build/run/bandgap/<corner>), against an aim of -50 dB. The worst point lies near the loop crossover, 0.5 to 2.5 MHz, with no load on vref. A 100 pF load moves it to about 400 kHz and improves it by about 6 dB.

The cause is the transconductance of the Brokaw core. The tail resistor degenerates both sides, so the differential current per volt at vb is only about 10 µS at 4 µA a side. Every current that vin couples into the high-impedance node x is therefore divided by 10 µS, not by the transconductance of a MOS pair. Runs with the supply split by device group (build/run/h1/s1) show three paths of similar size at the crossover, listed in the following table.

| Path | vref at 0.7 to 1.4 MHz |
|---|---|
| Follower drain (gate-drain capacitance and output conductance) | -46 to -48 dB |
| Mirror drain on x and the cascode bias vcas | -44 to -50 dB |
| Enable and start-up pull-ups | below -55 dB |

Bypassing vcas with 0.5 pF removed a -29 dB coupling through the cascode gates. A resistor and MIM filter on the follower drain starved the follower while it charged the load and slowed the start-up, so it was removed. PMOS cascodes on the mirror, which would isolate x, need a gate bias that does not follow the mirror current (see the note on the bandgap's dead state).

The fix needs a gain stage with MOS transconductance ahead of x, or the core and follower on an internal rail filtered from vin, with a cascoded follower drain.

## Outcome

The present bandgap passes about -46 dB of vin ripple at 100 kHz and -33 dB from 1 MHz up (schematic, build/run/bg7). That is still too much for the regulator, which therefore filters the reference from 13 kHz up once vdda is good (regulator-reference-ripple.md).
