# Model bench over its CPU budget with sixteen cold starts

The model bench judges lock_time as the worst of sixteen cold starts, where it took three before. With the filter's 1.5-cycle loop delay every row stayed met at tt, slow and fast, but the bench printed cpu_s of 2511 s at tt, 1479 s at slow and 1536 s at fast (runs build/run/modelhelper/model_CORNER, three corners at once beside other work on the machine). The budget is 720 s a corner, with 1200 s more at tt for the band tables of the temperature ramp.

Most of the excess is not from the starts. The block runs alone took 1200 to 1300 s a corner, against 527 s for the whole bench at slow in the clean-clone sign-off run of the same block code, so the simulations of this machine ran about 2.4 times slower in CPU time. The sixteen starts took 224 to 278 s of one core a corner, about 14 to 17 s each. Of that only 3 to 10 s is the logic simulation, which cocotb reports itself. The rest is the start of a simulator with embedded Python for every seed and a compile of the RTL in every seed's own folder (about 0.7 s). Three seeds took about 50 s, so the sixteen add roughly 175 to 225 s a corner, or 9 to 11 CPU-minutes over the three corners of a CI run.

NumPy's BLAS in the embedded Python was measured first. One start on the slow example took 12.1 CPU-s with the default threads and 11.7 CPU-s with OPENBLAS_NUM_THREADS=1, so the threads cost about 4% and no more than 0.1 core on average. The bench now sets OPENBLAS_NUM_THREADS=1 for its own children anyway, because each start then holds one core of sign-off's pool.

The cheapest further fix is to run all sixteen seeds in one simulator process, one cocotb test a seed, and to compile the RTL once for the bench. That removes about 10 s of start-up from each of fifteen seeds, about 150 s a corner, so sixteen seeds would cost about as much as six do now. It needs a change to the cold-start runner of the logic's co-simulation and has not been made.

## Starts in one simulator process

The sixteen cold starts now run one after another in one Icarus process, from one compile of the RTL. Each start resets the logic and builds its own plant. On the slow example parameters the whole cycle trace of every one of the sixteen starts was the same, bit for bit, as in a process of its own (16 starts in 43 CPU-s in one process against 144 CPU-s in sixteen). A start of its own took about 11 CPU-s on that example, of which the test itself was 2.9 s. The rest went to the simulator's embedded Python, mostly to its imports, and to a compile of the RTL of about 0.4 s. scipy.signal alone costs about 2 CPU-s to import, and the plant needs it only for flicker noise, so it is now loaded only then. The per-cycle work of the harness was also cut. The replay bus is packed from one NumPy array, the divider edges of a cycle are found in one search over the phase segments, and the plant quantizes with a bisection over a list. Every one of these gives the same numbers as before.

The CPU of each part, as the bench prints it, is given in the following table. Both pairs of runs were made under cProfile with the two corners at once beside other work on the machine (runs build/run/model3/before_tt, before_slow, after_tt and after_slow). The block decks are the same before and after, so their spread of up to three quarters shows the load of the machine and not the change.

| Part | tt before (s) | tt after (s) | slow before (s) | slow after (s) |
|---|---:|---:|---:|---:|
| bands | 242.1 | 218.3 | 251.5 | 229.8 |
| isf | 209.0 | 249.7 | 178.4 | 213.1 |
| dco_noise | 19.0 | 30.4 | 27.7 | 41.7 |
| supply | 16.3 | 27.0 | 16.2 | 24.8 |
| edge_noise | 35.4 | 57.0 | 32.9 | 57.4 |
| tdc_transfer | 94.0 | 89.3 | 85.9 | 96.7 |
| temperature | 464.8 | 457.6 | | |
| model | 240.9 | 90.5 | 207.4 | 60.8 |
| cpu_s | 1321.7 | 1220.0 | 800.0 | 724.3 |

The model part splits as follows, in seconds of the profile, with one child running at a time.

| Step of the model part | tt before (s) | tt after (s) | slow before (s) | slow after (s) |
|---|---:|---:|---:|---:|
| sixteen cold starts | 164.6 | 43.4 | 163.1 | 33.0 |
| jitter runs in this process | 51.5 | 30.9 | 43.7 | 26.5 |
| temperature ramp | 24.1 | 14.7 | | |

A run at tt without the profiler, as sign-off runs the bench (run build/run/model3/tt), spent 60.0 CPU-s in the model part, of which the sixteen starts took one process of 32.8 s, and printed cpu_s of 1291.5 with its block decks slowed by the same load. The jitter runs gain less than the profile shows, since the profiler charges each Python call. Without it the seven runs took 2.30 CPU-s before and 2.37 CPU-s after for 20,000 cycles each after 4,096 settling cycles, so the full runs cost about 13 CPU-s a corner either way.

Every figure and note that the bench prints was the same before and after at tt and at slow, to the printed digit, except cpu_s. This includes the lock time of each seed, with the worst lock of 51.712 µs at tt and 50.96 µs at slow, bandwidth_mhz of 0.990873 and peaking_db of 1.01911 at tt, jitter_ps of 0.448717 at tt, and the ramp's held lock and two hops, all from the model with the RTL in Icarus and the jitter an estimate. The block figures, from the schematic with the banks extracted, were the same too. The logic bench gave the same figures in all 28 cases, with no failure and the same 35 listed misses.

The sixteen starts now cost about as much as three or four did before, so the model part went from about 210 to 240 CPU-s a corner down to about 60 without the profiler. Most of what is left is in the block decks, whose code this change does not touch. Each band run repeats its operating point, found by gmin stepping from the held regulator seeds. On the far-code deck at slow, parsing took 1.15 CPU-s, the parse and the operating point 5.2 CPU-s and the whole 3.5 ns run 8.3 CPU-s, so the operating point is about half of every band run. The band tables of the three temperatures at tt hold 90 such runs, so that is where a further cut would have to come from.
