# Lock time over 256 cold starts

## 1 Run

The lock-time row of the model bench is the worst of 16 cold starts. A longer sweep of 256 cold starts at tt is run by hand outside CI with `make lock-seeds`, which starts the logic in Icarus around the loop model at seeds 1 to 256. Each seed draws the initial lag of the divided clock (within ±0.45 of a reference period) and the residual of the band table (within ±0.5 band). Lock time counts from en rising to the assertion of locked, which must then hold for 256 cycles, and a start is cut off after 12,500 cycles (100 µs).

The run is described in the following table.

| Item | Value |
|---|---|
| Command | `make lock-seeds MODEL_RUN=build/run/modelhelper/model_tt LOCK_SEEDS_RUN=build/run/modelhelper/lock_seeds LOCK_SEEDS_JOBS=2` |
| Parameters | parameters.json of the model bench at tt (schematic, banks extracted), sha256 d2237720d9bc |
| RTL | rtl/ with the registered PI filter (loop delay 1.5 cycles), sha256 43b73468358d over the sources the cold start compiles, unchanged during the sweep |
| Source of every figure | model plant, RTL in Icarus |

## 2 Results

The figures of the sweep are listed in the following table.

| Figure | Value |
|---|---|
| Starts | 256 |
| Worst lock time of the starts that locked (µs) | 56.37 |
| Median lock time (µs) | 45.84 |
| 90th percentile (µs) | 50.22 |
| Starts that needed a retry | 1 (0.4%) |
| Starts that did not lock within 100 µs | 1 (seed 218) |

Seed 218 needed one retry and was still in HOPCAL at coarse 28, fine 83 when the sweep stopped it, so the lock-time limit of 100 µs is missed for that start. Its cause has not been found yet. The 16 seeds of the model bench at the same corner all locked, the worst in 51.71 µs.

## 3 HOPCAL's quiet trial band

The same mode stopped seed 4 at fast among the 16 cold starts of the clean-clone sign-off run of 7d88710. HOPCAL times the phase drift in the trial band, and a band whose step the counted move matches within half an LSB drifts too slowly to be timed inside the state's limit. A trial band that has not drifted across the window within 1,024 cycles is now taken as on frequency (`doc/failures/hopcal-quiet-trial.md`). With that change seed 218 locks in 51.5 µs on the tt parameters of that run, whose 16 seeds at each corner lock within 53.3 µs. The sweep of 256 starts above was made before the change and has not been run again.
