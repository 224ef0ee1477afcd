# HOPCAL waits on a trial band that lands on frequency

In the clean-clone sign-off run of 7d88710 one of the 16 cold starts at fast (seed 4) did not lock within 100 µs, so lock_time read 100.008 µs against 100. It entered HOPCAL at cycle 4,829 and was still there when the state's limit of 4,096 cycles raised a failure. The retry reached HOPCAL again at cycle 11,365 and the start was cut off at 12,512 cycles. The same mode is behind seed 218 of the 256 cold starts at tt (`lock_seeds_tt`).

## Cause

HOPCAL moves to the trial band with the fine code moved by the counted band step M and times the drift of the phase across the in-band window. The drift comes only from the difference between the true step B and M. For seed 4 at fast M was 75 LSB against a true 75.45 LSB, so the phase drifted by about 56 ps in 1,200 cycles (about 23 kHz). HopObserve took 564 cycles to see the band edge, the first crossing of HopMeasure took 2,254 cycles, and the second crossing could not finish inside the state limit. The trace came from the RTL in Icarus around the model with the fast parameters of that run (/work/run/hop).

## Fix

A trial band that has not reached the band edge in HopObserve, or has not crossed the window in HopMeasure, within HopQuietCycles (1,024 cycles) is taken as on frequency. Its in-band count is set to its largest value and HOPCAL goes on to HopRecentre, so the step is M plus a drift term of about 0.07 LSB. A drift that slow means that M is within about half an LSB of the true step, and the steps learned on the first hops refine it in TRACK.

With the fix, seed 4 at fast locks in 52.3 µs with a band step of 75 LSB (true 75.45). The 16 cold starts at tt, slow and fast with the parameters of the same sign-off run lock in at most 51.9, 50.0 and 53.3 µs, and seed 218 at tt locks in 51.5 µs (model plant, RTL in Icarus, /work/run/hop/starts_*). The logic bench gives 0 failures and its 35 listed misses (/work/run/hop/logic). The sweep of 256 cold starts (`make lock-seeds`) was not run again.
