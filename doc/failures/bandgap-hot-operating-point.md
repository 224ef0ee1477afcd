# Bandgap: no direct operating point at the hot crossings

At fast_hot_low and ss_bcs, both at 125 °C, the start-up run reaches the live state (vref 1.2088 and 1.2105 V at its end, build/run/bandgap/fast_hot_low and ss_bcs), but the operating point seeded from it needs dynamic gmin stepping. The slow corner, also at 125 °C, converges directly.

The cause is the npn13G2 model above about 107 °C, described in the note on npn13G2 Newton convergence. Raising the collector voltage of the core from 0.9 V to 1.3 V, with a longer lower device in the cascode bias, did not help (build/run/h1/vce_fhl and vce_ssb).

The bench fails these crossings rather than accept the stepped operating point.

## Outcome

In the present bandgap the operating points of every corner and crossing, seeded from the start-up run, converge directly (schematic, build/run/bg7 and the regulator bench runs in build/run/r19). The off-state operating point, which did not, is no longer asked for (bandgap-off-state-operating-point.md).
