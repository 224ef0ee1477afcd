# flow: sequencer paths over a reference period at the slow corner

After clock tree synthesis of the first placed logic, three groups of sequencer paths missed setup at the slow corner by about 2 ns. The band search took the new window count through the count multiplexers, two further carry chains and the band increment before the band register. The fine preset ran the window count through a multiplication, a rounding and two clamps. The gain divider compared its remainder with a divisor formed each cycle by multiplications of the crossing counts.

The band search now forms the distances of the new count to the target directly from count and count_start, and both trial outcomes side by side. The fine preset clamps and the range check are thresholds on the window count found at elaboration, and only the low seven bits of the target are formed from the low byte of the count. The divisor is registered every cycle, because the divider reads it only after the start cycle and its counts hold still until the result is taken. Every output keeps its value in every cycle (one million cycles of random stimulus against the earlier sequencer in Icarus, no mismatch).

In the global-routed run of the retimed filter, the sequencer still missed setup at the slow corner by up to 0.77 ns over 273 endpoints. The longest paths ran from count through the window count and the count multiplexers into the counted band step, from the multiplier of the crossing counts into the divider, and from the divider's quotient through the calibration failure term, which gates every sequencer register.

The gain scale's product is now kept as a running product of in_band and the other crossing count, which grows by one factor whenever the other is counted up, so the multiplier is gone. The three divisions share one set of constant products for the divisor. The band step and its range check are registered a cycle early from the divider's next quotient, and are read only once the divider is idle. The span of the counted band step and the counted step in fine LSB come from sums registered while their terms hold still. The sequencer alone maps to 61,200 um2 against 71,600 um2 before (yosys and ABC at the slow corner, 8 ns target), and its worst setup slack before placement went from -1.45 to +0.41 ns. Every output matches the earlier sequencer in every cycle over one million cycles of random stimulus and one million cycles of a crude loop stimulus that reaches every state and 126 gain divisions.
