# Model bench over its CPU budget with sixteen cold starts

The model bench judges lock_time as the worst of sixteen cold starts, where it took three before. With the filter's 1.5-cycle loop delay every row stayed met at tt, slow and fast, but the bench printed cpu_s of 2511 s at tt, 1479 s at slow and 1536 s at fast (runs build/run/modelhelper/model_CORNER, three corners at once beside other work on the machine). The budget is 720 s a corner, with 1200 s more at tt for the band tables of the temperature ramp.

Most of the excess is not from the starts. The block runs alone took 1200 to 1300 s a corner, against 527 s for the whole bench at slow in the clean-clone sign-off run of the same block code, so the simulations of this machine ran about 2.4 times slower in CPU time. The sixteen starts took 224 to 278 s of one core a corner, about 14 to 17 s each. Of that only 3 to 10 s is the logic simulation, which cocotb reports itself. The rest is the start of a simulator with embedded Python for every seed and a compile of the RTL in every seed's own folder (about 0.7 s). Three seeds took about 50 s, so the sixteen add roughly 175 to 225 s a corner, or 9 to 11 CPU-minutes over the three corners of a CI run.

NumPy's BLAS in the embedded Python was measured first. One start on the slow example took 12.1 CPU-s with the default threads and 11.7 CPU-s with OPENBLAS_NUM_THREADS=1, so the threads cost about 4% and no more than 0.1 core on average. The bench now sets OPENBLAS_NUM_THREADS=1 for its own children anyway, because each start then holds one core of sign-off's pool.

The cheapest further fix is to run all sixteen seeds in one simulator process, one cocotb test a seed, and to compile the RTL once for the bench. That removes about 10 s of start-up from each of fifteen seeds, about 150 s a corner, so sixteen seeds would cost about as much as six do now. It needs a change to the cold-start runner of the logic's co-simulation and has not been made.
