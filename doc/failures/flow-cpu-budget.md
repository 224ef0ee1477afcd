# flow: the stock flow over its CPU budget

The logic must pass the stock OpenROAD flow in about 25 CPU-minutes at two cores. The first run, with the direct PI filter (15,700 cells after synthesis), had spent about 35 CPU-minutes when it was stopped in detailed routing. The run with the retimed filter (32,200 cells with the area script of ABC) spent 2,803 CPU-s up to global routing, and its detailed router was stopped in its first pass at about 6,000 violations.

With the smaller filter and sequencer the logic synthesises to 23,200 cells. Synthesis and placement then take about 190 CPU-s. Most of the rest goes to repair_timing after the clock tree and after global routing, which works through every failing endpoint (TNS_END_PERCENT of 100) while the filter misses setup by up to 3.6 ns, and to the detailed router, whose passes each cost 4 to 14 CPU-minutes at this size (see the note on Metal2 pin access).

Timing repair is serial, but with two threads the idle timer threads spin beside it, so the clock tree stage took 809 CPU-s in 344 s. The clock tree and global-routing stages now run on one thread (PRE_CTS_TCL and PRE_GLOBAL_ROUTE_TCL), which gave the same repair in 409 CPU-s. Timing-driven global placement is off, because the design is placed once and repaired after the tree.

The first routed run (24,500 cells, four cores) took 2,834 CPU-s in 1,555 s: 190 for synthesis and placement, 409 for the clock tree, 481 for global routing and 1,615 for detailed routing in four passes. The budget is not met. It needs a filter that meets timing, so that the repairs end early, and fewer cells for the detailed router.
