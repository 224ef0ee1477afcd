# fine_array: light low bits in the oscillating tank

With equal units in every bit, the single steps of bits 0 and 1 in the dco testbench at the slow corner were 16% and 11% below the mean LSB, while bits 2 to 6 scaled with their unit count to within 1%. The carries at codes 63 to 64 and 67 to 68 then stepped 1.4 LSB (177 kHz against 127 kHz mean). The small-signal testbench of the array does not show the error. The shortfall depends on the corner (about 8% and 5% at tt), and a larger channel load on bit 2 made that bit heavier, so the channel node environment of the low bits, which have a whole buf_1 for one or two units, is the likely cause.

Widening the bit 0 and bit 1 varactors was tried first (0.15 to 0.17 and 0.165 um on the rfmode=1 card). The step of bit 0 rose by only 1.4%, because that card adds a fixed 0.48 um to the charge width. The fix lengthens the bit 0 and bit 1 varactors (0.52 and 0.48 um against 0.42 um for the unit), which raises their small-signal steps by 19% and 12%. The 60 to 68 steps at slow now lie within 2% of the mean. At tt and fast the low bits are correspondingly heavy, so the largest step there is a bit 0 step (1.07 LSB at tt, 1.17 LSB at fast) and the carries are smaller than one LSB.
