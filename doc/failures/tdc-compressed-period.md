# tdc: compressed bench period at the slow corner

To fit the command bench into its CPU budget the reference period was first compressed to 1.2 ns. At the slow corner the arbiters near the end of the line then gave scrambled, non-monotonic thresholds, because a decision near the threshold and the ratioed latch after it need more than the 0.6 ns high phase there.

The command bench then ran at a 2 ns period and reached 0.5 ps resolution by bisection instead of a dense sweep. Against the 125 MHz deck (benches/tdc/transfer.sp, 1 ps steps) its step agreed within 0.2 ps, its DNL within 0.06 LSB and the centre of code 4 within 2 ps at all three corners. That 2 ns sweep is kept as the reference plan of the bench, against which the faster sweep of today is checked.
