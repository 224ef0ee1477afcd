# bias: soft-enable resistor in the output gate path

The first soft enable placed xrg (rhigh, 71 kohm) and xcg (cap_cmim, 0.5 pF) between the gate switch and the output gates g. The outputs ramped in over 0.2 to 0.6 us, settled to 1% within 1.0 us of en at tt, slow and fast, and kept their DC currents.

The thermal noise of xrg reaches g unfiltered below the corner of xrg with the gate capacitance, near 1 MHz. The following table gives the current noise at ibias_dco from a .noise run at tt (schematic, vdda from a source, the bias block with diode sinks).

| Circuit | 100 kHz | 1 MHz | 10 MHz |
|---|---|---|---|
| Hard enable | 12.1 pA/√Hz | 10.0 pA/√Hz | 16.4 pA/√Hz |
| xrg and xcg only | 27.3 pA/√Hz | 18.3 pA/√Hz | 4.2 pA/√Hz |
| xrg and xcg with xmby | 12.2 pA/√Hz | 10.1 pA/√Hz | 15.8 pA/√Hz |

The noise at the DCO port more than doubled inside the loop bandwidth, where the tail current noise is upconverted.

Fix: xmby, a copy of the gate switch, shorts xrg once late, an RC-delayed copy of dis, has fallen below g by one threshold, 0.75 to 2.45 us after en over the corners and crossings. The ramp is then over, and the enabled state has the noise of the hard enable.
