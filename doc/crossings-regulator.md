# Regulator at crossings of the corners

## 1 Runs

The crossings bench (`python3 -m khuren.benches.crossings`) runs the whole regulator bench, with its bandgap, start-up, AC and load testbenches, at each crossing of the corners in the following table. It runs in sign-off with its rows at tt and prints the worst figure of the four. The figures below are from the schematic, run build/run/final/crossings, 117 CPU-seconds in all.

| Case | Corner settings |
|---|---|
| slow_cold | ss, wcs passives and HBT, -40 °C, vin 3.135 V, vdd 1.14 V |
| fast_hot_low | ff, bcs passives and HBT, 125 °C, vin 3.135 V, vdd 1.14 V |
| ss_bcs | ss transistors, bcs passives, wcs HBT, 125 °C, vin 3.135 V, vdd 1.14 V |
| ff_wcs | ff transistors, wcs passives, bcs HBT, -40 °C, vin 3.465 V, vdd 1.26 V |

## 2 Figures

The figures at each crossing are listed in the following table with the limits of the regulator rows. Sign-off holds the crossings to the level, margin, both rejection bands, the start-up peak and the bandgap level. The other figures are printed and have rows at tt, slow and fast only.

| Figure | Limit | slow_cold | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| vdda error at 0 and 20 mA (%) | at most 2 | 0.36 | 0.57 | 0.35 | 0.46 |
| PSRR 0.1 to 2 MHz, worst load (dB) | at most -36 | -42.4 | -37.8 | -37.1 | -42.0 |
| PSRR 2 to 20 MHz, worst load (dB) | at most -30 | -33.8 | -37.8 | -37.2 | -33.2 |
| Phase margin, worst of 0, 13.3 and 20 mA (deg) | at least 45 | 54.4 | 46.9 | 48.9 | 54.0 |
| Start-up peak (V) | at most 2.65 | 2.512 | 2.537 | 2.567 | 2.491 |
| Start-up settling (µs) | at most 5 | 4.94 | 3.63 | 3.68 | 4.65 |
| Lowest vdda through the load enables (V) | at least 2.30 | 2.380 | 2.315 | 2.336 | 2.360 |
| Highest vdda, release and en falling (V) | at most 2.65 | 2.639 | 2.574 | 2.594 | 2.620 |
| Quiescent current with the bandgap (mA) | at most 0.3 | 0.208 | 0.329 | 0.345 | 0.200 |
| vref error against 1.2 V (%) | at most 1 | 0.43 | 0.47 | 0.44 | 0.38 |
| vref settling after en (µs) | at most 2 | 0.93 | 0.73 | 0.82 | 0.54 |

Every row that sign-off holds at the crossings is met. The quiescent current exceeds the 0.3 mA of the regulator's budget at the two hot crossings with bcs resistors, where the rhigh bleed, the rppd gate resistor and the PTAT bias cell all draw more. That budget has a row at tt, slow and fast only, where it reads 0.24 to 0.28 mA. The narrowest margins are the phase margin at fast_hot_low (1.9 deg), the lowest vdda at fast_hot_low (15 mV) and the highest at slow_cold (11 mV).
