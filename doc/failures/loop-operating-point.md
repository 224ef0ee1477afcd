# Loop decks lose the operating point

The first oscillator runs of the loop bench stopped before time zero with "Transient
op failed" on an npn13G2 of the bias block, first at tt with the tank .ic in place and
then at slow and fast on every deck. The self-biased reference has a dead state and a
steep loop, and Newton from a cold guess did not find the live state once the whole
tank, the dividers and the TDC were in the same matrix. Gmin and source stepping failed
as well.

The loop bench now runs the bias block alone first, through a 0.5 µs supply ramp with
uic, as the chip powers up, and seeds every later deck with its node voltages through
.nodeset. The decks also carry rshunt, a resistor from every node to ground, of 10 Gohm
first and of 1 Gohm, 100 Gohm or 1 Tohm when the operating point still fails. The slow
and fast corners needed it even with the seeds, and no single value served every deck.
The kit's maintainers suggest rshunt with relaxed tolerances for a similar failure in
the IHP-Open-PDK issue "SG13G2_IOPad ngspice transient trouble with diode instance".
The main run is seeded with every node of the alignment run, because it uses a tighter
reltol.
