# regulator load: DCO tail soft-enable timing

The tail switch Xen of the DCO core is driven through Xrg with the Miller capacitor Xcm (1 pF) from its gate to src. The tail current ramps in while src slews, and then settles as the gate charges to en through Xrg. The settling to 1% must stay within 1 us of en at every corner.

The following table gives the trials (schematic, vdda from a source, ibias from an ideal 100 uA).

| Xrg | 1% settling, tt | slow | fast | slow_cold | ff_wcs |
|---|---|---|---|---|---|
| rhigh, 300 kohm | 1.53 us | 1.74 us | 1.16 us | | |
| rhigh, 163 kohm | 0.87 us | 1.01 us | 0.65 us | | |
| rhigh, 136 kohm | 0.73 us | 0.85 us | 0.54 us | 1.30 us | 1.04 us |
| rppd, 151 kohm | 0.67 us | 0.87 us | 0.51 us | 0.90 us | 0.72 us |

The first two missed the limit at slow. The third met it at the three locked corners but not at -40 C with wcs passives, because rhigh rises by about 15% at -40 C and the hv thresholds rise as well. rppd has a temperature coefficient of about 170 ppm/K, and with it the settling stays from 0.51 to 0.90 us over the corners and all four crossings. The DC tail current is within 0.04% of the hard enable's at tt, slow and fast.

In the load testbench vdda is still recovering from the enable dip when the tail settles, so with the present regulator the tail settles to 1% in 1.10 us at tt and 1.43 us at slow. That excess is set by the regulator's recovery.
