# tdc: arbiter loading bows the transfer

Each arbiter loads its lane and its ref tap differently before and after it evaluates, because the input pair conducts only once the tail node has fallen. For a threshold at tap k the two or three arbiters just upstream are always inside that window, except near the start of the line where there are fewer of them. With equal stage resistors codes 6 and 7 came out 25 to 40% wide and codes 1 and 2 about 25% narrow.

The div line now has a two-inverter input buffer, so lane a0 is driven like every other lane and the late arbiter no longer loads the div pin. The stage resistors are set one by one (0.6 um for stage 2 up to 1.4 um for stage 1), which leaves a systematic DNL of about 0.15 LSB at tt.
