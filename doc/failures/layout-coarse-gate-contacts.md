# coarse_bank: gate contacts and via pads failed DRC

The first coarse bank layout had 34 Cnt.g and 17 Cnt.h, M1.c and M1.c1 errors, all at the outer fingers of each switch row. The gate bar was drawn from the outer edge of the first poly finger to the outer edge of the last, while the gate contacts are centred on the fingers and are wider than a 0.13 um finger, so the end contacts overhung the poly and the Metal1 bar. The single-via pads of 0.29 um also broke the minimum area of Metal2 and Metal3 (M2.d, M3.d, 0.144 um2).

The poly and Metal1 gate bars now run 0.1 um past the outer fingers, and every stacked-via pad is 0.39 um square. The kit's KLayout deck then reported no violation on the coarse bank.
