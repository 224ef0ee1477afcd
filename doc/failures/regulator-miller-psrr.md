# Regulator: Miller capacitor across the pass device ruins PSRR

A first regulator closed the loop with a Miller capacitor and series resistor from the pass gate to vdda, with the pass device as the second stage. Its supply rejection was about -19 dB already at 100 kHz and near 0 dB at 2 MHz at 20 mA (schematic, tt).
Above the loop bandwidth the Miller capacitor ties the pass gate to vdda instead of vin, so every millivolt on vin appears across the gate and source and is multiplied by the pass transconductance.
The gate is now driven by a diode-connected hv PMOS on vin that the pass device mirrors 50:1, so the gate rides on vin, and the output capacitor sets the dominant pole.

The fourth design has a two-stage Miller amplifier again, with its Miller capacitor between its own stages, biased from a constant-gm cell on vin and soft-started from its own bandgap (regulator-psrr.md, section 6).
