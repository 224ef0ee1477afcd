# Regulator: amplifier zero on the no-load crossover at 125 C

At fast_hot_low and ss_bcs (125 C, bcs resistors) the phase margin at no load was 38 and 40 deg (schematic, build/run/r17/<crossing>). The zero-nulling resistor xrz and the degeneration xrdeg were rhigh. Their ratio, which sets the amplifier's gain above the zero, held, but rhigh is about 20% low with bcs and hot, so the zero moved up to the no-load crossover near 0.45 MHz.

Fix: xrz and xrdeg are rppd, whose value moves about 12% over the corners and crossings, and the Miller capacitor is 10.5 pF instead of 8.8 pF. The no-load margin is 47 to 54 deg at every corner and crossing.
