# Logic: the loop_gains case expected the bandwidth of a loop without delay

With the filter's sample register the code answers a sample 1.5 reference cycles after its edge. The loop_gains case of the logic bench compared the bandwidth and damping it measured from a step with the continuous formulas of a loop without delay, and missed its tolerance for the doubled gains, though the RTL was right (development run, figures not kept).

Fix: the expected figures come from the same step fit applied to the model's step response of the sampled loop with the 1.5-cycle delay (loop_gain.step_response), so the case compares like with like.
