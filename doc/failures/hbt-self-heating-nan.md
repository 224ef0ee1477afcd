# HBT self-heating stops the transient

The first oscillator runs with the whole tank load and the real bias block stopped
between 2 and 7 ns with "Timestep too small" on an npn13G2, after ngspice printed
that the temperature limiting function received NaN. The kit's npn13G2 runs VBIC with
self-heating on by default, and its thermal node can take a NaN at a 5 ps step.

Every npn13G2 in the design now carries selft=0. The devices warm by less than 10 K
at their currents, which moves Vbe by less than 20 mV, and the corners already span
-40 to 125 °C.
