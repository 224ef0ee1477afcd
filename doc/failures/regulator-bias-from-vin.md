# Regulator: amplifier bias set by a resistor from vin

The first two-stage Miller amplifier took every tail and load current from a PMOS diode fed through a 230 kohm rhigh from vin, as the single-stage designs did. Its supply rejection was -12.9 dB from 100 kHz to 2 MHz and -3.3 dB from 2 to 20 MHz at tt with an ideal reference (schematic, build/run/reg4/v1_tt).

The bias current moved by about 43% per volt of vin, so the second stage's PMOS load put several microamperes per volt into the high-impedance node o2, and the input pair's tails lifted with vin through the body effect and kicked the reference node through the gate capacitance. With the bias current from an ideal source the low band improved by 20 dB (build/run/reg4/v1i_tt).

Fix: a constant-gm cell on vin with an NMOS cascode on its 4:1 device (0.4 %/V instead of 4.5 %/V), a 5 pF capacitor from the PMOS bias gate to vin so that the gates follow vin above a few hundred kHz, and each device of the input pair in its own well. The low band reached -37.9 dB at tt, still with the ideal reference (build/run/reg4/v6_tt).
