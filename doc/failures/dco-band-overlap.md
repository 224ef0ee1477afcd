# DCO band overlap and fine span

The dco bench misses the band overlap at every corner (0.17 to 0.18 band against 0.25). At slow it also misses the fine span (1.23 bands against 1.25) and the fine step near 4.0 GHz (154 kHz against 150 kHz). The fine span at tt is 1.25 bands, on the limit.

The coarse band step near 4.0 GHz is 10.2 MHz at tt, as planned. The fine array gives a smaller span in the oscillating tank than on its own bench. Near 4.0 GHz at tt its steps are 84 to 96 kHz, against 136 kHz from its bench, so 127 steps span about 12.6 MHz instead of 17.3 MHz. Bits 0 and 1 deliver about 13% and 9% less per unit than the higher bits, so the steps that clear them (63 to 64, 67 to 68) are 127 to 130 kHz at tt and 152 to 157 kHz at slow. The tank here swings 0.9 to 1.2 V peak differential with a 2f0 common mode of about 0.38 V peak-to-peak. Whether the fine array's own bench applies that common mode was not checked.

The worst coarse overlaps fell on the carries into bits 2, 3 and 4, where the coarse steps ran 2 to 7% above the local mean. Trimming those bits by less than 1% lifted the worst overlap from 0.15 to 0.17 band, and further trims can gain only a few hundredths more. The overlap needs a fine span near 1.4 bands in the oscillating tank. That needs the fine array's span raised by about 15% and its low bits brought up to binary, which the fine array owns. A smaller coarse unit cannot take it up, because the range at slow and fast has only 25 MHz of margin at each end.

## Fix

The fine varactors moved from rfmode=1 to rfmode=0 with units of 0.6/0.42 µm, which
raised the in-tank span by about 17%, and bits 0 and 1 were lengthened to 0.52 and
0.48 µm so their large-signal steps match the higher bits at slow. The dco bench then
gives an overlap of 0.40 to 0.42 band, a fine span of 1.42 to 1.54 bands and a fine
step of 120 to 129 kHz at tt, slow and fast.
