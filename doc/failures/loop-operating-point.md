# Loop decks lose the operating point

The first oscillator runs of the loop bench stopped before time zero with "Transient
op failed" on an npn13G2 of the bias block, first at tt with the tank .ic in place and
then at slow and fast on every deck. The self-biased reference has a dead state and a
steep loop, and Newton from a cold guess did not find the live state once the whole
tank, the dividers and the TDC were in the same matrix. Gmin and source stepping failed
as well.

The loop bench now runs the bias block alone first, through a 0.5 µs supply ramp with
uic, as the chip powers up, and seeds every later deck with its node voltages through
.nodeset. The decks also carry rshunt=1e12 (1 Tohm from every node to ground), which
the slow and fast operating points needed even with the seeds. The main run is seeded
with every node of the alignment run, because it uses a tighter reltol.
