# regulator load: trap integration stops at 125 C

With trap integration the load testbench stopped with "Timestep too small" at two hot corners. With the hard enables at slow it stopped at 6.05 us, 50 ns after bias_en, in the feedback HBT xqa of the present regulator. With the soft enables at ss_bcs it stopped at 12.62 us, during the release. A step limit of 1 ns (slow) or 4 ns (ss_bcs) instead of 5 ns only moved the stop to another edge, so the failure is not a matter of step size. The npn13G2 (VBIC) Newton iteration is known to cycle above about 107 C, and trap's undamped error on the enable and vdda nodes feeds it.

Fix: the testbench uses gear integration, which damps that error, and every corner and crossing then runs at the first attempt in 5 to 12 CPU-seconds. Nothing in the deck oscillates, so gear's damping costs no accuracy. Where both methods ran with the soft enables (tt, slow, fast, slow_cold, ff_wcs, fast_hot_low), the lowest and highest vdda agree within 1.2 mV.

With the two-stage regulator and its bandgap, the crossings bench under sign-off stopped at fast_hot_low with "Timestep too small" at 2.68 us, 0.68 us after en, on the bias block's enable node, while vdda came up and the bias block's reference started. The same deck with the project's own netlist, which orders the cells differently, ran through (build/run/final/crossings). Trap stopped at the same instant. With the step held to 2 ns instead of 5 ns the deck runs at tt, slow, fast and the four crossings with either netlist, and vdda's extremes agree with the 5 ns runs within 1 mV (build/run/l2n and l2n_full). A run takes about 12,000 time points instead of 5,000.
