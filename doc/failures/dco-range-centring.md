# DCO range centring

The cap_cmim corners move every MIM by 10%, and the MIMs hold most of the tank. The tank frequency therefore moves by about -4.4% at slow and +5.4% at fast. With the planned tt range of 3.73 to 4.40 GHz the fast corner would start at about 3.93 GHz, so the lowest code would not reach 3.90 GHz. The range was moved down at tt to about 3.67 to 4.30 GHz, which balances the margin of the fast corner at the bottom against that of the slow corner at the top.

The first runs used a 60 fF stand-in for the fine array. The real array loads each side with about 190 fF, which moved the whole range down by about 90 MHz and left the slow corner short of 4.10 GHz. The fixed MIM of the coarse bank was reduced to recentre it.

The unit of 13.5 fF per side gave a band step of 11.2 MHz near 4.0 GHz in the oscillating tank, not the planned 10.2 MHz. The step read in the oscillating tank is about 10% larger than the small-signal capacitance predicts, and the cause was not isolated. The unit was cut to 12.3 fF per side (small-signal, tt), which gives 10.2 MHz near 4.0 GHz and still covers the range at every corner.
