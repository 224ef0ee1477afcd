# model: linearity pair of the ISF kicks at two phases

The model bench checks that its ISF kicks are small: the second of each pair carries twice the charge of the first, and the step it leaves must be 1.9 to 2.1 times the first. After the out_buffer's pair and loads changed, the bench stopped at slow with a ratio of 1.898 (clean-clone sign-off run of 93ac789), while tt and fast read 2.000 and 2.065.

## Cause

The kicks of a pair lie 12 cycles of the fitted band frequency apart. At slow the fit gave 4.0015 GHz against 4.0027 GHz in the reference run, so the two kicks met the oscillator 0.004 cycle apart (phases 0.570 and 0.574). Both pairs fell where the ISF is small and steep, and the single-kick ISF fitted over the cycle itself falls by 5.5% between those two phases (1.484 against 1.402 mrad for 10 fC). The ratio therefore measured the slope of the ISF, not a departure from linearity.

## Fix

Each step of the pair is now taken relative to the single-kick ISF at its own measured phase (`kick_linearity` in khuren/benches/model.py). On the runs of 93ac789 the ratio reads 2.009, 2.025 and 2.041 at slow, tt and fast, and the limits of 1.9 and 2.1 stay as they were. The tests put a double kick 0.004 cycle late on the steep side of a sine ISF, which the uncorrected ratio fails and the corrected one reads as 2.
