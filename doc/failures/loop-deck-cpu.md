# Loop deck: CPU time not reduced by simulator options

The transistor loop deck of 56 cycles took 1,542 of the bench's 2,015 CPU seconds at tt in the clean-clone sign-off run of cf03500, for 97,772 time points. Its time step is held at 5 ps for 50 steps a DCO cycle, so 453.8 ns of transient need at least 90,800 points, and the cost per point sets the deck's CPU time. A search for waste in the per-point cost, within the deck as it stands, found little.

## 1 Where the time goes

The deck holds 2,606 devices in 3,970 equations. The blocks with the most compact-model instances are listed in the following table (schematic blocks, banks extracted).

| Block | PSP103 MOS | r3_cmc resistors | npn13G2 | Linear capacitors |
|---|---|---|---|---|
| tdc | 220 | 20 | 0 | 0 |
| regulator | 60 | 12 | 0 | 0 |
| tspc_div8 | 58 | 0 | 0 | 0 |
| fine_array (extracted) | 42 | 16 | 0 | 333 |
| tie cells (8) | 32 | 0 | 0 | 0 |
| coarse_bank (extracted) | 30 | 120 | 0 | 1,393 |
| bias | 22 | 5 | 2 | 0 |
| dither | 21 | 1 | 0 | 0 |
| cml_div2 (2) and cml2cmos | 18 | 21 | 26 | 0 |
| bandgap | 17 | 5 | 9 | 0 |

A profile of an 8 ns cut at tt put about 55% of the CPU time in the PSP103 evaluation and its power and logarithm calls, and 81% of the analysis time in loading the matrix. Factoring and solving took about 13%. Newton takes 3.7 iterations a time point, and the fine array alone under a 4 GHz sine drive already takes 3.0 at every reltol tried, so about three iterations a point is the floor here.

## 2 Options tried

Each candidate was run on the first 16 ns of the tt deck of cf03500, seeded as in that run (/work/run/loopcpu/cut). The counts are listed in the following table. CPU seconds of these cuts are not compared, because the machine carried a load average of 8 to 19 while they ran, and the load time follows the iteration count.

| Deck | Newton iterations | Time points | Rejected points |
|---|---|---|---|
| As run (reltol 5e-4, SPARSE) | 14,111 | 3,835 | 369 |
| reltol 1e-3 | 15,053 | 3,411 | 77 |
| chgtol 1e-13 | 28,202 | 3,772 | 146 |
| trtol 7 for the XSPICE devices (`set xtrtol=7`) | 27,989 | 3,764 | 144 |
| The same with reltol 1e-3 | 27,950 | 3,771 | 146 |
| vntol 1e-4 | 14,096 | 3,835 | 369 |
| abstol 1e-10 | 14,017 | 3,838 | 371 |
| itl4 30, trtol 10 or 50, bypass | 14,111 to 14,137 | 3,834 to 3,835 | 368 to 369 |
| KLU, seed of xdco.vbase left out | 14,111 | 3,835 | 369 |

ngspice lowers trtol from 7 to 1 in any circuit with XSPICE devices, so `.options trtol` has no effect in this deck. That explains the shorter steps around every tank crossing and most of the rejected points. Restoring trtol 7 with `set xtrtol=7` gave fewer rejected points but twice the Newton iterations, as did a looser chgtol. A looser reltol cut the points by 11% and raised the iterations by 7%. No tolerance therefore saves CPU, and none was kept.

KLU took the same points and iterations as SPARSE, with 52.7 against 60.4 user CPU seconds in two cuts run side by side, and 92.7 against 104.3 in the first 24 ns of the final tt deck (/work/run/loopcpu/ab), where the divided edges of the two agree within 0.001 ps and the time points are the same. It had stopped at once with "doAnalyses: out of memory" because a .nodeset on xdco.vbase, a node that touches only the ends of r3_cmc resistors, needs a diagonal element that KLU cannot add. The deck now leaves out the seeds of such nodes and runs under KLU. Saving only the vectors of the deck's table gives the same solution and holds 63 MB instead of 165 MB for the 16 ns, against about 3 GB for the whole deck.

## 3 Outcome

The deck runs under KLU and saves only its table. The bench finds the coarse code from the frequencies measured so far instead of by bisection, which saves two or three oscillator runs of 14 ns, and the TDC logic side starts from a supply ramp, so no run at tt or fast needs stepping. The full runs of the bench after these changes are compared with the clean-clone run of cf03500 in the following table (schematic blocks, banks extracted, runs /work/run/loopcpu/final_CORNER).

| Figure | tt | slow | fast |
|---|---|---|---|
| CPU of the bench (s), cf03500 | 2,015 | 2,206 | 2,432 |
| CPU of the bench (s), now | 2,010 | 2,148 | 2,942 |
| CPU of the deck (s), cf03500 | 1,542 | 1,610 | 1,889 |
| CPU of the deck (s), now | 1,617 | 1,640 | 2,325 |
| Oscillator runs, now | 6 | 6 | 7 |
| op_stepped_decks, cf03500 | 1 | 11 | 1 |
| op_stepped_decks, now | 0 | 8 | 0 |
| Largest change of a divided-edge offset (ps) | 0.099 | 0.124 | 0.282 |

The machine carried a load average of 4 to 19 during these runs, and the parts of the bench that did not change (the bias runs, the TDC sweep and the alignment run) took 22 to 46% more CPU at fast than in the cf03500 run, so the totals do not show the saving that the cuts run side by side do. In the first 60 ns of the fast deck, KLU took 284.8 against 321.5 user CPU seconds for SPARSE, but its time points part from those of SPARSE after the first cycle, and the divided edges of the two then differ by up to 0.11 ps. The changes of up to 0.28 ps at fast therefore come partly from the solver and partly from the TDC's start state, whose latches now hold a settled level instead of the mid-rail state of a stepped operating point. The fine and dither codes of every cycle are unchanged at every corner, and lock_error_ps, step_mismatch_pct and codes_agree_cycles move by at most 0.02 ps, 0.22 points and 0 cycles. The bench still exceeds its budget of 1,200 CPU seconds a corner, because the deck alone needs about 90,800 points at the step the frequency needs, at three or more iterations each, with the circuits and the cycle count of the deck unchanged. At slow every oscillator run, the alignment and the deck still need dynamic gmin stepping, from the npn13G2 fault above 105 °C described in its own note.
