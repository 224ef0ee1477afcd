# Regulator: PSRR misses its limit at every load

The regulator's supply rejection must be at most -36 dB from 100 kHz to 2 MHz and -30 dB from 2 to 20 MHz at 13.3 and 20 mA. It is still open after three attempts. The circuit in use is attempt 3, which gains 6 to 13 dB over attempt 1.

## 1 Where the limit comes from

With the pass gate riding on vin, the open-loop path from vin to vdda is the pass device's output conductance into the output capacitor, gds/(2 pi f C) above the output pole. With the output capacitor as the dominant pole, the loop gain falls at the same rate, so the closed-loop rejection is flat up to the unity crossing f_u, at about

    PSRR = gds / (2 pi f_u C)

and follows gds/(2 pi f C) above it, with peaking near f_u when the margin is low. Both bands are therefore set by the same floor. At 20 mA and |VDS| near 0.8 V the sg13_hv_pmos pass device of L = 0.5 um shows a gds near 2.5 mS (estimated from the flat part of the curve), so with 1 nF the floor reaches -36 dB only with f_u near 25 MHz. A lower gds (a longer pass device, whose gate capacitance then moves the gate pole down) or a higher f_u is needed, and any current that follows vin into the driver's gate node adds to the floor.

## 2 Attempt 1

The error amplifier runs from vin with its tail currents set by an rhigh resistor from vin. Its first-stage output drives an NMOS into a diode-connected hv PMOS on vin that the pass device (4000/0.5 um) mirrors 50:1. A series RC from the first-stage output to ground forms a lead-lag network, and 1 nF of cap_cmim sets the dominant pole.

The following figures are from the schematic, regulator bench, runs build/run/regulator/tt, slow and fast (repeated unchanged in build/run/regulator2/attempt1_tt, attempt1_fast and attempt1_slow).

| Figure | tt | slow | fast |
|---|---|---|---|
| vdda error (%) | 1.06 | 1.06 | 1.72 |
| PSRR 0.1 to 2 MHz (dB) | -17.5 | -15.9 | -18.8 |
| PSRR 2 to 20 MHz (dB) | -17.5 | -16.0 | -17.4 |
| Phase margin, worst (deg) | 66.6 | 63.8 | 63.2 |
| Unity crossing at 20 mA (MHz) | 4.57 | 3.41 | 6.31 |
| Quiescent (mA) | 0.19 | 0.16 | 0.22 |
| Ground current at 13.3 mA (mA) | 0.54 | 0.51 | 0.56 |
| Start-up peak (V) | 2.53 | 2.49 | 2.46 |
| Start-up settling (us) | 5.5 | 6.7 | 4.3 |

At slow every AC deck reaches its operating point only through the transient operating point, after gmin and source stepping fail (the slow operating-point note).

## 3 Attempt 2

The error amplifier became a two-stage Miller amplifier with both outputs referenced to ground: a degenerated PMOS pair (200 kohm) with an NMOS mirror load, an NMOS second stage with a cascoded PMOS load, and a 40 pF cap_cmim with a 40 kohm rhigh in series from the second-stage output to the first. Every amplifier current was derived from vref through an NMOS and a 150 kohm rhigh, with stacked PMOS diodes giving the cascoded sources gates that ride on vin. The second stage drives a cascoded NMOS (cascode gate from two NMOS diodes) into a diode on vin that a 6000/0.5 um pass device mirrors 24:1. The feedback network and the 1 nF output capacitor were kept.

The following small-signal figures are from the schematic at tt (run build/run/regulator2/tt_c, operating points seeded from a 20 us start-up at full load, AC sweep from 0.01 Hz).

| Load | vdda (V) | Unity crossing (MHz) | Phase margin (deg) | PSRR 0.1 to 2 MHz (dB) | PSRR 2 to 20 MHz (dB) |
|---|---|---|---|---|---|
| none | 2.524 | 0.24 | 63.2 | -26.6 | -31.1 |
| 13.3 mA | 2.524 | 5.5 | 58.1 | -25.6 | -19.8 |
| 20 mA | 2.524 | 7.1 | 50.2 | -25.1 | -16.9 |

Quiescent current was 0.07 mA (vin current at no load less the bias block's 0.19 mA) and the ground current at 13.3 mA 0.63 mA. At fast (build/run/regulator2/a2_fast_ac) vdda was 2.457 V (1.7%), the rejection -27.9 and -14.4 dB, and the margin 42.3 degrees at 20 mA. At slow no operating point was found.

The low band improved by 8 dB over attempt 1, but the version was not kept, for three reasons:

- The start-up overshoots to 3.0 to 3.3 V at every corner (the Miller start-up note).
- The margin falls below 45 degrees at fast with 20 mA, and doubling the Miller resistor to raise f_u to 14 MHz made the loop unstable at 13.3 and 20 mA (run build/run/regulator2/a2d_tt_ac). A pole between 20 and 40 MHz in the gate and amplifier path limits f_u to about 7 MHz.
- Any start-up current left flowing into the second-stage output from vin destroys the rejection. Raising the start-up hand-over to two VGS left a partial current at tt and the rejection fell to -7 dB (run build/run/regulator2/a2b_tt_ac).

## 4 Direction

The floor of section 1 points to a lower pass gds at a fixed gate pole, for example a pass device of L = 0.7 to 1 um with a smaller mirror ratio to keep fT/N above 60 MHz, paid in ground current. The second stage of attempt 2 isolates vin well once nothing from vin reaches its output, and it needs a start-up that hands over before the ramp passes 2 V.

## 5 Attempt 3

An open-loop run of attempt 1 (vin driven, sense held at its operating point by a large inductor, run build/run/regulator3/diag_a1_20e-3) showed that the floor of section 1 was not the pass device alone. The driver NMOS xm6 sees the full vin ripple on its drain because the pass gate rides on vin, and its output conductance turned that ripple into pass current at the mirror ratio. The gate-source error of the pass device was -30 dB at full load from 10 kHz to 1 MHz, worth about 4 mS of extra output conductance. Above 5 MHz the gate error is set by the pass device's gate-drain capacitance against the diode's transconductance.

Attempt 3 keeps the amplifier, lead-lag network and output capacitor of attempt 1 and changes four things:

- xm6 is cascoded by xm6c, whose gate sits on two NMOS diodes fed with 10 uA from the amplifier bias. This alone gave 8 dB in the low band and 6.6 dB in the high band at tt (run build/run/regulator3/v3a_tt).
- The pass device is 6000/0.7 um instead of 4000/0.5 um, which lowers its gds at slow with 20 mA and 0.66 V across it from 1.85 to 1.0 mS (DC sweep of the device alone, build/run/regulator3/gds_slow). The gate mirror went from 1:50 to 1:25 and the driver was doubled, so the diode's transconductance holds the gate pole and the high-frequency gate error. The ground current rises to about 0.8 mA at 13.3 mA.
- The two diode-connected npn13G2 of the feedback network became one npn13G2 VBE multiplier with two rhigh resistors (310 and 300 kohm), which keeps the two-VBE term and its temperature coefficient with the collector above the base. With it the slow AC decks at 13.3 and 20 mA find their operating point without stepping. The no-load deck still needs the transient operating point, as in attempt 1.
- The start-up current is handed over by an NMOS on fb with a 10 kohm rppd source resistor, near vdda = 2 V, instead of by an NMOS on vref near vdda = 1 V. With the early hand-over the amplifier had to slew the 38 pF lead-lag capacitor with a few microamperes and vdda sagged for about 3 us.

The following figures are from the schematic, regulator bench on circuits/regulator.sp, runs build/run/regulator3/final_tt, final_slow and final_fast. The netlist is saved as build/run/regulator3/regulator_attempt3.sp.

| Figure | tt | slow | fast |
|---|---|---|---|
| vdda error (%) | 1.47 | 0.45 | 1.48 |
| PSRR 0.1 to 2 MHz (dB) | -28.1 | -22.7 | -31.9 |
| PSRR 2 to 20 MHz (dB) | -24.5 | -22.2 | -23.7 |
| Phase margin at 0 mA (deg) | 63.4 | 60.8 | 62.8 |
| Phase margin at 13.3 mA (deg) | 63.6 | 68.5 | 58.5 |
| Phase margin at 20 mA (deg) | 60.8 | 67.3 | 54.5 |
| Unity crossing at 20 mA (MHz) | 4.25 | 3.19 | 5.76 |
| Quiescent (mA) | 0.21 | 0.16 | 0.24 |
| Ground current at 13.3 mA (mA) | 0.82 | 0.80 | 0.84 |
| Start-up peak (V) | 2.54 | 2.50 | 2.47 |
| Start-up settling (us) | 4.7 | 5.8 | 3.5 |

Against attempt 1 the rejection improved by 10.6, 6.8 and 13.1 dB in the low band and by 7.1, 6.2 and 6.3 dB in the high band at tt, slow and fast, and every other figure of attempt 1 is still met, so attempt 3 was kept. The limits of -36 and -30 dB are still missed, and settling at slow is still over 5 us. The high band at slow and fast now sits on the peaking of 1/(1+T) near the crossover, and the low band at slow on the pass device's gds at 0.66 V.

The regulator bench was also run at the four crossings with this circuit (runs build/run/regulator3/v3l_slow_cold, v3l_fast_hot_low, v3l_ss_bcs and v3l_ff_wcs, the same netlist). Attempt 1 found no operating point at fast_hot_low and ss_bcs (runs build/run/regulator3/a1_*), and attempt 3 converges at all four. Every crossing misses the 2% accuracy (3.1 to 8.9% in attempt 3, 7.1 and 8.4% in attempt 1 where it converged). vdda follows vref, which the bias block sets between 1.38 V (fast_hot_low) and 1.67 V (slow_cold) at the crossings. At fast_hot_low and ss_bcs the margin falls to 6 and 11 degrees. With bcs resistors the start-up current, set by an rhigh resistor from vin, exceeds what the 10 kohm hand-over transistor can sink at the low vref of those cases, so part of it still reaches o1. xms3 then forms a second, uncompensated path from fb to o1. A 5 kohm source resistor removes that path (margins 60 and 57 degrees, runs build/run/regulator3/v3m_ss_bcs and v3m_fast_hot_low) but lost the slow operating point at 20 mA and 0.6 dB of the high band at fast, where the gain over attempt 1 fell below 6 dB. A start-up current that does not follow the resistor corner is the remaining fix.

Variants that were tried and dropped are in build/run/regulator3 (v3a to v3q, one netlist and one run folder per corner each). An 8000/1.0 um pass device with a 1:25 mirror had 57 degrees of margin at tt and did not settle at slow (v3c). A 6000/0.7 um device with the 1:50 mirror moved the gate pole down and lost 2 dB in the high band at tt (v3d).

## 6 Outcome

The fourth design met both bands at every corner and crossing. It keeps the pass gate on vin through a cascoded driver and a diode, with a 9200/1.15 um pass device (0.65 mS of gds at slow) and 2.5 nF at the output, and closes the loop with a two-stage Miller amplifier whose zero-nulling resistor makes it flat above 150 kHz, as the architecture now asks. Most of what attempts 1 to 3 lost came from the amplifier's own bias: a bias current set by a resistor from vin and PMOS bias gates that did not follow vin at high frequency (regulator-bias-from-vin.md). The figures of the fourth design are in the datasheet, section 7.

