# fine_array: timestep failures with the rfmode=1 varactor card

The varactors were first kept on the kit's rfmode=1 card, both in the original 0.15/0.3 um unit and in a 0.36 um long unit for a larger span. In the dco testbench with the real divider and output buffer on the tank, about one run in 70 stopped with "Timestep too small" on a channel node of the array (ch0 at 0.5 ns, ch5 at 5.7 ns). In both cases the failing channel was held at 0 V by its driver. Small changes to the array (a wire load, a series resistor, a 0.01 um length change) moved the failure to other runs, and a global rshunt of 1e12 ohm removed it, so the cause is numerical rather than a circuit fault.

The rfmode=1 card is the NQS PSP model (swnqs=5) with a substrate resistor network, and its source and drain are tied, so the internal drain-source voltage hovers about zero. The fix moved every varactor to the quasi-static card (rfmode=0), which has run every code and corner since. That card takes its gate charge from the drawn width (the rf card adds 0.48 um), so the unit grew from 0.15/0.3 um to 0.6/0.42 um for the same step. The quasi-static card has no channel loss, so the tank Q figure of the fine testbench counts the rhigh loss alone.
