# DCO at crossings of the corners

## 1 Runs

The locked corners pair slow transistors with slow passives, low supply and heat, and fast ones with fast passives, high supply and cold. The dco bench was also run once at four crossings of those corners, outside sign-off, with `python3 -m khuren.benches.dco --crossing NAME`. Each run sweeps every coarse code at both fine ends and codes 60 to 68 at the 4.0 GHz band, on the schematics, exactly as at a locked corner. The settings of the crossings are listed in the following table.

| Crossing | MOS | Resistors and MIM | HBT | vdd (V) | vreg (V) | Temperature (°C) |
|---|---|---|---|---|---|---|
| slow_cold | ss | wcs | wcs | 1.14 | 2.45 | -40 |
| fast_hot_low | ff | bcs | bcs | 1.14 | 2.45 | 125 |
| ss_bcs | ss | bcs | wcs | 1.14 | 2.45 | 125 |
| ff_wcs | ff | wcs | bcs | 1.26 | 2.55 | -40 |

## 2 Results

The figures of those runs are listed in the following table, against the limits of the locked corners. Every figure comes from the dco bench on the schematics, run in build/run/dco/bench_NAME.

| Figure | Limit | slow_cold | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| Lowest frequency (GHz) | at most 3.90 | 3.511 | no result | 3.878 | 3.514 |
| Highest frequency (GHz) | at least 4.10 | 4.129 | no result | 4.500 | 4.142 |
| Band overlap (band) | at least 0.25 | 0.357 | no result | 0.430 | **0.227** |
| Fine step near 4.0 GHz (kHz) | at most 150 | 127.9 | no result | 106.1 | 138.5 |
| Fine span near 4.0 GHz (band) | at least 1.25 | 1.384 | no result | 1.448 | 1.421 |
| Smallest swing (V) | at least 0.7 | 0.795 | no result | 0.851 | 0.930 |
| DC Vce of the pair (V) | at most 1.6 | 1.441 | no result | 1.334 | 1.412 |
| Bank switch oxide (V) | at most 1.32 | 1.034 | no result | 1.024 | 1.162 |
| Peak Vce of the pair (V) | | 1.608 | no result | 1.538 | 1.568 |
| Coarse code at 4.0 GHz | | 10 | no result | 48 | 11 |
| CPU time (s) | | 239 | | 241 | 232 |

## 3 Misses

Two crossings do not hold every row. At ff_wcs the band overlap is 0.227 band, because the coarse steps across the carries into bits 3, 4 and 5 are 9 to 19% heavier than their neighbours there. At fast_hot_low three of the 128 band runs stop with "Timestep too small" in the first divider and the output buffer, so the bench exits without figures. Both are described in the failure notes "DCO band overlap at ff with wcs passives" and "DCO transient stops at ff, 125 °C and low supplies".

The range holds at every crossing, with 22 MHz to spare at the low end at ss_bcs and 29 MHz at the high end at slow_cold.

## 4 Reference spur

The spur bench (`python3 -m khuren.benches.spur --crossing NAME`) was run at the same crossings. Its figures are listed in the following table, against -56.4, -60.5 and -53.0 dBc at tt, slow and fast.

| Figure | Limit | slow_cold | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| Spur, worst edge phase (dBc) | at most -40 | -58.6 | no result | -62.9 | -52.1 |
| Skew between fine bits (ns) | | 0.076 | no result | 0.088 | 0.060 |
| CPU time (s) | | 150 | | 123 | 150 |

At fast_hot_low the band search of the spur bench stops with "Timestep too small" on the DCO core, as described in the failure note.

## 5 Extracted banks and the regulator

The dco and spur benches were run again at the four crossings with the drawn banks extracted and vdda from the regulator, in build/run/crossx. The figures are listed in the following table. The tdc bench holds neither bank nor regulator, so its crossings stand as run.

| Figure | Limit | slow_cold | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| Lowest frequency (GHz) | at most 3.90 | 3.511 | no result | 3.867 | 3.516 |
| Highest frequency (GHz) | at least 4.10 | 4.162 | no result | 4.478 | 4.178 |
| Band overlap (band) | at least 0.25 | 0.304 | no result | 0.454 | 0.383 |
| Fine step near 4.0 GHz (kHz) | at most 150 | 142.7 | no result | 106.4 | **170.9** |
| Fine span near 4.0 GHz (band) | at least 1.25 | 1.514 | no result | 1.692 | 1.615 |
| Smallest swing (V) | at least 0.7 | 0.791 | no result | 0.817 | 0.915 |
| DC Vce of the pair (V) | at most 1.6 | 1.502 | no result | 1.339 | 1.443 |
| Bank switch oxide (V) | at most 1.32 | 1.032 | no result | 1.024 | 1.159 |
| vdda from the regulator (V) | | 2.717 | no result | 2.426 | 2.683 |
| Pushing by vdda (MHz/V) | | 2.15 | no result | 2.26 | 1.91 |
| Spur, worst edge phase (dBc) | at most -40 | -55.7 | -63.4 | -63.5 | -59.0 |
| CPU time of the dco run (s) | | 545 | | 592 | 525 |

The band overlap at ff_wcs now holds with the extracted banks. The fine step at ff_wcs misses 150 kHz by 21 kHz, and vdda sits 7% high there, as it does at slow_cold, because the regulator follows the bias block's vref (regulator crossings). At fast_hot_low the dco run stops at 1.46 ns with "Timestep too small" in the regulator's npn13G2 VBE multiplier, the same Newton fault of the VBIC model above about 107 °C that the regulator bench meets at slow. The spur bench's band search passed there.

## 6 With the regulator's own bandgap

The dco bench was run at fast_hot_low and ff_wcs again with the two-stage regulator and its own bandgap, the banks extracted, in build/run/xdco. The figures at ff_wcs are listed in the following table.

| Figure | Limit | ff_wcs |
|---|---|---|
| Lowest frequency (GHz) | at most 3.90 | 3.516 |
| Highest frequency (GHz) | at least 4.10 | 4.178 |
| Band overlap (band) | at least 0.25 | 0.389 |
| Fine step near 4.0 GHz (kHz) | at most 150 | **171.2** |
| Fine span near 4.0 GHz (band) | at least 1.25 | 1.625 |
| vdda from the regulator (V) | | 2.489 |
| CPU time of the dco run (s) | | 887 |

vdda now sits 0.4% low at ff_wcs instead of 7% high, and the fine step is unchanged at 171 kHz, so the miss comes from the fine array and the tank at that crossing, not from vdda.

At fast_hot_low the regulator no longer stops the run. Three of the 128 band runs stop with "Timestep too small" instead, at coarse 2 fine 0 and coarse 51 fine 0 on the output buffer's input MIM node and at coarse 14 fine 127 on an npn13G2 of the first divider, the tank-crossing fault of section 3 that the runs before the regulator met (`doc/failures/dco-hot-low-supply-timestep.md`). With gear integration, or trap with xmu = 0.4, all three runs complete. Trap with xmu = 0.45 lowers the swing at tt by 12% and the frequency by 0.02% in the same runs, so the tank runs now use trap with xmu = 0.495, which costs 1.4% of swing and 0.002% of frequency at tt. With it the whole dco bench runs at fast_hot_low (build/run/xdco2/fast_hot_low, 1077 CPU-seconds).

At fast_hot_low the bench then reads 3.872 to 4.495 GHz, a band overlap of 0.603, a fine step of 121.1 kHz, a fine span of 1.836 bands and a swing of 0.913 V, with vdda at 2.485 V from the regulator (schematic, banks extracted, build/run/xdco2/fast_hot_low).
