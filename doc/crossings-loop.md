# Transistor loop at crossings of the corners

## 1 Runs

The loop bench was run once at four crossings of the locked corners, outside sign-off, with `make loop-crossings`, which runs `python3 -m khuren.benches.loop --corner NAME` for each on one core. Each run is the deck of the locked corners: the oscillator runs that find the preset codes, the TDC sweep, the alignment run and the closed loop of 56 cycles with its 40 ps step, every block as transistors with the banks extracted and vdda from the regulator. The settings of the crossings are those of the dco bench's crossing runs (MOS, passives, HBT, vdd, vin and temperature), given in the DCO crossing document.

## 2 Results

The figures are listed in the following table, against the limits of the locked corners, from the runs build/run/crossings/loop/NAME (schematic blocks, extracted banks, noiseless).

| Figure | Limit | slow_cold | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| Lock error, cycles 24 to 55 (ps) | at most 20 | no result | no result | 1.60 | 3.53 |
| Divide count error (cycles) | 0 | no result | no result | 0 | 0 |
| Correction sign after the step | 1 | no result | no result | 1 | 1 |
| Step mismatch against the model (%) | at most 20 | no result | no result | 1.32 | 15.74 |
| Power, vin and vdd (mW) | | no result | no result | 48.47 | 53.38 |
| CPU time (s) | | | | 2,679 | 3,195 |

At ss_bcs and ff_wcs the loop locks with every figure inside the limits of the locked corners.

At slow_cold the bench stopped at its first oscillator run (coarse 31, fine 64), whose operating point needed dynamic gmin stepping at -40 °C. The bench refuses stepping below 105 °C, where Newton finds the operating point of npn13G2 directly at the locked corners, so this run shows a start state that the seeds of the oscillator runs do not cover at this crossing.

At fast_hot_low the oscillator run at coarse 47 and fine 64 ended at 8.35 ns with "Timestep too small" in the npn13G2 of the first CML divider (xdiv2.xqs1). The dco bench damps trap with xmu = 0.495 for the same stop at 125 °C, and the loop bench's oscillator runs and deck do not.

Both stops stand in `signoff/pending` as `loop_crossings` until the bench runs through at every crossing.
