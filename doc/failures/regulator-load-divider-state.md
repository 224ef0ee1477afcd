# regulator load: held divider left at its balance point

A CML divider with a balanced clock runs free, so the load testbench uses a held copy of cml_div2 with a DC-coupled clock steered 0.15 V to one side. The slave latch then holds. The first deck picked the held state of the second divider with 1 Mohm from div2_n to ground. The divider stayed balanced, so the converter's input sat at its trip point until the first vdda dip at dco_en flipped it, and the state after the second start was the opposite one.

Fix: 200 kohm unbalances the second divider by a few millivolts, which the converter resolves to a logic level at every start. The vdda load is the same in either state.
