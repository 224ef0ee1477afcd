# Loop decks lose the operating point

The oscillator runs of the loop bench needed dynamic gmin stepping at the fast corner,
and the alignment and loop decks were retried with rshunt values of 10 Gohm to 1 Tohm
until Newton found an operating point. No single value served every deck.

The cause was the divider chain. The two cml_div2 stages hold their outputs in
cross-coupled pairs, and the TSPC nodes of tspc_div8 float while the clock is low, so
at DC the chain has several states and nodes held only by leakage. With the bias block
seeded and the tank forced, Newton still did not converge at -40 °C until the chain
was removed from the deck. Seeding the chain with the node voltages of a settled run
did not help, because the seed is released after the first iterations. The bias
block itself converges at once from the seeds of its supply-ramp run.

Every deck of the bench now carries the .ic lines of the divider bench on every divider
and retiming node, including the oscillator runs that find the codes, so the chain is
not an unknown of the operating point. rshunt and the retries are gone. The bias
block is still seeded from its own supply-ramp run, and the loop deck from the operating
point of the alignment run, both runs of the same bench run.

The alignment deck adds the reference path, the dither cell and the TDC, whose
arbiters are latches. At tt its operating point then failed by every method once the
dither cell was in the path, while each block converged alone. The bench therefore
finds the operating point of these blocks alone first, with div_clk held at its .ic
level, and seeds the alignment deck with it. The operating point of that small run
needed gmin stepping at every corner, as the tdc bench's own decks do, so it is now a
transient from a vdd ramp with uic, whose end state seeds the alignment deck, in the
way the bias block is seeded from its supply ramp. The .ic state is taken at
the tank swing of the first oscillator run, because a divider started at the wrong
swing makes a large start transient (see the note on npn13G2 above 107 °C).

The operating points found by this bench are listed in the following table.

| Corner | Oscillator runs | Alignment and loop decks |
|---|---|---|
| tt | Newton, no stepping | Newton, no stepping |
| fast | Newton, no stepping | Newton, no stepping |
| slow | dynamic gmin stepping, within the same run | dynamic gmin stepping, true gmin stepping for the alignment deck, within the same run |

At or below 105 °C the bench fails if any deck needs stepping. It prints the decks that
used it and their number (op_stepped_decks).
