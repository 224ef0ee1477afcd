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

RESULTS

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
