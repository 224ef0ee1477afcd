# TDC and dither at crossings of the corners

## 1 Runs

The locked corners pair slow transistors with slow passives, low supply and heat, and fast ones with fast passives, high supply and cold. The tdc bench was also run once at four crossings of those corners, outside sign-off, with `python3 -m khuren.benches.tdc --crossing NAME`. Each run measures the TDC transfer with the dither at code 0 and the ref_clk delay at dither codes 0 to 7, on the schematics, exactly as at a locked corner. The settings that bear on the TDC, ref_buffer and dither are listed in the following table.

| Crossing | MOS | Resistors and MIM | vdd (V) | Temperature (°C) |
|---|---|---|---|---|
| slow_cold | ss | wcs | 1.14 | -40 |
| fast_hot_low | ff | bcs | 1.14 | 125 |
| ss_bcs | ss | bcs | 1.14 | 125 |
| ff_wcs | ff | wcs | 1.26 | -40 |

## 2 Results

The figures of those runs are listed in the following table, with the locked corners for comparison. Every figure comes from the tdc bench on the schematics, run in build/run/tdc/bench/crossing_NAME and build/run/tdc/bench/CORNER.

| Figure | Limit | tt | slow | fast | slow_cold | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|---|
| Step (ps) | 7 to 19 | 12.11 | 12.31 | 12.54 | 14.35 | 11.77 | 10.19 | 14.88 |
| DNL, codes 1 to 7 (LSB) | at most 0.5 | 0.175 | 0.156 | 0.115 | 0.254 | 0.066 | 0.110 | 0.150 |
| Dither span (TDC steps) | | 1.033 | 1.017 | 1.005 | 0.828 | 1.021 | 1.069 | 0.982 |
| Dither DNL (LSB) | | 0.002 | 0.012 | 0.006 | 0.005 | 0.008 | 0.005 | 0.006 |
| Centre of code 4 (ps) | | +2.6 | -5.1 | +2.1 | +1.0 | -4.5 | -14.8 | +11.9 |
| Early flag below (ps) | | -52.8 | -58.8 | -55.7 | -61.7 | -59.0 | -58.8 | -58.7 |
| Late flag above (ps) | | +58.1 | +52.3 | +58.3 | +61.3 | +52.0 | +31.3 | +76.2 |
| CPU time (s) | | 82 | 77 | 86 | 95 | 97 | 85 | 105 |

## 3 Observations

Every crossing holds the step and DNL rows. The step follows the rppd sheet resistance (10.2 ps with bcs passives at ss, 14.9 ps with wcs passives at ff), and the dither span follows it within 7% there. At slow_cold the step grows to 14.4 ps while the dither delay does not, so the span falls to 0.83 TDC step. The dither delay is set by an rppd and gate capacitance, so the difference points to a share of MOS delay in the TDC step that only these cold, slow transistors at low supply bring out.

The centre of code 4 moves with the passives, from -14.8 ps at ss_bcs to +11.9 ps at ff_wcs, most likely because the fixed delay on the ref line is an rppd while the delays it balances are MOS stages. At ss_bcs the late flag asserts 9.4 ps above the edge of code 8, against 12 to 14 ps at the locked corners.

The CPU times were taken on a shared machine with a load average of 6 to 11 on its eight cores. The ff_wcs run needed four more cycles in its first round of bisection to find its late flag at +76 ps, beyond the first grid.
