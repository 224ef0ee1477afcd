# logic: TDC word to fine code path far longer than the half cycle

The TDC word settles about 1.2 ns after the rising ref_clk edge and the fine register takes it on the falling edge, which leaves about 2.8 ns. In the direct form of the PI filter, q went through the popcount, the dither term, both gain multiplications, the integrator sum with its saturation and the code sum with its clamp before reaching the register. A Yosys and OpenSTA estimate at the slow library (1.08 V, 125 °C) put that path near 17 ns.

The filter now forms the code, integrator and error of all eleven error cases (ones 0 to 8, early, late) during the whole reference period from registers, in carry-save form with one final adder for each sum, and q only drives a popcount and an eleven-way select. Every register keeps the value of the direct form in every cycle, which an equivalence test against the direct form checks over 200,000 random cycles.

The estimate then still shows negative slack on the q select, because the select lines drive wide unbuffered fan-outs, and on the candidate sums, because filter_step, filter_offset and filter_proportional_off come from the combinational controls of the sequencer 3 to 4 ns after the edge. Both remain for the placed flow and the sequencer.
