# Regulator at crossings of the corners

## 1 Runs

The regulator bench (`python3 -m khuren.benches.regulator --crossing NAME`) was run once at each crossing of the corners in the following table, outside sign-off, on the schematic of circuits/regulator.sp as it now stands (the third design attempt). The crossings are those of the other blocks, so vin sits at its low end where the corner pairs fast transistors with heat.

| Case | Corner settings | Run folder |
|---|---|---|
| slow_cold | ss, wcs passives and HBT, -40 °C, vin 3.135 V | build/run/regulator3/v3l_slow_cold |
| fast_hot_low | ff, bcs passives and HBT, 125 °C, vin 3.135 V | build/run/regulator3/v3l_fast_hot_low |
| ss_bcs | ss transistors, bcs passives, 125 °C, vin 3.135 V | build/run/regulator3/v3l_ss_bcs |
| ff_wcs | ff transistors, wcs passives, -40 °C, vin 3.465 V | build/run/regulator3/v3l_ff_wcs |

## 2 Figures

The figures at each crossing are listed in the following table, with the limits of the regulator rows.

| Figure | Limit | slow_cold | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| vdda error (%) | at most 2 | 8.92 | 6.94 | 3.14 | 7.55 |
| PSRR 0.1 to 2 MHz (dB) | at most -36 | -18.9 | -9.7 | -9.3 | -29.6 |
| PSRR 2 to 20 MHz (dB) | at most -30 | -19.0 | +8.2 | +3.9 | -24.7 |
| Phase margin, worst load (deg) | at least 45 | 64.6 | 6.2 | 11.3 | 59.9 |
| Quiescent (mA) | at most 0.3 | 0.20 | 0.22 | 0.24 | 0.18 |
| Start-up peak (V) | at most 2.65 | 2.72 | 2.33 | 2.43 | 2.69 |
| Start-up settling (µs) | at most 5 | 6.23 | 2.30 | 2.45 | 5.76 |

Every crossing misses the 2% level, because vdda follows vref, which the bias block sets between 1.38 V (fast_hot_low) and 1.67 V (slow_cold) when the resistor corner and the transistor corner part. At slow_cold and ff_wcs the higher vdda also takes the start-up peak past 2.65 V, the level that keeps the DCO pair under its Vce limit. At fast_hot_low and ss_bcs the start-up current, set by an rhigh resistor from vin, is more than the hand-over transistor can sink at the low vref there, and part of it opens a second, uncompensated path from fb to the amplifier output, so the loop is close to oscillation. A start-up current that does not follow the resistor corner, and a reference that tracks the resistor corner less, are the fixes left to do. These cases stand in signoff/pending as `crossing_regulator_level`.
