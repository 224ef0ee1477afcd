# Bandgap: level over the corners and crossings

The Brokaw cell with its bases at vref had a temperature coefficient of about +0.55 mV/K, so vref spanned 1.16 to 1.26 V over tt, slow and fast (schematic, build/run/bg2/tc). Lowering R2 to the zero of the coefficient left vb near 1.05 V, so a follower and an rppd divider now lift it to 1.2 V.

Over the kit's passive and HBT sections the level then spread by ±1.2%. The HBT sections alone moved vref by +1.1% and -0.8% at 125 C, the resistor sections by ±0.35% (build/run/bg2/tc/sens.py). The resistor part comes from the logarithm of the core current, which follows the absolute resistance. Building R1 and R2 from equal units did not change it.

Fix: 100 kohm in the base of the Q2 side, after the first bandgap design. The kit's HBT sections lower beta as they raise VBE, and the base current's drop then lowers the PTAT current. The spread over tt, slow, fast and the four crossings is ±0.45% (build/run/bg5).
