# logic: formal equivalence of the PI filter did not finish

The table form of the PI filter was checked against the multiplier form of the previous RTL with Yosys and SymbiYosys (/work/run/filter/quick/formal). A miter of both filters from reset over four steps (Yosys sat) ran for 15 minutes without a result and was stopped. A 1-induction on the state relation (the sample register of the table form equals the previous sample plus 40, every other register is equal) passed its base case, but its induction step timed out after 600 s in Yosys sat with the sample held at one value, and after 1,800 s in SymbiYosys with yices. The step compares two multipliers of 7 by 17 and 7 by 24 bits and three wide sums with tables and carry-save sums of the same arithmetic, which a bit-level solver does not resolve without internal equivalences between the two forms.

Not fixed. The equivalence rests on simulation: the 200,000 cycles of the equivalence test, 2,000,000 more over five other seeds, 200,000 with DitherSign at -1, and equal figures in every case of the logic bench.
