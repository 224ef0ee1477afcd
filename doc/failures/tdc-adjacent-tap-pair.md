# tdc: complementary pair from adjacent taps

The first TDC had a single-inverter div line and fed each arbiter the nodes before and after one inverter as its complementary pair. The two nodes switch one full stage (about 70 ps) apart, so for that time both inputs sit at the same rail. At even taps both are high and at odd taps both are low, and the StrongARM latch decides very differently in the two cases. The code widths alternated between about 8 and 30 ps.

Both lines are now non-inverting, two inverters a stage. Each arbiter compares lane ak with its own inverse bk, which follows within one inverter delay, so every tap sees the same edge pair.
