# coarse_bank: one fixed MIM loaded tank_n more than tank_p

The extracted coarse bank had 10 fF more capacitance from tank_n to vss than from tank_p. The single fixed MIM had tank_p on its top plate and tank_n on its bottom plate, and the bottom plate with its Metal5 lead to the n band faces the substrate.

The fixed capacitance is now two MIMs of half the area, stacked above bit 5 in opposite orientation, each with its bottom plate led out on Metal5 to its own band. The extracted difference fell to 4 fF, which is left from the longer n band that passes under the tank_p track. With the halves at 14.47 um the code 0 capacitance was 15 fF high at the slow corner, so they were trimmed to 14.31 um.
