# Loop: ripple on the 1.2 V supply moves the output by 11 to 19 ps pp

Ripple on vdd reaches the output through every block that times an edge or tunes the tank from vdd. The pushing of each block was measured with vdd held at the corner's level plus and minus 50 mV, one transient a level (schematic, banks extracted), and the model carries it to the output. The edges pass through the closed-loop transfer and the DCO's frequency through the error transfer, with their signs, since one ripple moves them all. The static pushing is used at every frequency. The bias networks of both banks have their poles near 2 to 3 MHz (estimate by hand from their resistors and capacitors), so the DCO part above that is read high. The row allows 2.0 ps peak-to-peak for 30 mV peak-to-peak from 100 kHz to 20 MHz.

The measured pushing is listed in the following table. A negative delay pushing is an edge that comes earlier as vdd rises.

| Block | tt | slow | fast |
|---|---|---|---|
| ref_buffer, source to its output (ps/V) | -8.7 | -22.5 | +4.6 |
| dither, mean of codes 0 to 7 (ps/V) | -191.7 | -285.9 | -128.1 |
| TDC centre, lag at the pins (ps/V) | +28.9 | +42.5 | +25.6 |
| divided edge, second divider to div_clk (ps/V) | -399.6 | -625.8 | -245.9 |
| of which the output latch of tspc_div8 (ps/V) | -309.1 | -475.0 | -195.6 |
| DCO at the preset band, fine code 64 (MHz/V) | +14.0 | +13.1 | +14.8 |

The loop holds the TDC's decision lag, so the output follows the reference side and moves against the divided edge, by +228 ps/V at tt, +360 at slow and +148 at fast. The model gives 15.3 ps pp at tt (worst at 0.33 MHz, model bench run /work/run/vddjit/model_tt). From the measurements alone, with a loop set to the bandwidth and peaking of the model bench at that corner, it gives 11.5 ps pp at slow and 18.8 ps pp at fast (runs /work/run/vddjit/last_slow and last_fast). The same loop at tt gives the bench's 15.3 ps pp.

## Causes

Each of the two parts misses the row alone.

- The DCO part alone gives 21 to 23 ps pp, worst near 0.34 MHz where the error transfer over frequency peaks. The row leaves about 1.3 MHz/V for it. At tt, 11.6 of the 14 MHz/V remain when only the coarse bank's vdd pin is stepped (run /work/run/vddjit/dco_split_tt). Its switch drains are biased from vdd through a divider and the code buffer (0.5 V off, 0.15 V on), so their junction capacitance follows vdd. The split between off and on switches was not measured. Stepping only the fine array's vdd pin gives 0.84 MHz/V, through its gate bias divider and the channel drive of the high bits. With both banks' vdd pins held quiet, 1.6 MHz/V remain, through the code lines and the enable of dco_core, whose series switch has its gate at the en level (not separated further).
- The edge part alone gives 7.7 ps pp at tt, 12.2 at slow and 5.0 at fast. The dither's four stages (about 140 ps at tt) and the output latch of tspc_div8 (about 185 ps from clk_1g to div_clk at tt) are the longest paths timed on vdd. The reference side and the divided edge both speed up as vdd rises, but the divided edge by more than twice as much.

## Fix

Neither part has been changed yet, so this note records the first attempt only.

- The coarse bank must take its switch bias from a node that does not follow vdd, for example a filtered divider from vdda, with the on level set by a resistor switched to vss rather than by the code buffer. The fine array's gate bias divider and whatever carries the remaining 1.6 MHz/V (the code lines or the enable of dco_core) must move as well, because the two together are already about twice the 1.3 MHz/V. The coarse bank is a drawn cell, so the change needs its layout, the bank bench and the dco bench at every corner and crossing.
- The reference path, the TDC, the output stages of cml2cmos and tspc_div8 must move to a quiet 1.2 V rail, for example a small regulator from vdda. Matching the pushing of the reference side to that of the divided edge would also cancel the edge part, but it would have to hold to within about 50 ps/V at every corner. With the DCO part removed, the edge part still gives 12.2 ps pp at slow.
