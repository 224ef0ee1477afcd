# logic: one code adder after the saturation missed setup

The PI filter forms the code for the free integrator and for both integrator limits at once, and the saturation only selects among them. A single adder of the proportional code and the saturated integrator would replace all three sums, but it sits behind the integrator's carry chain and its saturation compare. In the flow's synthesis of the filter alone, timed at slow with the 5% derate and no wires, register-to-register setup slack fell to -0.823 ns, against +1.101 ns for the same filter with three codes, and combinational power fell by 14% (2.17 against 2.52 mW at typical with TRACK activity, /work/run/filter/quick, synB4b against synB3).

A middle form adds only the free code in series, as the proportional code plus the rounded integrator sum. It gave +0.542 ns and 2.28 mW (synC2), against +1.226 ns and 2.38 mW for the form kept, which adds the integrator's carry-save pair into the free code with the rounding carry shared (synC3). The kept form was chosen for its setup margin, because the filter's paths are the worst of the routed block.
