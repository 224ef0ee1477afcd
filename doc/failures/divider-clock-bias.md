# divider: clock bias droop at the slow corner

The first cml_div2 biased its AC-coupled clock pair from a 57 kΩ over 67 kΩ rhigh divider (20 µA) through 20 kΩ base resistors. At the slow corner the npn13G2 current gain falls to about 200, and the four clock-side bases draw about 12 µA from the divider. The clock common mode fell from 1.21 V to 0.97 V, which left the NMOS tails at 0.27 V on average and cut the first divider to 2.11 mA.

The divider was lowered to 14.3 kΩ over 16.7 kΩ (80 µA) and the base resistors to 10 kΩ. The common mode now stays within 1.23 to 1.37 V over the three corners, and the tails draw their mirrored current at every corner.
