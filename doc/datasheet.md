# Khuren 4.0 GHz all-digital PLL

## 1 Description

Khuren is an integer-N all-digital PLL that multiplies a 125 MHz reference by 32 to
4.0 GHz, the fabric clock of a network-switch die on IHP SG13G2. It carries its own
low-dropout regulator, which makes the 2.5 V analog rail from the 3.3 V input. A
differential LC DCO with a cross-coupled npn13G2 pair is tuned by a six-bit MIM coarse
bank and a seven-bit varactor fine array. Two HBT CML divide-by-2 stages (tails of
2.5 mA at 4 GHz and 1.5 mA at 2 GHz, ntail=24 and ntail=14), a CML-to-CMOS converter and
a TSPC divide-by-8 return the divided clock, and an 8-stage vernier TDC
compares it with the buffered reference. The logic closes the loop with a PI filter at
the reference rate, calibrates the band, the loop gain and the band step at start-up,
and follows temperature by hopping bands.

Every fine varactor meets the tank through its own small MIM and is biased through
rhigh, the tail mirror is bypassed by a MIM, and the bases are coupled to the opposite
collectors through MIMs, after the 10 GHz LC VCO paper (sections 2.3 and 2.4). The
fine code lines and wells are therefore kept off the tank at low frequency, and the
DCO's pushing by vdda stays between 1.7 and 2.6 MHz/V.

Every figure in this datasheet names its source (model, schematic, or schematic with
the banks extracted from their layout) and the run that made it. Unless stated
otherwise the runs are those of `signoff run signoff/khuren.toml` in `.ci/run` on a
clean clone, whose bench folders are `build/signoff/khuren/spec/BENCH/CORNER`. Phase
noise and random jitter are estimates from simulated sensitivities and device noise,
because ngspice's devices are silent in a transient.

## 2 Pins

The IP has the pins listed in the following table.

| Pin | Direction | Description |
|---|---|---|
| vin | supply | 3.3 V regulator input |
| vdd | supply | 1.2 V supply of the TDC, dividers' CMOS stages, drivers and logic |
| vss | supply | Ground |
| ref_in | input | 125 MHz reference from a 50 Ω source with 200 ps edges |
| clk_out_p, clk_out_n | output | 4.0 GHz CML clock into 150 fF of spine per side |
| en | input | Enable; the sequencer starts the regulator, bias, DCO and calibrations |
| rst_n | input | Asynchronous reset with synchronous release |
| reg_addr[3:0], reg_wdata[15:0], reg_we | input | Register port, synchronous to the reference |
| reg_rdata[15:0] | output | Register read data |
| locked, lost_lock, cal_fail, ref_lost | output | Status (ref_lost: no reference edge for four divided cycles) |

## 3 Operating conditions

The corners at which every figure is given are listed in the following table.

| Corner | MOS | Resistors, MIM and HBT | vdd (V) | vin (V) | Temperature (°C) |
|---|---|---|---|---|---|
| tt | typical | typical | 1.20 | 3.300 | 27 |
| slow | ss | wcs | 1.14 | 3.135 | 125 |
| fast | ff | bcs | 1.26 | 3.465 | -40 |

## 4 Characteristics

The rows of the specification are listed in the following table, with the figure at
each corner where the row names it, from the sign-off run of `.ci/run` on a clean clone of
b610a94.

| Row | Limit | tt | slow | fast | Source | Bench |
|---|---|---|---|---|---|---|
| Output range, low end (GHz) | at most 3.90 | 3.679 | 3.516 | 3.874 | schematic, banks extracted | dco |
| Output range, high end (GHz) | at least 4.10 | 4.323 | 4.155 | 4.509 | schematic, banks extracted | dco |
| Band overlap (band) | at least 0.25 | 0.432 | 0.351 | 0.636 | schematic, banks extracted | dco |
| Fine LSB near 4.0 GHz (kHz) | at most 150 | 139.6 | 135.7 | 142.9 | schematic, banks extracted | dco |
| Fine span (band) | at least 1.25 | 1.615 | 1.487 | 1.716 | schematic, banks extracted | dco |
| Output swing, differential (V pp) | at least 0.6 | 0.728 | 0.715 | 0.730 | schematic, banks extracted | dco |
| Integrated jitter, 10 kHz to 62.5 MHz (ps rms, estimate) | at most 2.0 at slow | 0.47 | 0.50 | 0.59 | model | model |
| Supply-induced jitter, 30 mV pp on vin (ps pp) | at most 2.0 | 0.013 | 0.029 | 0.009 | model, regulator and DCO schematic | model |
| Supply-induced jitter, 30 mV pp on vdd (ps pp) | at most 2.0 | 15.28 | 11.77 | 18.95 | model, delay and DCO pushing by vdd | model, open |
| Bandwidth after normalisation (MHz) | 0.7 to 1.4 | 0.981 | 0.979 | 0.995 | model | model |
| Peaking (dB) | at most 1.5 | 1.03 | 1.03 | 1.02 | model | model |
| Lock time from enable, worst of 16 seeds (µs) | at most 100 | 55.0 | 51.5 | 59.9 | RTL around the model | model |
| TDC step (ps) | 7 to 19 | 12.11 | 12.34 | 12.69 | schematic | tdc |
| TDC DNL over 20 mismatch samples (LSB) | at most 0.5 | 0.384 | | | schematic | tdc |
| Reference spur, fine code toggling (dBc) | at most -40 | -61.3 | -60.4 | -59.6 | schematic, banks extracted | spur |
| Power, both supplies with the routed logic (mW) | at most 60 at tt | 51.25 | | | transistor loop 45.23 (schematic, banks extracted) and routed logic 6.02 (estimate) | loop, flow |
| Lock error, last 32 of 56 cycles (ps) | at most 20 | 3.00 | 2.11 | 3.10 | schematic, banks extracted | loop |
| Divide count error (cycles) | 0 | 0 | 0 | 0 | schematic, banks extracted | loop |
| Correction sign after a 40 ps step | 1 | 1 | 1 | 1 | schematic, banks extracted | loop |
| Model against transistor loop, 40 ps step (%) | at most 20 | 10.82 | 7.08 | 8.37 | model and schematic | loop |
| Logic bench failures | 0 | 0 | | | RTL in Icarus | logic |
| Unknown outputs after reset | 0 | 0 | | | RTL in Icarus | reset |
| Setup slack of the routed logic, slow (ns) | at least 0 | -0.894 | | | routed logic | flow, open |
| Hold slack of the routed logic, fast (ns) | at least 0 | +0.098 | | | routed logic | flow |
| Routing and DRC violations of the logic | 0 | 0 | | | routed logic | flow |

The stretch row of integrated jitter (at most 1.6 ps rms) is met at every corner, and the
stretch row of supply-induced jitter from vin (at most 1.0 ps peak-to-peak) is met at every
corner. The row of supply-induced jitter from vdd is missed at every corner (section 5.2).

## 5 Loop

### 5.1 Transistor loop

The loop bench runs every block as transistors, with the logic of TRACK in d_cosim
under Verilator and vdda from the regulator. At each corner it measures its own fine
step and TDC step, sets both PI gains for a 5 MHz bandwidth, starts in tracking from
codes found by oscillator runs, runs 3 preset cycles and 5 more, steps the reference by
40 ps and runs 48 cycles more. The dither LFSR starts from the state it holds 4,096
steps after its seed. At tt it also runs the power step of the flow bench on the routed
logic that `make flow` builds. Its figures, from the sign-off run of `.ci/run` on a clean
clone of b610a94, are listed in the following table.

| Figure | tt | slow | fast |
|---|---|---|---|
| Lock error, cycles 24 to 55 (ps) | 3.00 | 2.11 | 3.10 |
| Step mismatch against the model, cycles 8 to 31 (%) | 10.82 | 7.08 | 8.37 |
| Power from vin (mW) | 44.65 | 39.46 | 48.37 |
| Power from vdd (mW) | 0.58 | 0.53 | 0.67 |
| Power of the transistor loop, vin and vdd (mW) | 45.23 | 39.98 | 49.04 |
| Power of the routed logic at 1.2 V, typical Liberty corner, TRACK activity (mW, estimate) | 6.02 | | |
| Power, both supplies with the routed logic (mW) | 51.25 | | |
| Fine step in the loop (kHz) | 129.9 | 130.5 | 123.7 |
| TDC step in the loop (ps) | 12.11 | 12.34 | 12.69 |
| PI gains Kp and Ki for 5 MHz (fine LSB per TDC step) | 6.500, 0.2344 | 6.625, 0.2344 | 7.125, 0.2500 |

The lock error is judged over the last 32 cycles of the deck, which begin 16 cycles
after the step. The model's TDC edges come from the tdc bench's sweep with div driven
through a copy of tspc_div8's output latch, and no parameter of the model is fitted to the
deck. The transistor loop's power counts the current from vin at 3.3 V and from vdd in
the deck, where the logic runs as Verilog and draws nothing from vdd. The power of the
logic is therefore added from the routed logic (section 9), at the typical corner only,
where the specification sets the row. The row is met at tt with 8.75 mW to spare.

![Lock transient at tt](plots/lock_transient.png)

### 5.2 Loop model

The model bench measures the blocks at each corner and runs the phase-domain model of
`khuren/model/` with the real quantizer, dither, band and fine tables, loop delay and
noise sources. The cold start runs the RTL in Icarus around the model. Its figures, from
the sign-off run of `.ci/run` on a clean clone of b610a94, are listed in the following
table.

| Figure | tt | slow | fast |
|---|---|---|---|
| Bandwidth (MHz) | 0.981 | 0.979 | 0.995 |
| Peaking (dB) | 1.03 | 1.03 | 1.02 |
| Integrated jitter (ps rms, estimate) | 0.47 | 0.50 | 0.59 |
| Supply-induced jitter from vin (ps pp) | 0.013 | 0.029 | 0.009 |
| Worst vin ripple frequency (MHz) | 0.43 | 0.39 | 0.49 |
| Supply-induced jitter from vdd (ps pp) | 15.28 | 11.77 | 18.95 |
| Worst vdd ripple frequency (MHz) | 0.32 | 0.10 | 0.34 |
| Lock time, worst of 16 seeds (µs) | 55.0 | 51.5 | 59.9 |
| TDC, divider and reference buffer noise (ps rms, estimate) | 0.26, 0.23, 0.10 | 0.42, 0.35, 0.14 | 0.17, 0.16, 0.08 |

Supply-induced jitter is the peak-to-peak output jitter for a 30 mV peak-to-peak sine,
taken at its worst frequency from 100 kHz to 20 MHz with the linearised loop and the
normalisation result. On vin it comes from the regulator's vin-to-vdda transfer at
13.3 mA and the DCO's pushing by vdda (the bias block's own change with vdda included).
On vdd it comes from the delay pushing of ref_buffer, the dither, the TDC's decision and
the divided edge, and from the DCO's pushing by vdd through the banks' bias and code
lines, each measured with vdd 50 mV either side of its level. The vdd figure misses its
limit by a factor of six to ten, because the timing path and the coarse bank's switch
bias run from vdd. A quiet 1.2 V rail of its own regulator takes the same pushing runs
below 0.1 ps pp, and is not yet in the loop (section 12).

![Supply-induced jitter against ripple frequency at every corner (model)](plots/supply_jitter.png)

![Phase noise by source at slow (estimate)](plots/phase_noise_slow.png)

## 6 DCO

The DCO bench sweeps every coarse code at both fine ends on the extracted banks with
vdda from the regulator, and steps the fine code across the carry into bit 6 near
4.0 GHz. Its figures, from the sign-off run of `.ci/run` on a clean clone of b610a94, are
listed in the following table.

| Figure | tt | slow | fast |
|---|---|---|---|
| Lowest and highest frequency (GHz) | 3.679, 4.323 | 3.516, 4.155 | 3.874, 4.509 |
| Coarse code nearest 4.0 GHz, band step (MHz) | 28, 10.09 | 12, 11.40 | 49, 8.97 |
| Band overlap (band) | 0.432 | 0.351 | 0.636 |
| Fine LSB, largest of codes 60 to 68 (kHz) | 139.6 | 135.7 | 142.9 |
| Fine span (band) | 1.615 | 1.487 | 1.716 |
| Swing, peak differential (V) | 0.867 | 0.733 | 0.987 |
| out_buffer swing into 150 fF a side (V pp differential) | 0.728 | 0.715 | 0.730 |
| Pair DC Vce, worst (V) | 1.389 | 1.390 | 1.407 |
| Pushing by vdda, ideal tail bias (MHz/V) | 2.03 | 2.56 | 1.76 |
| Pushing by vin through the regulator (MHz/V) | 0.008 | 0.022 | 0.005 |
| Core and coil power from vdda (mW) | 12.59 | 11.89 | 13.00 |

The figure of merit is L(Δf) − 20lg(f0/Δf) + 10lg(P/1 mW) at Δf = 1 MHz, with the phase
noise estimate of the model bench and the power the DCO core and coil draw from vdda in
the same bench. It is an estimate, and is listed in the following table.

| Figure | tt | slow | fast |
|---|---|---|---|
| Phase noise at 1 MHz (dBc/Hz, estimate) | -118.9 | -116.4 | -121.4 |
| Figure of merit at 1 MHz (dBc/Hz, estimate) | -180.0 | -177.8 | -182.2 |

The .noise runs hold the tank at the cycle's bias points with vdda from a source at the level the regulator settles at, because a regulator can't sink the current that the holders push back through the coil. The regulator's own output noise at 1 MHz, from a .noise run at 13.3 mA, enters through the pushing by vdda and is added to the 1/f² part as white FM.

![DCO tuning curves](plots/dco_tuning.png)

## 7 Regulator

The regulator makes vdda from vin with a 9200/1.15 µm sg13_hv_pmos pass device whose gate rides on vin through a cascoded driver and a 1:20 diode on vin. A two-stage Miller amplifier biased from a constant-gm cell on vin drives it, with an rppd zero-nulling resistor in series with its Miller capacitor, so the amplifier is flat above its zero near 150 kHz and the 2.5 nF output capacitor (1.0 nF MIM and 1.5 nF of hv MOS gate) sets the dominant pole at every load. Its reference is a bandgap of its own on vin, a Brokaw cell of npn13G2 in 1:8 whose resistors are all rppd, started by a device that turns off once the core conducts. The reference reaches the amplifier through a 0.7 µs soft start, so vdda ramps under loop control and no start-up current flows once it is up, and once vdda is good a 13 kHz filter keeps the bandgap's ripple off vdda. pgood rises on vdd once vdda is within 2% of its level. A clamp at +2.5% sinks up to 2.5 mA after a load release, and the bias block's outputs and the DCO tail switch softly.

The figures of the regulator bench on the schematic, from the sign-off run of `.ci/run` on a clean clone of b610a94, are listed in the following table. The AC figures are worst of 0, 13.3 and 20 mA.

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| vdda error at 0 and 20 mA (%) | at most 2 | 0.04 | 0.33 | 0.08 |
| PSRR, 100 kHz to 2 MHz (dB) | at most -36 | -44.9 | -37.6 | -44.1 |
| PSRR, 2 to 20 MHz (dB) | at most -30 | -37.2 | -38.6 | -36.2 |
| Phase margin (deg) | at least 45 | 52.1 | 50.2 | 51.4 |
| Unity crossing at 0 and 20 mA (MHz) | | 0.42, 4.95 | 0.25, 3.47 | 0.63, 6.00 |
| Quiescent current with the bandgap (mA) | at most 0.3 | 0.250 | 0.241 | 0.276 |
| Ground current at 13.3 mA (mA) | | 0.96 | 0.96 | 0.98 |
| Start-up peak of vdda (V) | at most 2.65 | 2.509 | 2.525 | 2.502 |
| Start-up settling to 1% from en (µs) | at most 5 | 3.88 | 4.84 | 3.08 |
| vdda where pgood rises, from its final value (%) | -3 to -0.5 | -1.81 to -1.49 | -1.76 to -1.14 | -1.84 to -1.57 |
| Lowest vdda through the load enables (V) | at least 2.30 | 2.376 | 2.355 | 2.391 |
| Highest vdda, release and en falling (V) | at most 2.65 | 2.604 | 2.592 | 2.598 |
| Load current with every block on (mA) | | 12.3 | 11.5 | 12.7 |
| Bandgap vref error against 1.2 V (%) | at most 1 | 0.12 | 0.25 | 0.01 |
| Bandgap settling after en (µs) | at most 2 | 0.45 | 0.66 | 0.45 |
| Bandgap supply current (µA) | | 18.7 | 17.7 | 20.5 |

![Regulator supply rejection and load transient at tt](plots/regulator_tt.png)

The load testbench runs the sequencer's order from power-up: en at 2 µs, the bias block at 8 µs, the DCO tail at 10 µs, a release of both at 14 µs, both again at 16 and 18 µs, and en falling at 22 µs with the loads on. The bias block and the DCO tail are the real blocks with the coil replaced by its winding resistance and the dividers, converter and output buffer held static, so the load is their real tail current.

Over 20 mismatch samples at tt (`make bandgap-mismatch`, schematic, run build/run/bandgap/mismatch) vref reads 1.2081 V on average with a standard deviation of 21.9 mV, and the worst sample is 4.8% off. The npn13G2 mismatch of the 1:8 core sets most of it (`doc/failures/bandgap-mismatch.md`).

At the four crossings of the corners the regulator meets every row that sign-off holds there (`doc/crossings-regulator.md`). The quiescent current reaches 0.33 and 0.34 mA at the two hot crossings with bcs resistors.

## 8 TDC, dither and spur

The TDC bench sweeps the lag between ref and div at the TDC's pins, with ref from
ref_buffer and the dither cell and div from a copy of tspc_div8's output latch with the
loop's div_clk wire. The figures of the TDC and spur benches, from the sign-off run of
`.ci/run` on a clean clone of b610a94, are listed in the following table.

| Figure | tt | slow | fast |
|---|---|---|---|
| TDC step (ps) | 12.11 | 12.34 | 12.69 |
| DNL, worst of codes 1 to 7 (LSB) | 0.192 | 0.155 | 0.122 |
| Dither span (TDC step) | 1.033 | 1.014 | 0.993 |
| Reference spur, worst of 62.5 to 250 MHz (dBc) | -61.3 | -60.4 | -59.6 |

## 9 Logic

The logic is synthesisable SystemVerilog in `rtl/`, clocked by the reference on its
falling edge. The PI filter registers the TDC word at the falling edge that samples it
and forms the new fine code from that register at the next falling edge, so a code
answers its sample 1.5 reference cycles after the sampling edge. Kp = αs and Ki = ρs
are formed serially once after NORM and after each write of ALPHA, RHO or SCALE.

In TRACK the logic follows temperature by hopping bands. Each of the 63 boundaries
between neighbouring bands has its own band step, which starts at the step that HOPCAL
measured and takes the integrator's settled change once a hop across that boundary has
been quiet for 64 cycles. Where HOPCAL measures a band step larger than the fine span,
the part locks in the band it found, sets STATUS bit 7 and never hops.

A counter on div_clk, which keeps running with the DCO, raises ref_lost when it sees no
ref_clk edge for four of its cycles. The codes are then held at the integrator's mean.
When the reference returns, the logic resumes in ACQUIRE from the held codes without a
band search, or with a full band search if the reference was lost before TRACK. REG
ends once the regulator's pgood has been high for 16 cycles, and cal_fail is raised
after 2048 cycles without it.

The register block is listed in the following table.

| Address | Name | Bits | Content |
|---|---|---|---|
| 0 | CTRL | 0 | enable (with the en pin) |
| | | 1 | manual codes from CODES |
| | | 2 | normalisation bypass, s from SCALE |
| | | 3 | band step bypass, nominal B for every hop |
| 1 | ALPHA | 15:0 | proportional gain α, unsigned 0.16 |
| 2 | RHO | 15:0 | integral gain ρ, unsigned 0.16 |
| 3 | LOCK | 11:0 | lock window in cycles |
| | | 15:12 | lock error threshold in TDC steps |
| 4 | CODES | 12:0 | manual coarse and fine codes (read: live codes) |
| 5 | SCALE | 15:0 | normalisation result s, unsigned 8.8 |
| 6 | STATUS | 3:0 | state |
| | | 4 | locked |
| | | 5 | lost_lock, sticky, write 1 to clear |
| | | 6 | cal_fail |
| | | 7 | hops not available, bands apart |
| | | 9:8 | failed attempts |
| | | 10 | ref_lost |
| 7 | DITHER | 15:0 | dither enable and LFSR seed (read: live LFSR state) |
| 8 | BANDSTEP | 5:0 | boundary j between bands j and j + 1, selected for read-back, one cycle later |
| | | 6 | read: the entry was learned from a hop |
| | | 7 | write: take bits 15:8 as the nominal B |
| | | 15:8 | nominal B in fine LSB (read: the selected entry) |

The self-checking logic bench closes the logic's loops around the model plant in Icarus.
Its figures are listed in the following table (sign-off run of `.ci/run` on a clean
clone of b610a94, 28 cases, 0 failures, 35 listed misses).

| Case | Figure | Result | Requirement |
|---|---|---|---|
| carry_hops at tt, slow, fast, ff_wcs | phase excursion of each hop on a learned step | 0.76 to 1.65 TDC steps, no flag, no lost_lock | at most 2 TDC steps |
| carry_hops at tt, slow, fast, ff_wcs | phase excursion of the first hop across a carry, on the HOPCAL step | 4.1 to 80 TDC steps, with flags and lost_lock | listed miss `coarse_carry_first_hop` |
| bands_apart | band step 143 LSB | locked, STATUS bit 7 set, no cal_fail | |
| reference_stops | relock after 500 cycles without reference and a phase jump | 345 cycles (2.8 µs) | within 20 µs |
| reference_stops_in_band | relock after the reference stops during BAND | 4,314 cycles | |
| pgood_late | lock after pgood, 1,000 cycles late | 5,215 cycles (41.7 µs) | within 100 µs |
| pgood_never | cal_fail without pgood | 2,050 cycles | cal_fail raised |

The first hop across the carries 15-16, 31-32 and 47-48 misses because the extracted
coarse bank's carries are 30 to 50% lighter than its other steps, so the HOPCAL step is
far from theirs. Every later hop across the same carry takes its learned step.

The lock time from en over cold starts at tt is listed in the following table (model
plant, RTL in Icarus). The model bench takes the worst of 16 seeds at each corner, and
`make lock-seeds` runs 256 seeds at tt (run build/run/modelhelper/lock_seeds, on the
parameters of the model bench run build/run/modelhelper/model_tt).

| Run | Starts | Worst (µs) | Median (µs) | Needed a retry | Did not lock in 100 µs |
|---|---|---|---|---|---|
| model bench, tt | 16 | 51.71 | 47.53 | 0 | 0 |
| model bench, slow | 16 | 50.96 | 43.00 | 0 | 0 |
| model bench, fast | 16 | 72.02 | 46.98 | 0 | 0 |
| lock-seeds, tt | 256 | 56.37 of the 255 that locked | 45.84 | 1 (0.4%) | 1 (seed 218) |

Seed 218 retried once and was still in HOPCAL at the cut-off. HOPCAL waited there on a
trial band that landed within half an LSB of the target and drifted too slowly to be
timed. A trial band that has not drifted across the window within 1,024 cycles is now
taken as on frequency, and seed 218 then locks in 51.5 µs (model plant with the tt
parameters of the clean-clone run of 7d88710). The sweep of 256 has not been run again,
so the case stays in `signoff/pending` as `lock_seeds_tt`.

The logic is placed and routed by the kit's stock OpenROAD flow on two threads in the
build (`make flow`, ahead of sign-off), and the `flow` bench of sign-off reads that build,
times it at slow and fast and estimates its power. The flow bench and the loop bench at
tt fail if the build is missing or older than the RTL and flow files. The figures of the routed logic are listed in the
following table (sign-off run of `.ci/run` on a clean clone of b610a94).

| Figure | Result | Requirement |
|---|---|---|
| Cells | 17,284 | at most 8,000 (architecture) |
| Setup slack at slow, 5% derate (ns) | -0.894 | at least 0 |
| Hold slack at fast, 5% derate (ns) | +0.098 | at least 0 |
| Routing, antenna, slew and capacitance violations | 0 | 0 |
| Power at 1.2 V, 25 °C, TRACK activity (mW, estimate) | 6.02 (sequential 1.23, combinational 4.06, clock 0.73) | at most 2.4 |
| CPU time of the build on two threads (s) | 2,884 (1,769 s wall) | at most 900 for the flow bench (architecture) |
| CPU time of the flow bench's reports and power step (s) | 126 | |

The filter registers the phase error ahead of the falling edge that samples the TDC as
e + 40 in eighths of a TDC step, and in the next cycle forms Kp·e and Ki·e from tables of
the multiples 0 to 10 of each gain, selected by the upper and lower bits of that register.
The multiples change only after NORM or a register write, so in TRACK only the selection
switches. The code is formed for the free integrator and both of its limits at once. The
worst setup path runs from the gain register ki into the filter's integral register.

Every register that holds in TRACK sits behind an sg13g2_lgcp_1 gate: the sequencer's
state, timers, band, hop learning and calibration registers, the 63 rows of the band-step
table behind the sequencer's gate, the table read-back, the holdover code, the gain
divider, the register block and the frequency count with its div_clk counters, which
stop outside DCO and BAND. Of 1,608 flops, 124 see a clock in TRACK. ref_clk is
inverted once at the root of the clock tree, which is built of sg13g2_buf_2 and buf_4.
Each incremental global route of the stock flow runs as a full route, because the
incremental route after timing repair reported congestion that a full route did not
find. The read-back of the selected band-step entry is registered, so it follows a new
select or a learned step one cycle late.

The power figure is an estimate, because most data nets take densities propagated by
OpenSTA from a TRACK run of the RTL. Setup, cells, power and the CPU time stand in
`signoff/pending`, with the attempts in `doc/failures/flow-logic-attempts.md`,
`doc/failures/flow-filter-activity.md` and `doc/failures/flow-logic-power-track.md`. No
LVS of the logic is claimed, because the flow's LVS step fails as installed.

## 10 Power

The power at tt is listed by supply in the following table. The specification's row
takes in both supplies with the routed logic, and is met at tt.

| Item | Power (mW) | Source |
|---|---|---|
| vin, every vdda block and the regulator (13.53 mA at 3.3 V) | 44.65 | loop bench, schematic, banks extracted |
| vdd, TDC, reference path, dither, the dividers' CMOS stages and code drivers | 0.58 | loop bench, schematic |
| Transistor loop, vin and vdd | 45.23 | loop bench |
| Routed logic on vdd, 1.2 V, 25 °C, TRACK activity (estimate) | 6.02 | flow bench's power step in the loop bench at tt |
| Both supplies with the routed logic | 51.25 | loop bench (power_mw), limit 60 |

Every figure above comes from the sign-off run of `.ci/run` on a clean clone of b610a94.
The current from vin is split by block in the following table. The tails are those of the
schematics, the DCO's from the dco bench of the same run, and the regulator's from its
own bench.

| Block on vdda | Current (mA) | Source |
|---|---|---|
| dco_core, tail and coil | 5.03 | dco bench, 12.59 mW at 2.50 V |
| first cml_div2, 4 GHz (ntail=24) | 2.5 | schematic tail |
| second cml_div2, 2 GHz (ntail=14) | 1.5 | schematic tail |
| cml2cmos, vdda side | 0.55 | schematic, pair tail 0.15 and followers 0.4 |
| out_buffer (mirror 1:19 from 100 µA) | 2.0 | schematic tail |
| Regulator ground current with the bandgap | 0.96 | regulator bench at 13.3 mA |
| bias block, five 100 µA outputs and its core, and the rest | 1.0 | by difference from the loop bench's 13.53 mA |

## 11 Area

The area of each drawn block is listed in the following table. The other analog blocks
are not drawn yet.

| Block | Area (µm²) | Source |
|---|---|---|
| coarse_bank | 26,638 | drawn, `signoff run signoff/banks.toml` |
| fine_array | 15,166 | drawn, `signoff run signoff/banks.toml` |
| regulator output capacitor | about 1,050,000 | schematic: 666,000 of MIM (740 cells of 30 by 30 µm) and 384,000 of hv MOS gate (960 devices of 100 by 4 µm) |
| logic | 502,164 (die), 219,962 of cells | routed logic, flow bench, clean-clone run of b610a94 |

![Coarse bank](plots/coarse_bank.png)

![Fine array](plots/fine_array.png)

## 12 Open items

Every row not yet met and every part not yet built is listed in `signoff/pending`, with
its reason. In the sign-off run of b610a94 three rows of the specification are missed:
the routed logic's setup slack and its own power of 6.02 mW against 2.4 (section 9), and
the jitter from the 1.2 V supply, whose quiet rail (vddq_reg) is designed but not yet in
the benches' decks. The parts not yet built include that rail's place in the decks and the
drawn DCO core. The cases listed there include the first hop across a carry of the coarse
bank, one cold start of 256 that did not lock before the fix of HOPCAL's quiet trial band,
the loop at two crossings, and the cell count of the logic and the CPU time of CI and of
the loop, model, dco, spur and tdc benches and the flow. The other rows that sign-off
judges are met at every corner they name.
