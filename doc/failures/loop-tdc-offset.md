# TDC decides at other lags in the loop than in its sweep

The first model runs started from the deck's own state missed the transistor loop by
41% at tt and 77% at slow, against a limit of 20%. The model took the TDC edges from
the tdc bench's sweep, in which div is a pulse source behind 1 kohm. In the loop deck
div_clk comes from tspc_div8 with its own edge rate, and the TDC decided as if its
edges lay 4.1 ps (tt) and 11 ps (slow) earlier. The model therefore read a different
count near lock, and a quantized loop started one count away follows another path.

For a while the bench moved the sweep's edges by the shift that explains the counts
the TDC read in the deck. That took a parameter from the deck being judged, so a TDC
offset error of the transistor loop would have been absorbed before the comparison.

The sweep now drives div through a copy of the output latch of tspc_div8, which the
bench cuts from the cell, with the 8 fF div_clk wire of the loop deck. The code edges
move against the buffered drive by about -4.5 ps (tt), -12 ps (slow) and +0.5 ps (fast),
close to the shifts fitted to the deck's decisions (-4.53, -11.05 and +1.20 ps). The
model takes these edges as they stand. On the waveforms of the clean-clone sign-off of
cf03500 it reads step_mismatch_pct 6.64, 5.67 and 19.09% with 8, 9 and 8 equal codes,
and the shift that would still explain the deck's decisions is -0.05, +0.97 and
+0.22 ps. It is printed as tdc_loop_shift_ps and is used in no figure.
