# Regulator: no operating point at slow without stepping

The AC decks of the regulator bench do not find their operating point at the first attempt at the slow corner. Gmin and source stepping fail at every load, and ngspice falls back to the transient operating point, which then completes (schematic, build/run/regulator2/attempt1_slow). Figures at slow therefore come from the transient operating point. tt and fast converge directly, and the start-up runs at slow complete and settle.

The cause is the npn13G2 model above about 107 °C, the fault described in the note on npn13G2 Newton convergence, and not the loop. The diagnosis decks in build/run/regulator2/opslow show it at slow with no load:

| Deck | Operating point |
|---|---|
| Regulator and bias block, seeded | gmin and source stepping fail, transient operating point |
| Regulator with vref from a source | dynamic gmin stepping |
| Same at 27 °C | direct |
| Same with xqa and xqb as ideal diodes (diagnosis only) | direct |
| Bias block alone with vdda from a source | dynamic gmin stepping |

Both the two diode-connected npn13G2 of the feedback network and the Brokaw pair of the bias block need stepping at 125 °C. The third design replaced the two diodes with one npn13G2 VBE multiplier, with which the slow decks at 13.3 and 20 mA converge directly; the no-load deck still falls back to the transient operating point. A direct operating point at slow needs a temperature term without npn13G2 in the feedback network and a fix or workaround of the model in the bias block. The kit's p+/n-well diode is no substitute, because its model does not cover forward bias with the substrate injection.

## Outcome

The fourth regulator design has no npn13G2 in its feedback network, and its reference comes from its own bandgap instead of the bias block. Its AC decks, seeded from the start-up run, find their operating point without stepping at tt, slow, fast and the four crossings, and the regulator bench now fails on any stepped operating point.

