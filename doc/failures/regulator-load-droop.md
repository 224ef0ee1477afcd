# Regulator: vdda when the bias block switches on

When the bias block switched its outputs on over about 0.4 us, vdda fell to 2.28 V at slow in the load testbench, against 2.30 V (schematic, build/run/r15/slow/load2). The droop is the load step over the loop's mid-band transconductance, which at light load is a small fraction of its full-load value.

Raising the amplifier's gain above its zero from 1.0 to 1.5 brought the lowest vdda to 2.36 to 2.42 V, but the margin fell to 36 deg at fast and the rejection from 2 to 20 MHz to -24 dB (build/run/r11/<corner>).

Fix: the gain stays at 1.0, and the bias block's soft-enable resistor xrg is 110 kohm instead of 71 kohm, so the outputs ramp in over about 0.8 us and settle within 1.4 us of bias_en, inside the 2 us BIAS state. The lowest vdda is 2.33 to 2.37 V at tt, slow and fast.
