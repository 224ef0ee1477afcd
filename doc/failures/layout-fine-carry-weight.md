# Fine array: bit 6 light at its carry on the extracted layout

On the extracted array the DCO step from fine code 63 to 64 was 35 kHz at the slow corner and -18 kHz at the fast corner, against about 130 kHz and 108 kHz for the other steps, and bit 1 was 0.15 to 0.29 LSB heavy. The tank bus ran 2 um above row 0 and the tank spine 1.2 um from the end of bit 4, which added about 0.03 fF of tank-to-gate wiring to every unit of bits 0 to 4 and none to bits 5 and 6, while the plate ends at the bit boundaries add the most per unit to bit 1. The bus now sits 8 um above row 0 and the spine 4 um out from bit 4, and bit 1 uses 0.45 um varactors instead of 0.48 um in the layout and in the schematic. On the extracted array, codes 60 to 68 at the 4.0 GHz band now step 107 to 133 kHz at the slow corner and 59 to 139 kHz at the fast corner.
