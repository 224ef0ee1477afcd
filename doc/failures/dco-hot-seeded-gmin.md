# dco: seeded gmin stepping at 125 °C saves nothing

Below about 105 °C every band run of the DCO bench converges directly from the operating point of the sweep's own first run. At 125 °C Newton cycles on the quasi-saturation of npn13G2 even from these seeds (see the note on npn13G2 Newton convergence), and ngspice spends its whole itl1 count of 100 iterations before it turns to dynamic gmin stepping. An iteration of the operating point costs about 25 ms against about 1 ms for one of the transient, so that failed attempt is about 2.5 CPU-s a run, which is why hot runs were left unseeded.

The hot runs were given the seeds with `.options noopiter gminfactor=100`, so that they step gmin from the seeds at once. Short runs side by side suggested a saving of 1 to 3 CPU-s a run, but a band session of nine runs at slow, both versions run at the same time, took 93.5 CPU-s with the seeds against 80.1 without, of which 13 CPU-s went to the seeding run itself (runs ab_old_slow and ab_new_slow in /work/run/blockcpu/exp). The seeded runs moved one band frequency by 5.3 kHz and the slow fine step from 136.851 to 136.710 kHz, and the model bench at slow moved its jitter estimate by 0.6%. The stepping from a seed needs about as many iterations as from the unseeded start, because dynamic gmin stepping always begins at a large diagonal gmin (1e-2 S over the factor), and the fixed stepping of SPICE3 (gminsteps above 1) fails on this testbench and falls back on source stepping.

Hot runs stay unseeded, with the direct attempt before the stepping.
