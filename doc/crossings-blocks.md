# Blocks at crossings of the corners

## 1 Runs

The locked corners pair slow transistors with slow passives, low supply and heat, and fast ones with fast passives, high supply and cold. The shortest bench of the bias, divider chain, tspc_div8, fine_array, out_buffer and ref_buffer blocks was also run once at four crossings of those corners, outside sign-off, on the schematics. The crossings are those of the DCO runs (the note "DCO at crossings of the corners", section 1) and are listed in the following table.

| Crossing | MOS | Resistors and MIM | HBT | vdd (V) | vreg (V) | Temperature (°C) |
|---|---|---|---|---|---|---|
| slow_cold | ss | wcs | wcs | 1.14 | 2.45 | -40 |
| fast_hot_low | ff | bcs | bcs | 1.14 | 2.45 | 125 |
| ss_bcs | ss | bcs | wcs | 1.14 | 2.45 | 125 |
| ff_wcs | ff | wcs | bcs | 1.26 | 2.55 | -40 |

The benches and the commands that ran them are listed in the following table. Each run wrote its deck, log and waveforms to build/run/crossings, in a folder named after the bench and the crossing. Every figure in the later tables comes from the run of that table's bench at the crossing of its column.

| Bench | Command | Runs per crossing |
|---|---|---|
| bias | `PYTHONPATH=. python3 benches/bias/run.py benches/bias/bias.sp --crossing NAME` | 1 |
| divider chain and tspc_div8 | `python3 -m khuren.benches.divider_ic --crossing NAME --recovery` | 3 chain (3.0, 4.0 and 5.0 GHz), 8 states |
| fine_array | `PYTHONPATH=. python3 benches/fine/run_fine.py --crossing NAME --skip ac` | 1 |
| out_buffer | `PYTHONPATH=. python3 benches/bias/run.py benches/out_buffer/out_buffer.sp --crossing NAME` | 1 |
| ref_buffer | the ref_buffer run of the tdc bench (`buffer_jitter`, as behind `--ref-buffer`) with the crossing's header | 1 |

Every run completed at the first attempt, with no retry and with the bench settings of the locked corners. The block currents of architecture section 3 are allocations at typical, which the power budget of section 6 adds up. They are given below for comparison and are not judged as limits. The largest excess at any crossing (about 0.35 mA of vdda at fast_hot_low, or 1.1 mW counted at vin) stays well inside the 16% power reserve.

## 2 bias

The bias testbench ramps vdda and en from zero, loads the five outputs with five different diode-connected sinks, and pulses en low once. Its figures are listed in the following table. The output currents are judged against ±10% of their 100 µA design value.

| Figure | Limit | slow_cold | fast_hot_low | ss_bcs | ff_wcs | Result |
|---|---|---|---|---|---|---|
| Lowest output current (µA) | at least 90 | 99.90 | 97.57 | 99.77 | 98.66 | met |
| Highest output current (µA) | at most 110 | 100.20 | 97.73 | 99.96 | 98.94 | met |
| Own current, outputs excluded (µA) | allocation 300 | 160.9 | 221.4 | 224.3 | 159.9 | |
| Worst DC Vce, enabled and disabled (V) | at most 1.6 | 0.552 | 0.795 | 0.666 | 0.771 | met |
| Peak Vce over the whole run (V) | | 0.734 | 1.008 | 0.858 | 0.942 | |
| Start-up, supply ramp to 90 µA (µs) | | 0.463 | 0.470 | 0.499 | 0.417 | |
| Output current with en low (nA) | | 2.45 | 5.15 | 4.43 | 2.37 | |
| Output port voltages (V) | | 0.65 to 1.00 | 0.62 to 0.84 | 0.70 to 0.96 | 0.55 to 0.89 | |
| CPU time (s) | | 132.3 | 142.8 | 136.9 | 142.7 | |

The outputs restart to within 0.01 µA of their first value after en is pulsed. The block contains no thin-oxide device.

## 3 cml_div2 and cml2cmos

The divider chain bench drives the two cml_div2 stages from a tank stand-in of 0.95 V peak differential behind 150 Ω a side and runs through cml2cmos and tspc_div8 to div_clk. Its bias ports are fed by ideal 100 µA sources. The figures of the three runs at each crossing are listed in the following table. The duty cycle of clk_1g is judged at 1 GHz, which is the 4.0 GHz run.

| Figure | Limit | slow_cold | fast_hot_low | ss_bcs | ff_wcs | Result |
|---|---|---|---|---|---|---|
| Division ratio at 3.0, 4.0 and 5.0 GHz | 32 | 32, 32, 32 | 32, 32, 32 | 32, 32, 32 | 32, 32, 32 | met |
| clk_1g duty cycle at 1 GHz (%) | 45 to 55 | 45.2 | 51.5 | 48.2 | 50.6 | met |
| clk_1g duty cycle at 0.75 and 1.25 GHz (%) | | 46.1, 43.1 | 51.2, 51.9 | 48.8, 47.7 | 50.4, 50.8 | |
| div_clk duty cycle at 4.0 GHz (%) | | 49.2 | 49.4 | 49.1 | 49.6 | |
| First cml_div2 current at 4.0 GHz (mA) | allocation 2.5 | 2.397 | 2.649 | 2.519 | 2.571 | |
| Second cml_div2 current at 4.0 GHz (mA) | allocation 1.5 | 1.399 | 1.576 | 1.513 | 1.494 | |
| cml2cmos current from vdda (mA) | allocation 0.5 | 0.397 | 0.430 | 0.418 | 0.417 | |
| cml2cmos current from vdd at 4.0 GHz (mA) | allocation 0.3 | 0.109 | 0.206 | 0.174 | 0.170 | |
| Worst DC Vce of any npn13G2, three runs (V) | at most 1.6 | 1.109 | 1.120 | 1.150 | 1.120 | met |
| Worst peak Vce, three runs (V) | | 1.427 | 1.411 | 1.461 | 1.440 | |
| Worst thin-oxide node voltage, three runs (V) | at most 1.32 | 0.751 | 0.995 | 0.990 | 0.830 | met |
| CPU time at 3.0, 4.0 and 5.0 GHz (s) | | 37.8, 33.0, 29.7 | 30.2, 27.7, 24.5 | 29.6, 24.9, 23.2 | 33.3, 32.6, 34.8 | |

The thin-oxide figure covers the nodes the bench watches (x_c2c.gp, x_c2c.gn, x_div1.tailm and x_div2.tailm). The CMOS stages of cml2cmos and tspc_div8 run from vdd, which is at most 1.26 V.

Note that the clk_1g duty cycle at slow_cold meets its range by 0.2 points. It falls by about 2 points a GHz of input, to 43.1% at 1.25 GHz. The loop holds the DCO at 4.0 GHz, which is the judged point, but the margin there is small.

## 4 tspc_div8 state recovery

The state bench starts tspc_div8 alone in each of the eight illegal Johnson states, clocked at 1 GHz through 50 Ω with 60 ps edges, and reads j0 to j3 before every rising clock edge. Every state read matched the counter's gate equation at every clock, at every crossing. The clocks taken to reach the legal cycle are listed in the following table, with states written j0 j1 j2 j3.

| Start state | Limit | slow_cold | fast_hot_low | ss_bcs | ff_wcs | Result |
|---|---|---|---|---|---|---|
| 0010 | at most 5 | 1 | 1 | 1 | 1 | met |
| 0100 | at most 5 | 4 | 4 | 4 | 4 | met |
| 0101 | at most 5 | 2 | 2 | 2 | 2 | met |
| 0110 | at most 5 | 4 | 4 | 4 | 4 | met |
| 1001 | at most 5 | 5 | 5 | 5 | 5 | met |
| 1010 | at most 5 | 3 | 3 | 3 | 3 | met |
| 1011 | at most 5 | 3 | 3 | 3 | 3 | met |
| 1101 | at most 5 | 5 | 5 | 5 | 5 | met |
| CPU time, eight runs (s) | | 17.8 | 18.3 | 24.7 | 18.3 | |

## 5 fine_array

The fine-array transient drives the array from ideal ports swinging 0.5 V peak a side at 4 GHz about vreg and steps the code through 0, 1, 2, 4 ... 64, 127, 63, 64, 63, 0, 127, 0, holding each code 4 ns. Settling is the time from a code edge until the cycle-by-cycle capacitance stays within 5% of its step. The figures are listed in the following table.

| Figure | Limit | slow_cold | fast_hot_low | ss_bcs | ff_wcs | Result |
|---|---|---|---|---|---|---|
| Settling to 95%, every edge but 63 and 64 (ns) | at most 2 | 1.613 | 0.608 | 1.164 | 0.691 | met |
| Settling to 95%, 63 to 64 and back (ns) | at most 2 | **2.645** | 1.025 | 1.131 | **2.221** | missed at slow_cold and ff_wcs |
| Skew between bits (ns) | at most 0.15 | 0.074 | 0.059 | 0.087 | 0.043 | met |
| Worst voltage across a varactor (V) | at most 1.32 | 0.974 | 1.071 | 1.011 | 1.157 | met |
| Gate time constant of bit 6, unit turning on and off (ns) | | 0.244, 0.217 | 0.135, 0.135 | 0.096, 0.122 | 0.265, 0.216 | |
| CPU time (s) | | 32.6 | 32.8 | 29.8 | 31.1 | |

The toggle between codes 63 and 64 misses at the two cold crossings. In it, bits 0 to 5 switch one way and bit 6 the other, and their gate transients do not cancel. At slow_cold the capacitance first moves by about 17 LSB (averaged over the 4 GHz period that ends 0.5 ns after the edge) and at ff_wcs by about 4 LSB, and the excess then decays with the gate time constant, so 5% of one LSB is reached only after 2.6 and 2.2 ns. The gate time constant is set by the rhigh bias resistors. In the kit's model, rhigh has 1700 Ω/sq in its wcs section against 1360 at typical and a temperature coefficient of -2300 ppm/K, so at -40 °C with wcs it is about 1.44 times its typical value, while at the slow corner (125 °C) the two nearly cancel (about 0.97 times). The measured gate time constants of bit 6 are accordingly 0.22 to 0.26 ns at the cold crossings against 0.10 to 0.14 ns at the hot ones.

A diagnostic run confirmed the cause. The transient at slow_cold with only the resistor section changed to bcs (build/run/crossings/fine_diagnostic, 35.3 CPU-seconds) gave a bit-6 gate time constant of 0.14 ns and a toggle settling of 1.72 ns. In that run the one-LSB steps from 0 to 1 and 1 to 2 took 1.92 and 2.03 ns instead. Their remaining tail follows the slow drift of vb (about 0.3 mV/ns as it recovers from earlier code edges), which moves the whole array by about 5% of an LSB within the hold.

The mend has not been made. The gate time constant at -40 °C with wcs must come down to about what the slow corner has now, either with a gate rhigh of about 8 µm instead of 12 µm (12 × 0.97 / 1.44) and a larger gate MIM to vss that keeps the tank Q ratio, as in the earlier settling fix, or with a resistor of small spread and temperature coefficient (rppd, ±10% and +170 ppm/K, at about five times the length). A larger vb decoupling MIM would cut both the code-edge kick on vb and its drift, so that the one-LSB steps keep their margin once the gates are faster. The array must then be rerun at both cold crossings and the locked corners, with the code sweep (LSB, span and tank Q ratio) as well as the transient.

## 6 out_buffer

The out_buffer testbench drives the buffer from a 4 GHz tank of 0.95 V peak differential behind rppd, with an ideal 100 µA bias, and loads each output with a 10 µm × 10 µm cap_cmim (150 fF at typical). The tank's common mode carries a 0.15 V ripple at 8 GHz, as the DCO bench shows it. The buffer was resized from a 4.0 mA tail with 80 Ω loads to a 2.0 mA tail with 200 Ω loads and a pair of Nx = 1 (the failure note "out_buffer: half the current at the same swing a side"). The figures of the resized buffer on the schematic are listed in the following table. The supply current includes the 100 µA bias.

| Figure | Limit | slow_cold | fast_hot_low | ss_bcs | ff_wcs | Result |
|---|---|---|---|---|---|---|
| Differential swing (V pp) | at least 0.6 | 0.778 | 0.693 | 0.671 | 0.804 | met |
| Differential swing, 0.7 V tank (V pp) | at least 0.6 | 0.777 | 0.696 | 0.663 | 0.806 | met |
| Supply current (mA) | allocation 4.0 | 2.06 | 2.09 | 2.06 | 2.11 | |
| DC Vce of the pair (V) | at most 1.6 | 0.868 | 0.666 | 0.799 | 0.762 | met |
| Peak Vce of the pair (V) | | 1.093 | 0.865 | 0.984 | 1.014 | |
| Load on the tank, per side (fF) | | 8.41 | 7.32 | 8.15 | 7.63 | |
| CPU time (s) | | 0.36 | 0.34 | 0.33 | 0.36 | |

The row at a 0.7 V tank, the smallest swing the DCO may deliver, comes from a copy of the testbench with the amplitude parameter set to 0.35. In the same testbench the 4.0 mA buffer gives 0.725, 0.607, 0.573 and 0.761 V pp at the four crossings, so it missed 0.6 V at ss_bcs. Its earlier figures, 0.671 V pp at ss_bcs, came from a tank without the common-mode ripple. The load capacitor follows the capacitor section, so at the bcs crossings (fast_hot_low and ss_bcs) it is about 135 fF rather than 150 fF. At those crossings the swing is set by the load resistors, which are 10% low, rather than by the output pole, so the smaller load adds little. The block contains no thin-oxide device.

## 7 ref_buffer

The ref_buffer testbench drives the buffer from a 125 MHz source of 200 ps edges behind 50 Ω into the TDC, and estimates the added jitter from .noise at each stage's trip point divided by that stage's slew. Its figures are listed in the following table.

| Figure | Limit | slow_cold | fast_hot_low | ss_bcs | ff_wcs | Result |
|---|---|---|---|---|---|---|
| Added jitter, estimate (ps rms) | at most 0.2 | 0.089 | 0.142 | 0.143 | 0.087 | met |
| Supply current at 125 MHz (mA) | allocation 0.3 | 0.009 | 0.010 | 0.009 | 0.010 | |
| Output rise and fall, 20 to 80% (ps) | | 27.7, 24.7 | 28.4, 24.5 | 33.1, 28.5 | 22.6, 18.8 | |
| Delay, input to output (ps) | | 122.9 | 89.2 | 119.3 | 80.5 | |
| CPU time (s) | | 54.1 | 57.6 | 58.3 | 55.0 | |

## 8 Runs not made

The following were not run at the crossings:

- the fine-array code sweep (LSB, span, monotonicity and tank Q ratio), because the settling and skew budgets are carried by the transient alone
- the start-up state check of the divider chain (`--ic`) and the tspc_div8 reset check
- the divider chain at the smaller tank swings the dco bench found at the crossings (down to 0.795 V at slow_cold), and out_buffer into a fixed 150 fF
- the divider chain and out_buffer fed from the bias block rather than from ideal 100 µA sources, so the bias spread of the crossings (at most -2.4%) is not carried into them
- a thin-oxide check of ref_buffer, which its bench does not measure (its supply is at most 1.26 V)

The TDC, the dither cell and the DCO are measured at the same crossings by their own benches.
