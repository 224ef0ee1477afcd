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

Every figure below comes from a schematic simulation with every block as transistors
on the kit's models. The loop figures come from the loop bench as sign-off runs it at
tt, slow and fast in `make ci`. At each corner the bench measures its own fine step and
TDC step, sets both PI gains for a 5 MHz bandwidth, starts in tracking from codes found
by oscillator runs at the deck's own 5 ps step, steps the reference by 40 ps after 16
cycles, and judges the last 32 of 64 cycles. The DCO figures come from the dco bench
(`python3 -m khuren.benches.dco --corner CORNER`) and the TDC figures from the tdc bench
(`python3 -m khuren.benches.tdc --corner CORNER`), both as run by sign-off. After
`make ci` every figure of that run is in `build/signoff/khuren/report.json`.

The results of those runs are listed in the following table.

| Figure | tt | slow | fast | Limit | Source |
|---|---|---|---|---|---|
| Lock error, last 32 cycles (ps) | 1.40 | 1.88 | 1.98 | at most 20 | loop bench, transistors |
| Divide count error (cycles) | 0 | 0 | 0 | 0 | loop bench, transistors |
| Correction sign after the step | 1 | 1 | 1 | 1 | loop bench, transistors |
| Power, both supplies (mW) | 47.6 | | | at most 60 | loop bench, transistors, vdda counted at vin |
| Fine step in the loop (kHz) | 113.5 | 126.8 | 102.7 | | loop bench, oscillator runs |
| TDC step in the loop (ps) | 12.57 | 12.00 | 12.57 | | loop bench, TDC sweep in 4 ps steps (about 0.6 ps resolution) |
| Loop deck CPU (s, one thread) | 1283 | 1207 | 1669 | | loop bench |
| Lowest frequency (GHz) | 3.679 | 3.516 | 3.876 | at most 3.90 | dco bench |
| Highest frequency (GHz) | 4.311 | 4.124 | 4.524 | at least 4.10 | dco bench |
| Band overlap (band) | 0.416 | 0.415 | 0.402 | at least 0.25 | dco bench |
| Fine step near 4.0 GHz (kHz) | 122.5 | 128.6 | 120.3 | at most 150 | dco bench |
| Fine span (band) | 1.460 | 1.424 | 1.537 | at least 1.25 | dco bench |
| DCO swing, peak differential (V) | 0.931 | 0.763 | 1.083 | at least 0.7 | dco bench |
| Pair DC Vce, worst (V) | 1.382 | 1.366 | 1.414 | at most 1.6 | dco bench |
| TDC step (ps) | 12.15 | 12.44 | 12.57 | 7 to 19 | tdc bench |
| TDC DNL, worst of codes 1 to 7 (LSB) | 0.153 | 0.090 | 0.132 | at most 0.5 | tdc bench |
| TDC DNL over 20 mismatch samples (LSB) | 0.366 | | | at most 0.5 | tdc bench, seeds 1 to 20 |

That sign-off run ended in SIGNOFF OPEN and took 49 minutes of wall time and 154
CPU-minutes for the whole of `.ci/run` on 8 cores, bounded by the loop bench at the fast
corner (42 minutes, of which 28 are the deck and most of the rest operating-point
retries).

The power figure leaves out the logic, which runs as Verilog in the loop (2.4 mW in the
power budget), and the regulator, which is not built (1.0 mW of quiescent power in the
budget). The DCO figures come from the schematic, not from an extracted bank, because
the layout is not built yet. Every row not met and every part not built stands in
`signoff/pending`.

The fine varactors meet the tank through their own small cap_cmim and are biased through
rhigh, the tail mirror is bypassed by a 1 pF MIM, and the bases are coupled to the
opposite collectors through MIMs, after the 10 GHz LC VCO paper (sections 2.3 and 2.4).
The series MIM blocks the DC and low-frequency path from the code lines and wells to the
tank, which is what lets the fine array be switched from the 1.2 V logic supply. No
pushing or phase-noise figure has been simulated yet to show what that buys. The base
coupling lets the tank swing 0.76 to 1.08 V peak (dco bench) with the pair's DC Vce at
or below 1.41 V.

The lock transient of that run at tt is shown below (`doc/plots/lock_transient.png`,
drawn by `make plots` from `build/signoff/khuren/spec/loop/tt`).

![Lock transient at tt](doc/plots/lock_transient.png)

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
