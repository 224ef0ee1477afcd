# divider: ibias port below 0.5 V at the fast corner

The cml_div2 bias mirror first sank the 100 µA of its ibias port in a bare diode-connected sg13_lv_nmos (2 × 2 µm / 0.5 µm). The port sat at 0.54 V at tt and 0.485 V at the fast corner, below the 0.5 V floor of the bias convention.

A 1.1 kΩ rppd was placed in series between the port and the diode, which lifts the port by about 0.11 V without raising the gate overdrive of the tails. The same input network is used in cml2cmos.
