# Bandgap: no direct operating point with en low

With en low every npn13G2 of the bandgap sits at zero bias, and the operating point needed dynamic gmin stepping at tt and fast although the solution is trivial (schematic, build/run/bg2/<corner>/off). A single npn13G2 with all terminals at 0 V between ideal sources needs gmin stepping at tt and converges directly at slow, so the fault lies in how ngspice evaluates the VBIC model at zero bias. Holding the collectors at vss with small NMOS switches did not help, and they stopped the load testbench with "Timestep too small" on the core HBT at slow when en fell.

Fix: no deck asks for that operating point. The start-up decks begin with every node at 0 and ramp vin, and the current with en low is read from the start-up run before en rises.
