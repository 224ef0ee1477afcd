# Bandgap: spread over the mismatch samples

Over 20 mismatch samples at tt (`make bandgap-mismatch`, schematic, build/run/bandgap/mismatch) vref reads 1.2081 V on average with a standard deviation of 21.9 mV (1.8%), and the worst sample is 4.8% off. The level over the corners and crossings without mismatch stays within ±0.45%.

The kit's npn13G2 mismatch varies each instance's area by about 10%, about 2.6 mV of VBE. With one unit against eight, ΔVBE carries about 2.8 mV, and the cell's PTAT gain of about 7 from ΔVBE to vref makes that 20 mV, which is most of the spread.

A core of four units against 32 at the same currents halves that term, but the lower current density moved the zero of the temperature coefficient and widened the spread over the corners and crossings to ±0.8% at best (build/run/bg2/tc, scan7.py), so the design kept one against eight. Four against 32 at the present current density needs 16 uA more from vin, which the 0.3 mA quiescent budget of the regulator does not have at fast. The mismatch spread has no row in the specification and is recorded in the datasheet.
