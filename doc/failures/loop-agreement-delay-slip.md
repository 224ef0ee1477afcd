# Loop agreement does not see a cycle of loop delay

The retimed filter registers the TDC sample at the falling edge that takes it and drives the code that answers it one cycle later, so the loop delay grew from 0.5 to 1.5 reference cycles. The model and the loop bench were moved to the new delay, and the question was whether model_agreement would have caught a model left at the old one.

It would not. On the 40 ps step of the 5 MHz loop at the slow example, the linear loop with the old delay reads 13% against the new one, and a response one cycle late reads 16%, both inside the limit of 20%. The loop follows the step in about eight cycles, so a one-cycle shift changes the rms difference over the 24 judged cycles by less than the figure's own spread (a median of 6% between two identical quantized loops started one TDC step apart).

The loop bench therefore also compares the deck's fine codes with the model's from the edge where pi_cosim loads the preset, and prints codes_agree_cycles, the cycles up to the first code that differs. Both loops take the same TDC decisions until the quantizers part, so the codes agree exactly for several cycles when the delays match, and for only the preset cycles when they do not. At tt the deck and the model agree for 11 cycles, through the code that answers the stepped edge, with step_mismatch_pct at 14.4% (run build/run/helper_model/loop_tt, whose codes were compared with the model after the run).
