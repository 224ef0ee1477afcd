# Regulator: supply rejection from 2 to 20 MHz at -40 C with wcs passives

At slow_cold and ff_wcs the rejection from 2 to 20 MHz was -24 and -23 dB, with the full-load margin at 40 and 42 deg (schematic, build/run/x16/<crossing>), and -28 dB once the margin was restored.

Two causes add up near 20 MHz. The gate and amplifier poles crowd the crossover at full load when the cold MOS and the wcs resistors raise the crossover, and the closed loop peaks. Above the crossover the pass gate does not follow vin exactly, because its gate-drain capacitance of about 2.8 pF against the diode's transconductance leaves about 3% of the ripple across gate and source, and that error times the pass transconductance reaches vdda through the output capacitor alone.

Fix: a 0.1 pF capacitor across the feedback network adds a zero near 12 MHz, which restores the full-load margin to 61 deg, and the MOS part of the output capacitor grew from 1.0 to 1.5 nF. The rejection from 2 to 20 MHz is -33 to -34 dB at the cold crossings.
