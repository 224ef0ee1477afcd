# Regulator: bandgap ripple reaches vdda through the soft start

With the regulator's own bandgap in place of an ideal reference, the supply rejection from 100 kHz to 2 MHz fell from -42 to -29 dB at tt and from -37 to -29 dB at slow (schematic, build/run/reg4/RB1_<corner>). The bandgap passes about -46 dB of vin ripple at 100 kHz and -33 dB at 1 MHz, vdda is 2.08 times vref, and the 250 kohm and 2 pF of the soft start filter only above 320 kHz.

Fix: after the soft start, xmsw opens and a 2.5 Mohm rhigh with 5 pF filters the reference from 13 kHz up. Two faults of the switch control followed.

- Opened at once by pgood, the switch left vsoft 20 mV short of vref at slow, because pgood rises 2% below the level, and the rest crept in over the 12.5 us of the filter. vdda then dipped below the pgood threshold, pgood fell, the switch closed, and the cycle repeated (build/run/reg4/RB6_slow).
- A 1 pF delay node discharged by a plain long NMOS (about 4 uA at 3 V of gate drive) opened the switch only 0.3 us after pgood (build/run/reg4/RB8_tt).

The switch gate byp is now discharged by about 0.3 uA from the bias cell into 1 pF, so the switch opens about 5 us after pgood at tt (build/run/final/tt), when vsoft is within 0.2 mV of vref.
