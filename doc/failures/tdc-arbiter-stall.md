# tdc: arbiter stalls near the threshold

In the footless StrongARM latch the data lane keeps switching after evaluation has started. When div arrives shortly after the clock, bk falls and turns off the input device that was discharging the losing output, which then stops at about 0.4 V with the other output at 1.2 V. The ratioed SR latch could not flip from a 0.4 V set input, so the decision point moved with the analog state of each arbiter and the code widths ranged from 7 to 15 ps with no mismatch.

A 4.2 kohm rppd (rsh) now joins the drains of the input pair, so the losing side always has a path to ground through the conducting input and the latch completes. The set devices are 2 um and the holders 0.3/1 um, so the SR latch flips once a set gate falls below about 0.55 V and ignores the common-mode dip at the start of evaluation. A stronger short (0.8 kohm) or a 1 um input pair gave non-monotonic codes and was dropped.
