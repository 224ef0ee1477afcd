# DCO transient stops at ff, 125 °C and low supplies

At the crossing of ff transistors and bcs passives and HBT with vdd 1.14 V, vreg 2.45 V and 125 °C, three of the 128 band runs of the dco bench stop with "Timestep too small". They are coarse 22 fine 127 (at 0.47 ns, on the npn13G2 xqm2 of the first cml_div2), coarse 46 fine 127 (at 1.98 ns, on the out_buffer bias node) and coarse 56 fine 0 (at 0.25 ns, on the out_buffer input MIM). The bench then exits non-zero, so no figure of this crossing is available. Each of them fails in the same place when run alone. The spur bench fails at the same crossing in its band search, at coarse 48 fine 64 (at 2.74 ns, on the npn13G2 xq1 of the DCO core). The same three codes complete at the fast corner taken to 125 °C, and at this crossing taken to 27 or 85 °C. The earlier bench setting of a 2.5 ns settle and a 6.5 ns stop fails too (coarse 9 fine 0 and coarse 22 fine 127), so the shorter runs did not bring the failure in. ngspice printed no NaN from the temperature limiter, so this is not the self-heating failure of the HBT models, which are all at selft=0.

In the last step before the failure at coarse 56 the largest change was on the latch emitters of the first divider (strk and mhld), which fell by 0.23 V in one 5 ps step. The cause was not isolated.

## Fix

With the two-stage regulator in every tank testbench the fault moved but stayed: three of 128 band runs at fast_hot_low stopped on the output buffer's input MIM and a divider HBT (build/run/xdco/fast_hot_low), and one of 16 band runs of the model bench's 125 C band table at tt stopped on the output buffer's bias node in a sign-off run. Every one of these runs completes with trap at xmu = 0.495 instead of 0.5, which damps trap's ringing at the stiff HBT nodes. At tt the same setting lowers the swing by 1.4% and the frequency by 0.002% (about half a fine LSB, the same for every code), so the dco and spur benches' tank runs now use it. A smaller xmu or gear integration also let the runs through, but xmu = 0.45 already cost 12% of swing.

## Cause

The stops are Newton failures of the npn13G2 VBIC model in ngspice at one instant of the fixed 5 ps time grid. They are not a fault of one block, of one corner section or of the supplies. Every stop falls at a tank zero crossing, where the clock pair of the first divider and the output buffer pair are balanced and the divider's clock collectors (strk, mhld) fall by about 0.25 V in one step. ngspice then cuts the step from 5 ps to below 1e-22 s without converging, and names whichever device or node fails its convergence test last (the buffer input MIM node, the buffer bias node, or a divider or core HBT).

The diagnosis used the dco testbench at one code (decks and logs in build/run/hotlow), with the settings below changed in a copy of the deck only. The same session of 128 band runs as the bench (fine codes 0 and 127 at every coarse code) was used to count the stops, because a count at three chosen codes says little. The counts are listed in the following table.

| Setting of the 128 runs | Runs that stop |
|---|---|
| fast_hot_low, 125 °C | 3 (coarse 22, 46, 56) |
| fast_hot_low, 126 °C | 3 (coarse 1, 4, 42) |
| fast_hot_low, 115 °C | 0 |
| fast_hot_low, 105 °C | 1 (coarse 10) |
| 125 °C, vreg 2.55 V | 3 |
| 125 °C, hbt_typ section | 1 |
| 125 °C, out_buffer HBTs 40 K cooler (dtemp) | 2 (divider xqs2, core xq1) |
| 125 °C, cml_div2 HBTs 40 K cooler | 2 (core xq1, buffer input) |
| 125 °C, dco_core HBTs 40 K cooler | 3 (core xq1, buffer input, buffer bias) |

The following checks were run at coarse 56 fine 0, which stops at 0.251 ns at 125 °C.

| Check | Result |
|---|---|
| Temperature 95, 105, 115, 120, 122, 124, 126, 130 °C (also at coarse 22 and 46) | completes |
| Maximum step 1, 2.5, 4, 4.5 or 5.5 ps instead of 5 ps | completes |
| ngspice safe-operating-area check (`.options warn=1`) | no vbe_max, vbc_max or vce_max warning before the stop |
| Largest Vce of any npn13G2 in a complete run at 125 °C (coarse 9) | 1.49 V (core), 1.33 V (divider), 0.91 V (buffer) |
| cml_div2, out_buffer or dco_core alone, driven by an ideal differential sine (0.30 to 0.58 V, 3.7 to 4.55 GHz, 120 runs of 3.5 ns each) | no stop |

No npn13G2 passes vce_max = 1.6 V, and at the stopping instants the divider and buffer devices are at most softly saturated (base to internal collector below 0.35 V). A stop therefore needs the whole testbench and the exact step sequence. It moves to another block when the HBTs of any one block are cooled, and it does not need the bcs HBT section or the low vreg. It is a numerical artefact of the simulation rather than a device pushed out of its valid range. Because it appears from at least 105 °C at one run in 128, the hot corners of every bench that runs the tank at 5 ps steps can meet it.

One real weakness was found on the way. At ff with bcs passives, at 125 °C, the core pair saturates hard at the trough of each cycle (Vce 0.23 V at 7.5 mA, base to internal collector 0.73 V), against 0.39 V at tt. This is the same at the fast corner taken to 125 °C, which completes. It is not what stops the runs, but it lowers the core's Q at the hot fast corners.

The replay of the tank waveform into one block alone (a piecewise-linear source) did not reproduce the step grid of the full testbench, so it could not decide which device starts the failure. The ngspice source of the VBIC convergence test was read but not debugged.
