# Khuren

Khuren is a 4.0 GHz all-digital PLL with its own low-dropout regulator, the fabric
clock IP of a network-switch die on IHP SG13G2. It multiplies a 125 MHz reference by
32. A differential LC DCO with a cross-coupled npn13G2 pair is tuned by a six-bit MIM
coarse bank and a seven-bit varactor fine array. Two HBT CML divide-by-2 stages (tails
of 2.5 mA at 4 GHz, ntail=24, and 1.5 mA at 2 GHz, ntail=14), a CML-to-CMOS converter
and a TSPC divide-by-8 return the divided clock, an 8-stage
vernier TDC compares it with the buffered reference, and a PI filter at the reference
rate closes the loop. Every analog block is a hand-written ngspice subcircuit on the
kit's devices, and the logic is SystemVerilog. The datasheet is `doc/datasheet.md`.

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

Every figure in this section comes from a simulation with every block as transistors on
the kit's models, the coarse bank and the fine array extracted from their layout and
the other blocks from their schematics, as the loop bench (`python3 -m khuren.benches.loop`)
runs under sign-off in `make ci`. At each corner the bench measures its own fine step
and TDC step, sets both PI gains for a 5 MHz bandwidth, starts in tracking from codes
found by oscillator runs at the deck's own 5 ps step, runs 3 preset cycles and 5 more,
steps the reference by 40 ps and runs 48 cycles more, 56 in all. The logic of TRACK,
with its dither LFSR, runs in d_cosim under Verilator, and its fine and dither codes
reach the fine array and the dither cell through kit standard cells. The LFSR starts
from the state it holds 4,096 steps after its seed (LfsrTrackSeed, 15'h116), as in a
part that has reached TRACK, so the deck runs dithered from its first cycle, and the
bench fails if the dither codes in the deck depart from that sequence. vdda comes from
the regulator, started from en in a run of its own and held at that state when each
deck starts. After `make ci` every figure of the run is in
`build/signoff/khuren/report.json`.

The figures of the loop bench are listed in the following table, from the sign-off run
of `.ci/run` on a clean clone of b610a94 (schematic blocks, extracted banks, noiseless;
the routed logic's power is an estimate of the flow bench's power step).

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Lock error, cycles 24 to 55 (ps) | 3.00 | 2.11 | 3.10 | at most 20 |
| Divide count error (cycles) | 0 | 0 | 0 | 0 |
| Correction sign after the step | 1 | 1 | 1 | 1 |
| Step mismatch against the model, cycles 8 to 31 (%) | 10.82 | 7.08 | 8.37 | at most 20 |
| Power of the transistor loop, vin and vdd (mW) | 45.23 | 39.98 | 49.04 | |
| Power of the routed logic, typical Liberty corner, TRACK activity (mW, estimate) | 6.02 | | | |
| Power, both supplies with the routed logic (mW) | 51.25 | | | at most 60 at tt |
| Fine step in the loop (kHz) | 129.9 | 130.5 | 123.7 | |
| TDC step in the loop (ps) | 12.11 | 12.34 | 12.69 | |
| TDC shift that would explain the deck, diagnostic (ps) | +0.35 | +1.03 | -0.03 | |
| Codes equal to the model's from the load edge (cycles) | 7 | 6 | 7 | |

The lock error is the largest departure of the divided-edge offset from its median over
the last 32 cycles of the deck, which begin 16 cycles after the step, once the 5 MHz
loop has settled. The step mismatch is the rms difference of the divided-edge responses
of the deck and of the model over the 24 cycles after the step, as a share of the rms of
the model's own response there, with the model started from the deck's own first edge
offset, codes, integrator and LFSR state. The model takes the fine bits binary at the
step at the preset, and the carry into bit 6 from the oscillator runs at fine codes 48
and 64, because the drawn array steps up to half an LSB light there. For a loop with
half the model's gain this figure reads about 56% (test
`tests/test_model_agreement.py`). The model's TDC edges come from the tdc bench's sweep,
in which div is driven through a copy of tspc_div8's output latch with the loop's
div_clk wire, and no parameter of the model is fitted to the deck. The shift that would
explain the deck's own TDC decisions is printed beside the figure as a diagnostic only.
With the sweep's earlier drive, a pulse source behind 1 kohm, the model read 34.8, 81.4
and 17.4% against the decks of the clean-clone run of cf03500 (runs /work/run/tdcedge). The deck of
8 and 24 cycles that the LFSR started from its seed read lock errors of 13.9, 11.7 and
14.9 ps and step mismatches of 14.42, 14.01 and 20.21%, with d at 0 in most cycles.

The transistor loop's power counts the current from vin at its corner voltage, which
carries every vdda block and the regulator's own current, and the current from vdd. The
logic runs as Verilog in the deck and draws nothing there, so at tt the bench runs the
flow bench's power step on the routed logic that `make flow` builds (section 1.5) and adds
its power, an estimate at 1.2 V and 25 °C with the activity of a TRACK run of the RTL.
The sum is the figure of the specification's power row, at tt, where the row is set. The
bench fails if that build is missing or older than the RTL and flow files.

The lock transient at tt is shown below, with the dither on (`doc/plots/lock_transient.png`)
and with the logic built without dither (`doc/plots/lock_transient_nodither.png`). Both
are drawn by `make plots` from the runs in `build/signoff/khuren/spec/loop/tt` and
`build/run/loop/tt_nodither`. The committed plot with dither comes from the loop bench at
tt of the sign-off run of b610a94. The one without dither comes from the earlier
deck of 8 and 24 cycles, made before the regulator with vdda from a source. The noiseless deck shows the step response and the codes that the dither adds,
not the wander inside one TDC step that the dither removes. That shows in the model's
jitter runs, which carry the noise sources (section 1.2).

![Lock transient at tt with dither](doc/plots/lock_transient.png)

![Lock transient at tt without dither](doc/plots/lock_transient_nodither.png)

### 1.2 Loop model

The model bench (`python3 -m khuren.benches.model`) simulates the blocks at each corner
(banks extracted, other blocks from their schematics) and feeds the phase-domain model in `khuren/model/` with the band
table, fine step, TDC transfer and DNL, dither step and the noise of each block.
Bandwidth and peaking come from the linearised transfer after normalisation, jitter from
time-domain runs of the model with the real quantizer, dither and noise sources, and
lock time from a cold start of the real RTL in Icarus closed around the model, with the
initial phase and residual drawn from a fixed seed. Jitter and phase noise are
estimates.

The figures of the model bench are listed in the following table, from the sign-off run
of `.ci/run` on a clean clone of b610a94.

| Figure | tt | slow | fast | Limit | Source |
|---|---|---|---|---|---|
| Bandwidth (MHz) | 0.981 | 0.979 | 0.995 | 0.7 to 1.4 | model, fed by the block runs |
| Peaking (dB) | 1.03 | 1.03 | 1.02 | at most 1.5 | model, fed by the block runs |
| Jitter, 10 kHz to 62.5 MHz (ps rms, estimate) | 0.47 | 0.50 | 0.59 | at most 2 at slow | model, fed by the block runs |
| Supply-induced jitter, 30 mV pp on vin (ps pp) | 0.013 | 0.029 | 0.009 | at most 2 | model, regulator AC and DCO pushing |
| Frequency of the worst vin jitter (MHz) | 0.43 | 0.39 | 0.49 | | model |
| Supply-induced jitter, 30 mV pp on vdd (ps pp) | 15.28 | 11.77 | 18.95 | at most 2 | model, delay and DCO pushing by vdd |
| Frequency of the worst vdd jitter (MHz) | 0.32 | 0.10 | 0.34 | | model |
| Lock time from enable, worst of 16 seeds (µs) | 55.0 | 51.5 | 59.9 | at most 100 | RTL in Icarus around the model |
| DCO phase noise at 1 MHz (dBc/Hz, estimate) | -118.9 | -116.4 | -121.4 | | banks extracted, ISF and .noise |
| DCO figure of merit at 1 MHz (dBc/Hz, estimate) | -180.0 | -177.8 | -182.2 | | banks extracted, ISF, .noise and core power |
| DCO pushing by vdda, bias block included (MHz/V) | 1.99 | 2.49 | 1.74 | | banks extracted, DCO and bias runs |

The .noise runs hold the tank with vdda from a source at the regulator's settled level,
because a regulator can't sink the current that the holders push back through the coil.
The regulator's own output noise at 1 MHz (218 to 313 nV/rtHz at 13.3 mA) enters through
the pushing by vdda as white FM, -125 to -131 dBc/Hz (sign-off run of b610a94).

At slow the quantizer without dither would give 3.54 ps (a deterministic limit cycle
in the model, not random jitter), so the dither carries the jitter row there. The phase
noise by source at slow is shown below (`doc/plots/phase_noise_slow.png`, an estimate,
drawn by `python3 -m khuren.model.plot` from the parameters of the model bench at slow in
the sign-off run of b610a94).

![Phase noise by source at slow](doc/plots/phase_noise_slow.png)

The band fit of the model scales the fine part with the coarse part, because the
extracted fine array spans twice as much at coarse code 0 as at code 63 at fast, and the
fine weights come from single-bit runs in the target band.

The supply-induced jitter takes the regulator's vin-to-vdda transfer at 13.3 mA from an
AC run at the corner, the DCO's pushing by vdda from three oscillator runs 50 mV apart
with the bias block's own change with vdda added through the tail pushing, and the
linearised loop with the normalisation result. It is the worst peak-to-peak output
jitter for a 30 mV peak-to-peak sine on vin from 100 kHz to 20 MHz. The delay pushing of
the dividers and the output buffer is not included. The DCO figure of merit is
L(Δf) − 20lg(f0/Δf) + 10lg(P/1 mW) at 1 MHz, with P the power that the core and coil draw
from vdda in the pushing run.

The vdd figure takes the delay pushing by vdd of ref_buffer, the dither, the TDC's
decision and the divided edge (cml2cmos and tspc_div8), and the DCO's pushing by vdd,
each from two runs with vdd 50 mV either side of its corner level (`khuren/benches/vdd_push.py`).
The edges pass to the output through the closed-loop transfer and the DCO's frequency
through the error transfer, with their signs, since one ripple moves them all. At tt the
divided edge moves by -400 ps/V against -9 ps/V for ref_buffer and -193 ps/V for the
dither, and the DCO by 14 MHz/V, most of it through the coarse bank's switch bias, which
is divided from vdd. The row misses by a factor of six to ten at every corner
(`khuren:spec:vdd_supply_jitter` in `signoff/pending`). A quiet 1.2 V rail for the timing
path, vddq_reg (`circuits/vddq_reg.sp`, from vdda following vref), took the same pushing
runs to 0.08, 0.04 and 0.05 ps pp with those cells on it, but no bench's deck runs them
there yet (`vddq_integration`, `doc/failures/vdd-ripple-jitter.md`). The curves of vin
and vdd at every corner are shown below (`doc/plots/supply_jitter.png`, model, drawn by
`make plots` from the model bench runs of the sign-off run of b610a94).

![Supply-induced jitter against ripple frequency](doc/plots/supply_jitter.png)

The bench also ramps the temperature from -40 to 125 °C in TRACK at tt with band tables
from two dco runs at those temperatures. With vdda from the regulator the DCO drifts by
-27.6 kHz/K, which moves it about 4.6 MHz over the ramp, inside the fine span,
so the ramp holds lock with no band hop. The coil's pi model has no temperature
coefficient. Band hops through such a ramp are shown by the logic bench at an assumed
-120 kHz/K.

### 1.3 Blocks

The figures of the block benches are listed in the following table, from the sign-off
run of `.ci/run` on a clean clone of b610a94. The DCO and spur figures come from the extracted banks with the other blocks
from their schematics and vdda from the regulator, the TDC and regulator figures from the
schematic. The TDC bench drives div through a copy of tspc_div8's output latch with the
loop's div_clk wire, as the TDC sees it in the loop.

| Figure | tt | slow | fast | Limit | Bench |
|---|---|---|---|---|---|
| Lowest frequency (GHz) | 3.679 | 3.516 | 3.874 | at most 3.90 | dco |
| Highest frequency (GHz) | 4.323 | 4.155 | 4.509 | at least 4.10 | dco |
| Band overlap (band) | 0.432 | 0.351 | 0.636 | at least 0.25 | dco |
| Fine step near 4.0 GHz, largest of codes 60 to 68 (kHz) | 139.6 | 135.7 | 142.9 | at most 150 | dco |
| Fine span (band) | 1.615 | 1.487 | 1.716 | at least 1.25 | dco |
| DCO swing, peak differential (V) | 0.867 | 0.733 | 0.987 | at least 0.7 | dco |
| out_buffer swing into 150 fF a side (V pp differential) | 0.728 | 0.715 | 0.730 | at least 0.6 | dco |
| Pair DC Vce, worst (V) | 1.389 | 1.390 | 1.407 | at most 1.6 | dco |
| Bank switch oxide, worst (V) | 1.089 | 1.028 | 1.152 | at most 1.32 | dco |
| DCO pushing by vdda, ideal tail bias (MHz/V) | 2.03 | 2.56 | 1.76 | | dco |
| DCO pushing by vin through the regulator (MHz/V) | 0.008 | 0.022 | 0.005 | | dco |
| TDC step (ps) | 12.11 | 12.34 | 12.69 | 7 to 19 | tdc |
| TDC DNL, worst of codes 1 to 7 (LSB) | 0.192 | 0.155 | 0.122 | at most 0.5 | tdc |
| TDC DNL over 20 mismatch samples (LSB) | 0.384 | | | at most 0.5 | tdc, seeds 1 to 20 |
| Dither span (TDC step) | 1.033 | 1.014 | 0.993 | 0.7 to 1.3 | tdc |
| Reference spur, worst of 62.5 to 250 MHz (dBc) | -61.3 | -60.4 | -59.6 | at most -40 | spur |
| Logic bench failures, 28 cases | 0 | | | 0 | logic (RTL in Icarus) |
| Unknown outputs after reset | 0 | | | 0 | reset (RTL in Icarus) |

The block benches were also run at four crossings of the corners, outside CI, with the
schematic banks before the layout and vdda from a source. Their figures are in
`doc/crossings-dco.md`, `doc/crossings-tdc.md` and `doc/crossings-blocks.md`, those of the
regulator in `doc/crossings-regulator.md`, and their misses stand in `signoff/pending`.

### 1.4 Regulator

The regulator (`circuits/regulator.sp`) makes vdda from vin with a 9200/1.15 µm
sg13_hv_pmos pass device whose gate rides on vin through a cascoded driver and a diode
on vin. Its error amplifier is a two-stage Miller amplifier biased from a constant-gm
cell on vin, with an rppd zero-nulling resistor in series with the Miller capacitor
between its stages, and the 2.5 nF output capacitor (1.0 nF MIM and 1.5 nF of hv MOS
gate) sets the dominant pole. Its reference is its own bandgap (`circuits/bandgap.sp`),
a Brokaw cell on vin whose resistors are all rppd. The reference is soft-started, so
no start-up current flows once vdda is up, and filtered from 13 kHz up once vdda is
good. pgood rises on vdd once vdda is within 2% of its level, and a clamp sinks from
vdda once it is 2.5% high. The bias block's outputs and the DCO tail switch on and off
softly. The figures of the regulator bench (`python3 -m khuren.benches.regulator`,
schematic), from the sign-off run of `.ci/run` on a clean clone of b610a94, are listed in
the following table.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| vdda error at 0 and 20 mA (%) | 0.04 | 0.33 | 0.08 | at most 2 |
| PSRR, 100 kHz to 2 MHz, worst load (dB) | -44.9 | -37.6 | -44.1 | at most -36 |
| PSRR, 2 to 20 MHz, worst load (dB) | -37.2 | -38.6 | -36.2 | at most -30 |
| Phase margin, worst of 0, 13.3 and 20 mA (deg) | 52.1 | 50.2 | 51.4 | at least 45 |
| Quiescent current with the bandgap (mA) | 0.250 | 0.241 | 0.276 | at most 0.3 |
| Start-up peak of vdda (V) | 2.509 | 2.525 | 2.502 | at most 2.65 |
| Start-up settling to 1% from en (µs) | 3.88 | 4.84 | 3.08 | at most 5 |
| Lowest vdda through the load enables (V) | 2.376 | 2.355 | 2.391 | at least 2.30 |
| Highest vdda, release and en falling (V) | 2.604 | 2.592 | 2.598 | at most 2.65 |
| Bandgap vref error against 1.2 V (%) | 0.12 | 0.25 | 0.01 | at most 1 |

The crossings bench (`python3 -m khuren.benches.crossings`) runs the same bench at
slow_cold, fast_hot_low, ss_bcs and ff_wcs and prints the worst of each figure. Every
row it feeds is met there (`doc/crossings-regulator.md`). The narrowest margins are
1.9 degrees of phase margin and 41 mV above the lowest vdda, both at fast_hot_low
(crossings bench of the same sign-off run). The
design attempts that did not work are in `doc/failures/regulator-*.md` and
`doc/failures/bandgap-*.md`.

### 1.5 Logic flow

`make flow` runs the logic through the kit's stock OpenROAD flow (`flow/run.sh`,
`flow/config.mk`, `flow/khuren_logic.sdc`) on two threads into `build/flow`, ahead of
sign-off, and records the digest of every RTL and flow file it read
(`build/flow/build.json`). The `flow` bench of sign-off (also `make flow-report`) times
that build with the slow and fast Liberty and a 5% derate, and estimates the routed
logic's power at the typical Liberty corner (1.2 V, 25 °C, `flow/power.tcl`) from a TRACK
run of the RTL that the bench makes itself (`benches/logic/test_activity.py`). The loop
bench at tt runs the same power step and adds it to the transistor loop's power. Both
fail if the build is missing or older than its sources. In the sign-off run of a clean
clone of b610a94 the logic routed to 17,284 cells with no routing, antenna, slew or
capacitance violation. Hold is met by 0.098 ns at fast. Setup misses by 0.894 ns at slow,
worst from the gain register ki into the filter's integral register, the power estimate
is 6.02 mW against the logic's own 2.4 (sequential 1.23, combinational 4.06, clock
0.73 mW), and the build took 2,884 CPU-seconds (1,769 s wall).

Every register that holds in TRACK sits behind an sg13g2_lgcp_1 gate
(`rtl/clock_gate.sv`): the sequencer's registers, the rows of the band-step table behind
the sequencer's gate, the table read-back, the holdover code, the gain divider, the
register block, the gain former and the frequency count, whose div_clk counters stop
outside DCO and BAND. Of 1,608 flops, 124 see a clock in TRACK. ref_clk is inverted once
at the root of the tree (`flow/pre_cts.tcl`), and the tree is built of sg13g2_buf_2 and
buf_4 with a buffer every 50 µm. Timing is repaired once, after global routing, every
incremental global route runs as a full route (`flow/pre_global_route.tcl`), and every
cell keeps one free site to its right (`flow/padding.tcl`), because pin access spent most
of its time on clusters of abutting cells. Setup, power, cells and CPU time stand in
`signoff/pending`, and the attempts are described in `doc/failures/flow-logic-attempts.md`,
`doc/failures/flow-filter-activity.md` and `doc/failures/flow-logic-power-track.md`.

The PI filter (`rtl/pi_filter.sv`) forms the phase error from q, early, late and the
applied dither ahead of the falling edge that samples them and registers it there, as
e + 40 in eighths of a TDC step. The next cycle takes Kp·e and Ki·e from tables of the
multiples 0 to 10 of each gain, selected by the upper and lower bits of that register, and
forms the code for the free integrator and both of its limits at once, so the loop delay
is 1.5 reference cycles in the RTL, the model and the co-simulation. It matches the
direct form exactly over random cycles (`tests/test_pi_filter_equivalence.py`). Kp and
Ki are formed serially by `rtl/loop_gains.sv`.

The logic bench (`make logic`, 28 cases, 0 failures and 35 listed misses in the
sign-off run of b610a94) adds band hops across the carries 15-16, 31-32 and 47-48 with the
dco bench's band tables at tt, slow, fast and ff_wcs (`tests/cases/bands_dco_*.json`,
made by `python3 -m khuren.cosim.bands --dco`), bands that do not overlap, a reference
that stops for 500 cycles or during BAND, and pgood late or never. Every hop on a
learned band step stays within 0.76 to 1.65 TDC steps of its settled phase. The first
hop across each carry uses the HOPCAL step and misses by 4 to 80 TDC steps, because the
extracted coarse bank's carries are 30 to 50% light. Its checks are listed misses under
`coarse_carry_first_hop` in `signoff/pending`. A check that names a listed miss counts
as a failure when its key is not in `signoff/pending`. The fault `logic_learned_sign`
flips the sign of the learned change and is caught by the case carry_hops_tt with 15
failed checks, and `logic_gray_rising` moves the second Gray counter of the frequency
count to the leading edge of the gated div_clk, which stops the case johnson_wrap at the
RTL's own counter check. Each fault runs only the case that catches it (`--cases NAME
--strict`), in 2 and 35 CPU-seconds in the same run.

The fine varactors meet the tank through their own small cap_cmim and are biased through
rhigh, the tail mirror is bypassed by a 1 pF MIM, and the bases are coupled to the
opposite collectors through MIMs, after the 10 GHz LC VCO paper (sections 2.3 and 2.4).
The series MIM blocks the DC and low-frequency path from the code lines and wells to the
tank, which is what lets the fine array be switched from the 1.2 V logic supply. The
base coupling lets the tank swing 0.73 to 0.99 V peak with the pair's DC Vce at or below
1.41 V (dco bench, sign-off run of b610a94).

### 1.6 Drawn banks

The coarse bank and the fine array are drawn by `layout/coarse_bank.py` and
`layout/fine_array.py`, gdstk scripts that place the kit's own PCells (cmim, nmos,
rhigh, ptap1, made by KLayout through `layout/pcells.py`) and standard cells, with the
wiring drawn by hand. Each cell has its tank_p and tank_n bus as a matched pair of
TopMetal2 tracks along one edge, so the fine array can sit mirrored on the other side of
the bus from the coarse bank, and the p and n halves of each bank are mirror images. The
coil stays a pi model outside both cells. `make layout` writes the GDS into `build/gds`,
extracts both cells with `signoff extract` (capacitance only) and merges their parallel
devices with `khuren/reduce.py`. The merged netlists are the extracted views that
sign-off and every bench simulate, because the unmerged fine array has 254 varactors and
508 MIMs as separate devices and ran the DCO about a hundred times slower.

The figures of the drawn banks are listed in the following table. They come from
`signoff run signoff/banks.toml`, whose `coarse` and `fine` benches
(`python3 -m khuren.benches.bank`) measure each bank alone across tank_p and tank_n at
4.0 GHz over all its codes on the extracted netlist.

| Figure | coarse_bank | fine_array | Limit |
|---|---|---|---|
| Area (µm²) | 26,638 | 15,166 | |
| Wiring capacitance, merged netlist (fF) | 735 | 834 | |
| Worst differential Q at 4.0 GHz, tt / slow / fast | 131.8 / 87.0 / 177.6 | | at least 40 |
| Worst parallel resistance at 4.0 GHz, tt / slow / fast (kΩ) | | 4.91 / 4.62 / 4.60 | at least 3.0 |
| DRC errors, LVS | 0, match | 0, match | |

The wire resistance is not extracted, so the Q figures leave out the straps and
bands. The varactors use the rfmode=0 card, which has no channel loss, so the fine
array's parallel resistance is optimistic (`varactor_loss` in `signoff/pending`). The
extracted drain-to-source strap coupling of the coarse switches (about 0.45 fF a
finger) took about 17% of each bit's step, so every bit MIM was enlarged by 1.068 in
side, the fixed MIM was trimmed and split into two halves of opposite orientation, and
the tail current was raised from 4.5 to 5.0 mA to keep 0.7 V of swing at the slow
corner (`doc/failures/`). The fine array's tank MIMs were enlarged to 1.15 by 1.30 µm,
its tank bus was moved away from the first row, and bit 1 was shortened to 0.45 µm, so
the steps near code 64 stay under 150 kHz.

Two planted faults guard the drawing. In `layout_coarse_switch_row` bit 5 of the coarse
bank is drawn with seven rows of switch fingers instead of eight, which LVS of
`signoff/banks.toml` catches. In `fine_code_swap` the code lines of fine bits 5 and 6
are swapped in the schematic and the layout alike, so LVS still matches. Sign-off redraws
and re-extracts the banks with the fault and runs the dco bench's fine runs alone at tt
(`python3 -m khuren.benches.dco --fine-step`), which find the 4.0 GHz coarse code from
four coarse codes at fine code 64 and the fine ends of its neighbours, and measure the
fine step from code 60 to 68 as the whole bench does. With the
fault it reads 8,057 kHz from code 63 to 64 against the fine_lsb limit of 150 kHz, and
136.7 kHz without it, in 123 to 132 CPU-seconds.

The drawn banks are shown below (`doc/plots/coarse_bank.png`, `doc/plots/fine_array.png`).

![Coarse bank](doc/plots/coarse_bank.png)

![Fine array](doc/plots/fine_array.png)

### 1.7 Run time

The CPU time of each run, and the wall time of the whole of `.ci/run`, are listed in the
following table, from the sign-off run of `.ci/run` on a clean clone of commit b610a94
with an empty HOME on 8 cores (the cpu_s that each run printed, and the budgets of the
architecture's verification section).

| Run | tt (CPU-s) | slow (CPU-s) | fast (CPU-s) | Budget (CPU-s) |
|---|---|---|---|---|
| loop (tt with the logic's power step, 63 s) | 1773 | 1727 | 2095 | 1200 a corner |
| model | 1048 | 749 | 712 | 720 a corner |
| dco | 618 | 882 | 690 | 480 a corner |
| spur | 355 | 348 | 391 | 240 a corner |
| tdc | 102 | 109 | 104 | 90 a run |
| tdc, 20 mismatch samples at tt | 1521 in all | | | 1800 |
| regulator | 42 | 37 | 36 | 120 a corner with crossings |
| crossings (no corner) | 157 | | | |
| logic (no corner) | 205 | | | 300 with reset |
| reset (no corner) | 1 | | | |
| make flow, the build on two threads (no corner) | 2884 (1769 s wall) | | | 900 for the flow |
| flow bench, reports and power step (no corner) | 126 | | | |
| fault circuit_tdc_stage_length, tdc bench at three corners | 384 | | | |
| fault regulator_filter_switch, regulator bench at three corners | 128 | | | |
| fault fine_code_swap, fine runs at tt, clean and with the fault | 102 | | | |
| faults logic_gray_rising and logic_learned_sign, one case each, clean and with the fault | 37 | | | |

The runs add to about 17,360 CPU-seconds (289 CPU-minutes), and `time` of the whole
`.ci/run` gave 295 CPU-minutes with the tests, the layout and the drawn banks' sign-off,
against the 200 that CI is allowed (`ci_cpu` in `signoff/pending`). The wall time was
72 minutes on 8 cores, where the flow build of 29 minutes beside the tests and then the
three loop runs of 29 to 35 minutes set the length, and the faults took 7 minutes after
them. On two cores the same runs would take about 150 minutes. The loop bench is over
its budget at every corner (`loop_cpu`), 66 to 77% of it in the deck of 56 cycles, whose
90,800 time points at 5 ps cost about 3.7 Newton iterations each, most of it in the MOS
model. The model, dco, spur and tdc benches and the flow are over their budgets too
(`model_cpu`, `block_cpu`, `flow_cpu`).

## 2 Use

A fresh machine with the ihp-sg13g2 kit under `$PDK_ROOT`, ngspice, Verilator and the
`signoff` command (see section 4) is set up and tested by the first command below. The
second runs the closed transistor loop at the typical corner and prints its figures.

| Command | What it does |
|---|---|
| `bash .ci/run` | Installs the Python packages, then runs `make ci` (build, tests, sign-off) |
| `make layout` | Draws both banks into `build/gds`, extracts them and merges their parallel devices |
| `make loop` | Runs the loop bench at tt alone, in `build/run/loop/tt` |
| `make ci` | Builds the co-simulation logic, runs the Python tests beside `make flow`, runs `signoff run` on every configuration and prints the open rows |
| `make test` | Draws and extracts the banks, then runs the Python tests |
| `make tables` | Regenerates the gm/ID, delay, varactor and passive tables in `tables/` |
| `make regulator` | Runs the regulator bench at tt, in `build/run/regulator/tt` |
| `make crossings` | Runs the regulator bench at the four crossings of the corners, in `build/run/crossings` |
| `make bandgap-mismatch` | Runs the bandgap at 20 mismatch samples at tt and writes `build/run/bandgap/mismatch/summary.txt` (outside sign-off) |
| `make dco-crossings` | Runs the dco bench at the four crossings, in `build/run/crossings/dco` (outside sign-off) |
| `make flow` | Places and routes the logic through the stock OpenROAD flow into `build/flow` on two threads, ahead of sign-off and of the loop bench at tt |
| `make flow-report` | Runs the flow bench on that build: slack at slow and fast, violations, cells and the power at typical with TRACK activity |

## 3 Layout of the repository

The repository holds the following folders.

| Folder | Content |
|---|---|
| `circuits/` | One SPICE subcircuit a block, with the reason for each size beside the device |
| `benches/` | ngspice decks of each block, the behavioural blocks and the behavioural loop |
| `rtl/` | SystemVerilog of the logic and its co-simulation shell |
| `layout/` | gdstk scripts of the drawn banks, and the configuration that extracts them |
| `flow/` | Configuration, constraints and script of the logic's OpenROAD flow |
| `khuren/` | Python: sizing sweeps, measurements, bench scripts and the loop gain |
| `tables/` | Sizing tables generated from the kit models by `khuren/sizing` |
| `tests/` | Tests of every Python measurement (`tests/cases/` holds inputs the project writes) |
| `signoff/` | Sign-off configuration, the locked limits and the list of open rows |
| `doc/` | Datasheet, design review, crossings, plots and design failures (`doc/failures/`) |

## 4 Sign-off

The project needs the `signoff` command, which judges the benches, the loop and the
logic against the limits of the specification in `signoff/khuren.limits.toml`. CI runs
`signoff run` whole on every configuration in `signoff/`. Only a last line of
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is
listed in `signoff/pending` with its reason, and CI prints that list.
