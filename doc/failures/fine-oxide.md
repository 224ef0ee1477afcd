# fine_array: gate bias too high for the thin oxide

The gate bias vb was first set at two thirds of vdd (0.8 V at tt) to keep the on-state varactor well inside strong inversion. The transient bench then showed 1.35 V across a varactor terminal pair at tt, above the 1.32 V limit. A rising channel kicks the gate up by about 0.2 V through the varactor, the charge of all those kicks lifts vb by up to 0.1 V, and the gate swing of about 0.2 V peak adds on top.

The divider now sets vb at 0.54 vdd (0.65 V at tt). The worst terminal pair is 1.05 V at tt and 1.19 V at the fast corner with a 0.7 V peak tank swing per side, and the LSB fell by 3%.
