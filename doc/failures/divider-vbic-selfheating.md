# divider: VBIC self-heating stops the transient

The chain bench stopped at 5 ps steps with "Timestep too small ... trouble with x_div1.xqmc" once the tank stand-in exceeded about 1.2 V peak, and in one rerun from .ic values at 5 GHz with "trouble with x_c2c.xqfn" at the nominal 0.95 V. Each log also held "The temperature limiting function received NaN". The failures came at steps a few picoseconds after a tank crossing and moved to another instant or device whenever the netlist or the step changed slightly, which first suggested the coupling cap_cmim. A series resistor behind the cap only moved the failure.

The cause is the self-heating branch of the npn13G2 VBIC model in ngspice (the IHP-Open-PDK issue "Transient simulation converges on one computer but not on another" reports the same message and the same remedy). Every npn13G2 in cml_div2 and cml2cmos now carries selft=0. The chain then runs at 5 ps steps from 0.7 to 1.6 V peak, and the rerun from .ic values completes. The hottest clock transistor warmed by 8 K with self-heating on, so the bias shift left out is under 20 mV of Vbe. Other blocks that switch npn13G2 at 5 ps steps can meet the same failure.
