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

The second attempt below moves both parts to a quiet rail.

- The coarse bank must take its switch bias from a node that does not follow vdd, for example a filtered divider from vdda, with the on level set by a resistor switched to vss rather than by the code buffer. The fine array's gate bias divider and whatever carries the remaining 1.6 MHz/V (the code lines or the enable of dco_core) must move as well, because the two together are already about twice the 1.3 MHz/V. The coarse bank is a drawn cell, so the change needs its layout, the bank bench and the dco bench at every corner and crossing.
- The reference path, the TDC, the output stages of cml2cmos and tspc_div8 must move to a quiet 1.2 V rail, for example a small regulator from vdda. Matching the pushing of the reference side to that of the divided edge would also cancel the edge part, but it would have to hold to within about 50 ps/V at every corner. With the DCO part removed, the edge part still gives 12.2 ps pp at slow.

## Attempt 2: a quiet 1.2 V rail

Every cell that times an edge or tunes the tank moves to vddq, a 1.2 V rail of its own regulator, vddq_reg. These are ref_buffer, dither, tdc, the CMOS side of cml2cmos, tspc_div8, the vdd pins of coarse_bank and fine_array (their bias dividers and code buffers) and the level of dco_core's en. The logic stays on vdd. Its code and reset lines enter the vddq cells through the cells' own first gates (the code inverters of dither and of both banks), so vdd reaches the timing path only through the thresholds of those gates.

vddq_reg runs from vdda, so vdd's ripple never reaches it, and follows the main regulator's vref in unity gain through a 150 kohm, 2 pF filter. A five-transistor amplifier drives an hv PMOS pass device. A 250 pF MIM on vddq is the dominant pole and holds the charge that the dividers and the TDC draw about their mean in each reference cycle. That charge is at most 1.23 pC in the loop deck's vdd current at tt, slow and fast (clean-clone run of cf03500), so the burst ripple is about 5 mV. A series 8 kohm and 66 pF from the pass gate to vdda set a zero near 0.3 MHz, which leaves the amplifier's full gain at DC and a flat gain of about two at the crossover. A 50 uA bleed holds the crossover above the zero with no load.

The regulator's figures are listed in the following table (schematic, vddq_reg bench, runs /work/run/vddq/reg_tt, reg_slow and reg_fast, vdda and vref ideal unless stated). Levels and margins are the worst over 0, 1 and 2 mA at the corner's own temperature, -40 and 125 C.

| Figure | tt | slow | fast |
|---|---|---|---|
| vddq at 1 mA (V) | 1.1979 | 1.1972 | 1.1984 |
| Worst departure from vref (%) | 0.37 | 0.41 | 0.32 |
| Load regulation, worst mA step (mV/mA) | 4.1 | 4.2 | 3.9 |
| vdda to vddq, worst of 100 kHz to 20 MHz (dB) | -37.4 | -37.0 | -37.1 |
| vdda to vddq at 1 mA (dB) | -41.5 | -42.5 | -40.4 |
| Phase margin (degrees) | 73.2 | 71.7 | 73.1 |
| Crossover (MHz) | 1.0 to 9.6 | 0.75 to 7.9 | 1.5 to 11.9 |
| Quiescent current from vdda (mA) | 0.123 | 0.112 | 0.148 |
| Ripple under 1.1 pC bursts at 125 MHz (mV pp) | 4.6 | 4.4 | 5.0 |
| Droop at a 1 mA load step with 10 ns edges (mV) | 110 | 149 | 85 |
| vin to vddq through the bandgap and main regulator, worst of 100 kHz to 20 MHz (dB) | -40.2 | -39.7 | -39.6 |

The bandgap's vin ripple on vref reaches vddq near -41 dB from 0.3 to 1 MHz, above the vdda path. A filter corner of 13 kHz (2.5 Mohm and 5 pF) took vin to vddq down to -66.9 to -68.8 dB (runs /work/run/vddq/filter13k_tt, filter13k_slow and filter13k_fast). vddq would then settle for about 60 us after vref (estimate by hand), while the sequencer counts the DCO 16 cycles after pgood, so the corner was raised to 0.5 MHz. Started from en behind the bandgap and the main regulator, with 0.5 or 2 mA on vddq from 0.1 us after en, vddq rises without overshoot and is within 2% of its level 1.8 to 3.9 us after en, before pgood at every corner (schematic, run by hand, /work/run/vddq/startup).

The pushing by vdd was measured again with the vdd_push decks on vddq (vdd_push with rail vddq, schematic, banks extracted, runs /work/run/vddq/reg_push_tt, reg_push_slow and reg_push_fast). The cells run from vddq_reg on an ideal vdda and vref there, and vdd steps only the code and reset lines. The following table lists the pushing and the model's vdd_jitter_ps with the loop of the model bench at each corner.

| Block | tt | slow | fast |
|---|---|---|---|
| ref_buffer (ps/V) | -0.0 | +0.0 | +0.0 |
| dither, mean of codes 0 to 7 (ps/V) | +0.2 | +0.2 | +0.1 |
| TDC centre (ps/V) | -0.2 | -0.2 | -0.1 |
| divided edge (ps/V) | -0.0 | -0.0 | -0.0 |
| DCO at the preset band, fine code 64 (MHz/V) | +0.049 | +0.025 | +0.034 |
| vdd_jitter_ps, model (ps pp) | 0.077 | 0.040 | 0.053 |

What remains is the DCO's pushing of 0.025 to 0.049 MHz/V, which in these decks can only come through the code lines of both banks, worst near 0.34 MHz. The same decks on an ideal 1.2 V rail (rail vddq_ideal, runs /work/run/vddq/ideal_tt, ideal_slow and ideal_fast) give the same pushing to within 0.1 ps/V and 0.003 MHz/V, and vdd_jitter_ps of 0.075, 0.038 and 0.052 ps pp. The mean vddq current of the cells moves by less than 0.02 uA between the two vdd levels, so the regulator's output does not follow vdd.

Each regulated deck starts its regulator at the mean current of its cells, found in a calibration run on an ideal vddq, because the regulator's loop takes about 0.1 us to settle and a deck lasts some tens of ns. Started from the operating point alone, a TDC latch that Newton left drawing about 0.1 mA more or less than its mean drifted vddq by up to 7 mV within a run, differently at the two vdd levels. That gave a dither pushing of +0.7 ps/V at fast and a divided edge of +4.5 ps/V at tt (runs /work/run/vddq/old/reg_push_fast_opprime and reg_push_tt_opprime).

Ripple from vin through vddq adds to supply_jitter_ps. With the pushing of the first attempt as the pushing by vddq and the transfer from vin to vddq above, it adds 0.14 ps pp at tt, 0.11 at slow and 0.17 at fast (model), so supply_jitter_ps would rise from 0.013, 0.029 and 0.009 to about 0.15, 0.14 and 0.18 ps pp.

The rail adds power at vin. The loop deck's 0.48 to 0.54 mA from vdd, all of it taken here as the timing cells' current, and the regulator's own 0.11 to 0.15 mA come from vin through the main regulator instead. The loop's power rises by about 1.4 mW at tt, 1.3 at slow and 1.7 at fast, to about 53.6, 47.2 and 58.3 mW against 60 (estimate by hand from the loop bench's power rows of the clean-clone run).

## Remaining

The row is still judged on the benches' present decks, which keep the cells on vdd. The following must change before model.vdd_jitter_ps reads the rail.

- The loop deck, the tdc bench's decks (including the copy of tspc_div8's output stage), the dco bench's testbench, the spur deck and the model bench's divider and noise decks must take vddq_reg and move the vdd pins listed above, and the model bench must call vdd_push with the rail.
- vddq_reg must be listed among the cells of the sign-off configuration, and the loop's power row then includes it.
- The loop deck must start vddq_reg at the mean current of its loads, as the vdd_push decks do, because an operating point alone leaves vddq drifting by some mV over the first 0.1 us.
- The crossings, a start-up bench of vddq_reg of its own and a layout of the 0.2 mm2 of MIM are still to be done.
