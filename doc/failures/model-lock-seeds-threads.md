# Cold starts in parallel took more cores than their jobs

The lock-time sweep over 256 seeds at tt first ran two cold starts at once, and the load rose above four. Each Icarus process of a cold start embeds Python, and NumPy's OpenBLAS started 15 threads in it, so one start used about 1.5 cores while the plant's small vector operations gained nothing from them.

The lock-seeds target now runs with OPENBLAS_NUM_THREADS=1, so each start holds one core and --jobs sets the cores used. The model bench now sets OPENBLAS_NUM_THREADS=1 for its own cold starts as well. A single start measured later took 11.7 CPU-seconds with one thread against 12.1 with the default, so the threads cost little CPU time, though they load the machine.
