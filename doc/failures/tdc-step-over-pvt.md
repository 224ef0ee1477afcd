# tdc: inverter step over PVT

With the step set by the difference of two inverter delays, the step was 9.7 ps at tt, 15.5 ps at slow and 7.4 ps at fast. The two delays each moved by about 40% to the slow corner, and their small difference moved by 60%, which left no room for 12 ps at tt inside the 7 to 19 ps limit.

Both lines now use the same inverters, and each div stage adds an rppd resistor ahead of the next stage. The step follows that resistor, whose sheet resistance and temperature coefficient move it by only a few percent, and the measured step is 12.2 ps at tt, 12.4 ps at slow and 12.6 ps at fast.
