# Loop: time step too small on the reference node

The first loop run with vdda from the regulator stopped in an oscillator deck at tt with "Timestep too small ... trouble with node vref", 13.7 ns into the run (build/run/lead/loop_tt, deck dco_c29_f64). Every supply and bias node was smooth up to that point.
The Brokaw base node carries the regulator's reference and had no capacitance of its own beyond device gates, so the 2f0 current on vdda reached it through the converter device with nothing to hold it between Newton steps.
A 1 pF cap_cmim from vref to vss was added in the bias block. The same deck then ran to its end, and a 4 us ramp of the bias block settles vref without ringing at tt, slow and fast (build/run/lead/vrefcap).
