# flow: the stock flow over its CPU budget

The logic must pass the stock OpenROAD flow in 20 CPU-minutes. The first run, with the direct PI filter (15,700 cells after synthesis), had spent about 35 CPU-minutes when it was stopped in detailed routing. The run with the retimed filter (32,200 cells with the area script of ABC, 41,800 with the speed script) spent 2,803 CPU-s up to global routing, of which 1,183 went to clock tree synthesis and 1,262 to global routing, and its detailed router had used 32 CPU-minutes and stood at about 6,000 violations in its first pass when it was stopped.

Most of the time before routing goes to repair_timing, which works through every failing endpoint (TNS_END_PERCENT of 100) while the filter misses setup by 1.3 to 2.3 ns, and the rest grows with the cell count. Synthesis now uses the area script of ABC, which saves a fifth of the cells and more than half of the synthesis time. The budget is not met yet, and it needs a filter that meets timing and a smaller one.
