# npn13G2 does not converge by Newton above 107 °C

At the slow corner every loop deck needs dynamic gmin stepping for its operating point,
even with exact seeds, and one oscillator run stopped 0.25 ns in with "Timestep too
small" on an npn13G2 of the first cml_div2. The same deck ran through with the tank
.ic changed by 10 mV, so the failure moves with small changes of the start.

A single npn13G2 (Nx 1 or 4, selft=0) between ideal sources, with an emitter resistor,
shows the cause. Newton converges directly up to 105 °C and cycles from 110 °C up,
with the kit's typical and wcs models alike, even with 5000 iterations, a seed at the
solution, other tolerances or rshunt. With the quasi-saturation parameters of the VBIC
card (rci, vo, gamm, hrcf, qco) removed, 16 of 16 bias points converge directly at
125 °C, against 3 of 16 with the card as issued, and the solution does not change in
the fifth digit. The fault therefore lies in how ngspice evaluates the VBIC
quasi-saturation at high temperature, not in the circuit.

The kit model is left as issued. Dynamic gmin stepping inside one ngspice run finds the
operating point at slow. To keep the transients clear of the fault, the divider .ic
state is taken at the tank swing of the first oscillator run (0.94 V at slow and 1.09 V
at tt in the last runs), so the first cml_div2 does not start with a large transient.
This lowers the risk and does not remove it.
