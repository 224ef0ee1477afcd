# fine_array: toggle settling at -40 °C with wcs resistors

The fine-array transient meets its budgets at tt, slow and fast. At the two cold crossings with wcs passives the toggle between codes 63 and 64 settles to 95% only after 2.645 ns (slow_cold: ss, 1.14 V) and 2.221 ns (ff_wcs: ff, 1.26 V), against 2 ns. Every other code edge settles within 1.61 ns there, and the skew stays at 0.074 ns or less.

In the toggle, bits 0 to 5 and bit 6 switch in opposite directions and their gate transients do not cancel, so the capacitance first moves by several LSB and then decays with the gate time constant. That time constant is set by the rhigh gate resistors. The kit's rhigh has 1700 Ω/sq in its wcs section (1360 at typical) and a temperature coefficient of -2300 ppm/K, so at -40 °C with wcs it is about 1.44 times its typical resistance, while at the slow corner (125 °C) the two nearly cancel. The bit-6 gate time constants read 0.22 to 0.26 ns at the cold crossings against 0.10 to 0.14 ns at the hot ones. The same slow_cold transient with only the resistor section at bcs gave 0.14 ns and a toggle settling of 1.72 ns, but its one-LSB steps from 0 to 1 and 1 to 2 then took 1.92 and 2.03 ns, with a tail that follows the slow recovery of vb (about 0.3 mV/ns) from earlier code edges.

## Fix

Not made yet. The gate time constant at -40 °C with wcs must come down to about its present value at the slow corner, with a gate rhigh of about 8 µm instead of 12 µm and a larger gate MIM to vss that keeps the tank Q ratio, or with rppd gate resistors (±10% and +170 ppm/K) at about five times the length. A larger vb decoupling MIM should go with it, so that the one-LSB steps keep their margin once the gates are faster. The array must then be rerun at the cold crossings and the locked corners, code sweep included, and the dco bench rerun for the LSB and span.
