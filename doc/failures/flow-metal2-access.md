# flow: detailed routing stalled on Metal2 pin access

With an even global-routing adjustment of 0.3 on Metal2 to Metal5, the global router put 43% of its demand on Metal2 and 4% on Metal4, although no layer overflowed. The detailed router then met 6,185 violations in its first pass on a logic of about 20,000 cells, almost all Metal2 shorts and spacing spread evenly over the die, and the count fell only to 3,014 after two more passes of 12 to 14 CPU-minutes each. Every cell pin is on Metal1 and is reached through Metal2, so Metal2 tracks over the cells are taken by pin access that the global router does not see.

The adjustment is now set by layer, with more of Metal2 and Metal3 held back, so the longer routes go up to Metal4 and Metal5. With 0.6 and 0.4 on the same placement, the first pass met 3,581 violations in 6.3 CPU-minutes and the second left 1,077. With 0.8 and 0.5 it met 2,508 and then 434, but on the 24,700-cell logic the incremental global route after timing repair overflowed (GRT-0116), so Metal2 and Metal3 are held back by 0.65 and 0.45.
