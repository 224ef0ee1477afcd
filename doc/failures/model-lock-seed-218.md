# Cold start at seed 218 does not lock within 100 µs

In the sweep of 256 cold starts at tt (doc/lock-seeds.md, run build/run/modelhelper/lock_seeds), seed 218 went back to BAND once and was still in HOPCAL at coarse 28, fine 83 after 12,500 cycles. Every other start locked within 56.4 µs. The cause has not been traced. The start can be repeated alone with `cosim.cold_starts` and the seeds (218,) on the parameters of build/run/modelhelper/model_tt, with the sequencer state probed.
