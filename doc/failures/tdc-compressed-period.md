# tdc: compressed bench period at the slow corner

To fit the command bench into its CPU budget the reference period was first compressed to 1.2 ns. At the slow corner the arbiters near the end of the line then gave scrambled, non-monotonic thresholds, because a decision near the threshold and the ratioed latch after it need more than the 0.6 ns high phase there.

The command bench runs at a 2 ns period, where every threshold at slow agrees with a 3 ns run, and it reaches 0.5 ps resolution by bisection instead of a dense sweep. The 125 MHz deck in benches/tdc/transfer.sp checks the real timing.
