# TDC decides at other lags in the loop than in its sweep

The first model runs started from the deck's own state missed the transistor loop by
41% at tt and 77% at slow, against a limit of 20%. The model took the TDC edges from
the tdc bench's sweep, in which div is a pulse source behind 1 kohm. In the loop deck
div_clk comes from tspc_div8 with its own edge rate, and the TDC decided as if its
edges lay 4.1 ps (tt) and 11 ps (slow) earlier. The model therefore read a different
count near lock, and a quantized loop started one count away follows another path.

The bench now reads the counts the TDC gave in the deck by replaying the logic's filter
on the fine codes (each count moves the code by Kp, so exactly one count fits), and
moves the sweep's edges by the shift that explains those counts at the lags measured
at the TDC pins. The shift is printed as tdc_loop_shift_ps, with the number of cycles
it does not explain (tdc_loop_missed). With it, the same deck runs compare with the
model at 13.5% (tt) and 4.7% (slow). At fast the fine code reaches its rail 8 cycles in,
where several counts give the same code, so the replay stops there and the shift
(-0.2 ps) rests on 5 cycles.

The tdc bench's sweep should drive div with an edge like that of tspc_div8, so that
the sweep gives the in-loop edges directly.
