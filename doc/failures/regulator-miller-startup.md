# Regulator: start-up overshoot with a Miller amplifier biased from vref

A regulator whose two-stage Miller error amplifier took every current from vref (the second attempt of the PSRR note) overshot to 3.15 V at tt with no load and to 2.9 to 3.0 V at slow and fast with the full load (schematic, runs build/run/regulator2/tt, a2_slow_stfull and a2_fast_stfull).

While vdda is low the amplifier has no bias, so a start-up current from vin lifts the second-stage output and the driver, and the pass device charges the output at about 15 V/us with no load. The amplifier only wakes once vref is up, and its integrator then moves the driver gate by about 0.2 V/us, so vdda passes 2.5 V long before the loop can respond. The fast ramp also makes vref dip, which turns the start-up current back on.

Moving the hand-over to two VGS of vref fixed the full-load case (peak 2.66 V, settled in 1 us) but not the no-load case (3.29 V), and it left part of the start-up current flowing at tt, which cut the supply rejection to -7 dB. A comparator pair that pulls the second-stage output down once fb passes vref reacted only after the peak. The circuit went back to the first attempt, whose amplifier is biased from vin and therefore alive through the whole start-up.

The fourth design has a two-stage Miller amplifier again, with its Miller capacitor between its own stages, biased from a constant-gm cell on vin and soft-started from its own bandgap (regulator-psrr.md, section 6).
