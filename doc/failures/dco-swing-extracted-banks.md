# DCO swing below 0.7 V on the extracted banks

With the coarse bank and fine array extracted, the slow corner gave 0.685 V peak differential at coarse code 63, against 0.763 V on the schematic. The bit MIMs had been enlarged by 1.068 in side to restore the band step that the switch strap coupling took away, so the on-state loss of the coarse bank at code 63 rose (Rp 2.27 kohm against 2.88 kohm, bank bench at slow). The tail mirror was raised from m=49 to m=54 (4.5 to 5.0 mA), which gave 0.740 V at slow and 1.010 V at fast with the pair's DC Vce at most 1.418 V (dco bench on trial extracted banks, runs build/run/trim/dco5_slow and dco5_fast).
