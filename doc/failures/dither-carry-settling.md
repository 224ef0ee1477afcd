# dither: code lines settle unevenly across the carry

The first dither cell drove all three code lines from sg13g2_inv_1 cells, with decoupling capacitors of 37, 74 and 150 fF in proportion to the bit weight. The line of bit 2 then settled four times more slowly than that of bit 0. In a bench cycle of 1.5 ns the step from code 3 to code 4 read 1.21 ps and the step from code 4 to code 5 read 1.83 ps, against 1.55 ps for every other step, because bit 2 had not reached its level when bits 0 and 1 had.

The code cells now follow the bit weight (sg13g2_inv_1, inv_2 and inv_4), so the three lines have the same time constant and a carry passes no wrong code. All seven steps now lie within 0.02 ps of each other at tt.
