# fine_array: slow settling of the 63 to 64 toggle

The first unit had a 0.15/0.2 um varactor behind the minimum MIM and a 40 um rhigh (about 118 kohm) with no other load on the gate. Its gate time constant was 0.66 ns at tt. Single-direction code steps settled in 0.5 ns, but the toggle between codes 63 and 64 reached only 88% of its one-LSB step 2 ns after the edge and took 2.36 ns to settle to 95%. In that toggle six bits turn on while bit 6 turns off, and the gate tails of the two groups do not cancel, because the kick and the slope of the C-V curve differ between the on and off states.

The fix shortened rhigh to 12 um (35 kohm) and added a second minimum MIM from each gate to vss. The extra gate load divides the tank swing at the gate, so the shorter resistor costs no more tank Q than before (Q stays above 92% of its unloaded value), while the gate time constant falls to about 0.2 ns. The varactor length went to 0.3 um to restore the LSB. The toggle now settles to 95% in 1.46 ns at the slow corner.
