# Khuren

Khuren is a 4.0 GHz all-digital PLL with its own low-dropout regulator, the fabric
clock IP of a network-switch die on IHP SG13G2. It multiplies a 125 MHz reference by
32. A differential LC DCO with a cross-coupled npn13G2 pair is tuned by a six-bit MIM
coarse bank and a seven-bit varactor fine array. Two HBT CML divide-by-2 stages, a
CML-to-CMOS converter and a TSPC divide-by-8 return the divided clock, an 8-stage
vernier TDC compares it with the buffered reference, and a PI filter at the reference
rate closes the loop. Every analog block is a hand-written ngspice subcircuit on the
kit's devices, and the logic is SystemVerilog.

```
 ref_in ─► ref_buffer ─► ref_clk ──────────────► tdc ─► q[7:0] early late ─► logic ─► coarse[5:0]
 (50 Ω, 200 ps)                                   ▲                            │       fine[6:0]
                                                  │ div_clk                    ▼
   vin ─► regulator ─► vdda ─► bias               │              coil ─┬─ coarse_bank
                                                  │                    ├─ fine_array
 tspc_div8 ◄─ cml2cmos ◄─ cml_div2 ◄─ cml_div2 ◄──┴────────────────────┴─ dco_core ─► out_buffer ─► clk_out_p/n
```

## 1 Results

### 1.1 Transistor loop

Every figure in this section comes from a schematic simulation with every block as
transistors on the kit's models, as the loop bench (`python3 -m khuren.benches.loop`)
runs under sign-off in `make ci`. At each corner the bench measures its own fine step
and TDC step, sets both PI gains for a 5 MHz bandwidth, starts in tracking from codes
found by oscillator runs at the deck's own 5 ps step, runs 8 reference cycles, steps the
reference by 40 ps and runs 24 cycles more. The logic of TRACK, with its dither LFSR,
runs in d_cosim under Verilator, and its fine and dither codes reach the fine array and
the dither cell through kit standard cells. After `make ci` every figure of the run is
in `build/signoff/khuren/report.json`.

The figures of the loop bench are listed in the following table.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Lock error, last 16 cycles (ps) | 10.93 | 9.30 | 17.71 | at most 20 |
| Divide count error (cycles) | 0 | 0 | 0 | 0 |
| Correction sign after the step | 1 | 1 | 1 | 1 |
| Step mismatch against the model (%) | 13.54 | 4.72 | 18.44 | at most 20 |
| Power, both supplies (mW) | 47.61 | 41.52 | 52.08 | at most 60 |
| Fine step in the loop (kHz) | 114.6 | 127.0 | 101.8 | |
| TDC step in the loop (ps) | 12.11 | 12.31 | 12.54 | |

The lock error is judged over the last 16 cycles of the deck, where the row names 32,
because the deck was shortened to meet its CPU budget. That case stands in
`signoff/pending` as `lock_window`. The step mismatch is the rms difference of the
divided-edge responses of the deck and of the model over the 24 cycles after the step,
as a share of the rms of the model's own response there, with the model started from the
deck's own first edge offset, codes, integrator and LFSR state. For a loop with half the
model's gain this figure reads about 56% (test `tests/test_model_agreement.py`).

The power figure counts vdda at the 3.3 V input and leaves out the logic, which runs as
Verilog in the loop (2.4 mW in the power budget), and the regulator, which is not built
(1.0 mW of quiescent power in the budget).

The lock transient at tt is shown below, with the dither on (`doc/plots/lock_transient.png`)
and with the logic built without dither (`doc/plots/lock_transient_nodither.png`). Both
are drawn by `make plots` from the runs in `build/signoff/khuren/spec/loop/tt` and
`build/run/loop/tt_nodither`. In this short noiseless deck the two lock errors are
almost equal (10.93 ps with dither, 10.87 ps without), because the figure is set by the
step response, not by the wander inside one TDC step. The dither shows in the model's
jitter runs, which carry the noise sources (section 1.2).

![Lock transient at tt with dither](doc/plots/lock_transient.png)

![Lock transient at tt without dither](doc/plots/lock_transient_nodither.png)

### 1.2 Loop model

The model bench (`python3 -m khuren.benches.model`) simulates the blocks at each corner
on the schematics and feeds the phase-domain model in `khuren/model/` with the band
table, fine step, TDC transfer and DNL, dither step and the noise of each block.
Bandwidth and peaking come from the linearised transfer after normalisation, jitter from
time-domain runs of the model with the real quantizer, dither and noise sources, and
lock time from a cold start of the real RTL in Icarus closed around the model, with the
initial phase and residual drawn from a fixed seed. Jitter and phase noise are
estimates.

The figures of the model bench are listed in the following table.

| Figure | tt | slow | fast | Limit | Source |
|---|---|---|---|---|---|
| Bandwidth (MHz) | 0.965 | 0.970 | 1.009 | 0.7 to 1.4 | model, fed by the schematic |
| Peaking (dB) | 0.98 | 0.97 | 0.94 | at most 1.5 | model, fed by the schematic |
| Jitter, 10 kHz to 62.5 MHz (ps rms, estimate) | 0.54 | 0.60 | 0.63 | at most 2 | model, fed by the schematic |
| Lock time from enable (µs) | 48.5 | 44.2 | 48.7 | at most 100 | RTL in Icarus around the model |
| DCO phase noise at 1 MHz (dBc/Hz, estimate) | -122.6 | -119.8 | -123.3 | | schematic, ISF and .noise |

At slow the quantizer without dither would give 3.46 ps (a deterministic limit cycle
in the model, not random jitter), so the dither carries the jitter row there. The phase
noise by source at slow is shown below (`doc/plots/phase_noise_slow.png`, an estimate).

![Phase noise by source at slow](doc/plots/phase_noise_slow.png)

The bench also ramps the temperature from -40 to 125 °C in TRACK at tt with band tables
from two dco runs at those temperatures. The schematic drifts by only 0.6 kHz/K,
because the coil's pi model has no temperature coefficient, so the ramp holds lock
with no band hop. Band hops through such a ramp are shown by the logic bench at an
assumed -120 kHz/K. The supply jitter row waits for the regulator.

### 1.3 Blocks

The figures of the block benches are listed in the following table. Every figure comes
from the schematic as sign-off runs each bench.

| Figure | tt | slow | fast | Limit | Bench |
|---|---|---|---|---|---|
| Lowest frequency (GHz) | 3.679 | 3.516 | 3.876 | at most 3.90 | dco |
| Highest frequency (GHz) | 4.311 | 4.124 | 4.524 | at least 4.10 | dco |
| Band overlap (band) | 0.416 | 0.415 | 0.399 | at least 0.25 | dco |
| Fine step near 4.0 GHz (kHz) | 123.3 | 129.9 | 120.3 | at most 150 | dco |
| Fine span (band) | 1.459 | 1.425 | 1.533 | at least 1.25 | dco |
| DCO swing, peak differential (V) | 0.916 | 0.763 | 1.061 | at least 0.7 | dco |
| Pair DC Vce, worst (V) | 1.382 | 1.366 | 1.414 | at most 1.6 | dco |
| Bank switch oxide, worst (V) | 1.091 | 1.028 | 1.158 | at most 1.32 | dco |
| TDC step (ps) | 12.11 | 12.31 | 12.54 | 7 to 19 | tdc |
| TDC DNL, worst of codes 1 to 7 (LSB) | 0.175 | 0.156 | 0.115 | at most 0.5 | tdc |
| TDC DNL over 20 mismatch samples (LSB) | 0.387 | | | at most 0.5 | tdc, seeds 1 to 20 |
| Dither span (TDC step) | 1.033 | 1.017 | 1.005 | 0.7 to 1.3 | tdc |
| Reference spur, worst of 62.5 to 250 MHz (dBc) | -56.4 | -60.5 | -53.0 | at most -40 | spur |
| Logic bench failures, 19 cases | 0 | | | 0 | logic (RTL in Icarus) |
| Unknown outputs after reset | 0 | | | 0 | reset (RTL in Icarus) |

The DCO figures come from the schematic, not from an extracted bank, because the layout
is not built yet. The block benches were also run at four crossings of the corners,
outside CI. Their figures are in `doc/crossings-dco.md`, `doc/crossings-tdc.md` and
`doc/crossings-blocks.md`, and their misses stand in `signoff/pending`.

The fine varactors meet the tank through their own small cap_cmim and are biased through
rhigh, the tail mirror is bypassed by a 1 pF MIM, and the bases are coupled to the
opposite collectors through MIMs, after the 10 GHz LC VCO paper (sections 2.3 and 2.4).
The series MIM blocks the DC and low-frequency path from the code lines and wells to the
tank, which is what lets the fine array be switched from the 1.2 V logic supply. The
base coupling lets the tank swing 0.76 to 1.06 V peak with the pair's DC Vce at or below
1.41 V.

### 1.4 Run time

The CPU time of each bench, on one thread, and the wall time of the whole of `.ci/run`
are listed in the following table, from the sign-off run of `.ci/run` on a clean clone
with an empty HOME on 8 cores.

| Bench | tt (CPU-s) | slow (CPU-s) | fast (CPU-s) | Budget a corner (CPU-s) |
|---|---|---|---|---|
| loop | 1034 | 1101 | 1268 | 900 |
| model | 503 | 334 | 356 | 720, and 1200 for the dco runs of the ramp at tt |
| dco | 241 | 234 | 269 | 480 |
| tdc | 93 | 87 | 92 | 120 a run |
| tdc, 20 mismatch samples at tt | 1900 in all | | | 2400 |
| spur | 148 | 131 | 148 | 300 |
| logic (no corner) | 58 | | | |
| reset (no corner) | 0.6 | | | |

The whole of `.ci/run` took 1680 s (28 minutes) of wall time, with the sign-off run
ending in SIGNOFF OPEN after 1310 s for the rows and 332 s for the three faults. Layout
work ran on the same machine during part of that run. The loop bench is over its budget
at every corner (`loop_cpu` in `signoff/pending`), mostly from the oscillator runs that
find the preset codes and from the deck itself (679, 616 and 869 CPU-s).

## 2 Use

A fresh machine with the ihp-sg13g2 kit under `$PDK_ROOT`, ngspice, Verilator and the
`signoff` command (see section 4) is set up and tested by the first command below. The
second runs the closed transistor loop at the typical corner and prints its figures.

| Command | What it does |
|---|---|
| `bash .ci/run` | Installs the Python packages, then runs `make ci` (build, tests, sign-off) |
| `make loop` | Runs the loop bench at tt alone, in `build/run/loop/tt` |
| `make ci` | Builds the logic library, runs the Python tests, runs `signoff run` on every configuration and prints the open rows |
| `make test` | Runs the Python tests alone |
| `make tables` | Regenerates the gm/ID, delay, varactor and passive tables in `tables/` |

## 3 Layout of the repository

The repository holds the following folders.

| Folder | Content |
|---|---|
| `circuits/` | One SPICE subcircuit a block, with the reason for each size beside the device |
| `benches/` | ngspice decks of each block, the behavioural blocks and the behavioural loop |
| `rtl/` | SystemVerilog of the logic and its co-simulation shell |
| `khuren/` | Python: sizing sweeps, measurements, bench scripts and the loop gain |
| `tables/` | Sizing tables generated from the kit models by `khuren/sizing` |
| `tests/` | Tests of every Python measurement (`tests/cases/` holds inputs the project writes) |
| `signoff/` | Sign-off configuration, the locked limits and the list of open rows |
| `doc/` | Design review, datasheet notes, plots and design failures (`doc/failures/`) |

## 4 Sign-off

The project needs the `signoff` command, which judges the benches, the loop and the
logic against the limits of the specification in `signoff/khuren.limits.toml`. CI runs
`signoff run` whole on every configuration in `signoff/`. Only a last line of
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is
listed in `signoff/pending` with its reason, and CI prints that list.
