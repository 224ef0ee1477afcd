# regulator load: present regulator loop through the load enables

The present regulator was run in the load testbench behind the new port lists, with a stand-in reference at 1.58 V. The following table gives vdda through the sequencer's enables, the release at 12 us and en falling, with the hard enables and with the soft enables of the bias block and the DCO core (schematic, gear integration).

| Corner | Lowest, hard | Highest, hard | Lowest, soft | Highest, soft |
|---|---|---|---|---|
| tt | 2.147 V | 3.232 V | 2.231 V | 3.110 V |
| slow | 2.036 V | 3.096 V | 2.138 V | 2.938 V |
| fast | 2.275 V | 3.243 V | 2.358 V | 3.138 V |

Neither case holds vdda between 2.30 and 2.65 V.

The amplifier is one stage with a lead-lag network, and above the network's zero near 200 kHz its loop gain is flat and low. vdda therefore sees about 30 ohm from a few hundred kHz up to the crossover, and a load ramp of 0.4 us lies inside that band, so the 9 mA bias step still pulls vdda down by 0.3 V at tt. At the release the pass device is cut off late, and afterwards only the remaining 0.5 mA of load discharges the 1 nF output capacitor, so vdda returns at about 0.5 V/us. The soft enables stretch each load step from a few tens of nanoseconds to about 0.4 us, which raises the lowest vdda by 0.08 to 0.10 V and lowers the highest by 0.10 to 0.16 V.

Fix: a regulator loop with high gain up to well above 1 MHz and a gate driver that turns the pass device off within the release ramp. The soft enables stay, because the sequencer's BIAS and DCO states leave no room for slower ramps.
