# dco: shorter band runs move the frequencies

Each band run of the DCO bench starts from the .ic of its testbench, settles for 1.5 ns and measures the frequency over the eight cycles to 3.5 ns. At tt this transient is about 80% of the run's CPU, and the 128 band runs take about 530 of the bench's 630 CPU-s, so the bench meets its budget of 480 CPU-s only with shorter runs.

The band tables of one bench run at tt (schematic, banks extracted, run /work/run/blockcpu/dco1_tt) were measured again over shorter windows of the same waveforms. The following table gives the largest change of a run's frequency and the change of the fine step.

| Settle (ns) | Stop (ns) | Largest frequency change (kHz) | fine_lsb_khz change |
|---|---|---|---|
| 1.5 | 3.0 | 79 | -0.58 |
| 1.0 | 3.0 | 162 | -1.03 |
| 1.25 | 2.75 | 160 | +4.12 |
| 1.0 | 2.5 | 238 | +1.54 |
| 0.75 | 2.0 | 403 | +8.86 |

The cycle frequency of a run still rises by about 40 kHz a cycle at 3.5 ns, from about 500 kHz below its final value at 1.5 ns, so every window reads a different part of the settling tail. A shorter run therefore moves every frequency well beyond the few hundred hertz that the seeding of the operating point moves it, and the fine step by up to 30% of its margin. The runs keep their length.

A direct solver does not help either. ngspice on this machine uses Sparse 1.3 by default, and with `.options klu` the sweep stops with "doAnalyses: out of memory".
