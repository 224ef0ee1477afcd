# DCO noise estimate at fast with the regulator on vdda

With vdda from the regulator in the .noise runs of the model bench, the 1/f^2 part of the DCO phase noise at fast read -114.4 dBc/Hz at 1 MHz against -124.0 with vdda from a source (build/run/dconoise, coarse 49, fine 64, ISF from the same transient). tt and slow moved by under 0.3 dB.

The .noise runs hold both tank nodes with sources at the cycle's bias points. At fast the swing is near 1 V, so at part of those points the holders drive the tank above vdda and push current back through the coil. A PMOS pass device can't sink it, so vdda rose to 2.64 V, the regulator left regulation and its operating point in those runs was not the one the oscillator sees, where the 1 nF output capacitor carries the cycle's current.

The .noise runs now take vdda from a source at the level that the regulator's start-up run settles at (-123.8 dBc/Hz at fast). The regulator's own output noise enters through pushing instead: a .noise run of the regulator at 13.3 mA gives its vdda density at 1 MHz (209 nV/rtHz at fast), which times the pushing by vdda is added to the 1/f^2 part as white FM, about -128 dBc/Hz at fast.
