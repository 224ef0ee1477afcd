# logic: table products summed on their own lengthened the filter's code path

The first form of the PI filter without multipliers took each product as two entries of a table of gain multiples, 8 Kp (e >>> 3) + Kp e[2:0], and kept it as a signal of its own, as the multiplier's product had been. Synthesis then closed every product with its own carry-propagate adder ahead of the integrator and code sums, so the code path held two carry chains in series. In the flow's synthesis of the filter alone, timed at slow with the 5% derate and no wires, register-to-register setup slack fell to -0.120 ns against +0.079 ns for the multipliers, the filter grew from 3,121 to 3,813 cells, and its combinational power at typical with TRACK activity fell only from 7.40 to 5.40 mW (/work/run/filter/quick, synA1 against base0).

Fix: the selected entries enter the carry-save sums directly, with no product formed on its own. The same synthesis then gave +0.710 ns and 4.82 mW (synA2).
