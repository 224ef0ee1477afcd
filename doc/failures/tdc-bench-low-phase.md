# tdc: short low phase in the compressed sweep

To bring the TDC bench inside its CPU budget the sweep period was first cut from 2 ns to 1.5 ns by shortening the low phase of ref and div to 0.5 ns. The step then read 11.33 ps instead of 12.15 ps at tt, and the early flag edge moved by 7 ps. Reading the outputs later, once each arbiter's evaluation had closed, gave the same figures, so the decisions themselves had moved. The arbiters most likely need the whole 1 ns low phase to return their inner nodes to the same state before the next evaluation. A 1.3 ns period with a 0.3 ns low phase failed outright.

The sweep now keeps the 1 ns low phase and shortens the high phase to 0.7 ns instead, for a 1.7 ns period. Its step agrees with that of the 2 ns sweep within 0.05 ps at tt and slow.
