# Benches on the regulator: operating point and start state

With vdda from the regulator, the DCO, spur and loop benches met three faults in their first runs (tt, slow and fast, build/run/lead).

The reference and the regulator each have a dead state at zero current, and Newton did not find the live state of the whole DCO testbench from .nodeset lines alone. ngspice fell back to the transient operating point, which took about 8 CPU-s a run and failed at slow. The benches now seed from a start-up run of the regulator and bias block from en and hold the regulator's own nodes and vdda as .ic, which a tran's operating point honours. Held nodes inside the kit's device models (HBT thermal and substrate nodes) stopped one DCO run at tt with "Timestep too small" at 2 ns on the DCO pair, so only the regulator's own nodes are held. The plain op of the DCO bench, which reads the pair's DC Vce, now runs on the testbench with vdda from a source at the level of the start-up run.

The tank and tail start values followed the corner's vreg (2.55 V at fast), while the regulator settles near 2.46 V there. A tank held 90 mV above vdda drives tens of mA through the coil at the start. The start values now follow the start-up run's vdda.

The start-up run loads vdda with a resistor, and vdda drifted by up to 0.7 mV/ns in the loop's oscillator runs when that load differed from the deck's. The loop bench now starts the regulator again with the load of its first oscillator run and again with that of the preset codes, with the current that the regulator and bias block take themselves removed.
