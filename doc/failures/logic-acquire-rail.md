# logic: ACQUIRE gave up on a normal pull-in at the fine rail

With the slow-corner plant (17 ps TDC step, 110 kHz fine LSB, 11.5 MHz band step), two of twenty cold starts on a reference-rate stand-in of the plant ended in cal_fail after three attempts, each attempt leaving ACQUIRE because the fine code had sat at 0 or 127 for 256 cycles.

The divider phase at the start of ACQUIRE is arbitrary, so the divided edge can be up to 4 ns from the reference. The TDC is then saturated by its flags, and the integrator winds the fine code to a rail while the phase is pulled in at the largest frequency offset the fine array allows. At 110 kHz per LSB and a lock code near 26 this takes 500 to 1500 cycles, so a rail hold of 256 cycles cut off a pull-in that would have locked.

The rail hold is now 1024 cycles (RailCycles). A code that sits at a rail for that long cannot be reached, and the ACQUIRE limit of 4096 cycles is unchanged. All twenty slow starts then lock, with ACQUIRE lasting 850 to 1760 cycles and lock 38 to 64 µs after enable.
