# logic: gain scale from one crossing per offset too coarse

NORM first held each fine-code offset for one crossing of six TDC codes and took s = 4 N8 N16 / (3 (N8 - N16)) from the two crossing times. On a reference-rate stand-in of the plant at tt the spread of s over twenty cold starts was 11% (one sigma), and 12% at slow.

Each crossing is counted as the number of samples inside the six codes, and the subtractive dither blurs each end of that band by one TDC step, so a count of 35 at 8 LSB is good to 1.4 cycles and a count of 17 at 16 LSB to 1.0. The difference N8 - N16 then doubles the relative error of N16 in s.

NORM now averages three crossings at 8 LSB and eight at 16 LSB. The preset passes between them cross the same six codes the other way at 16 LSB, toward the nearer rail, and r16 + r-16 = 32 g cancels the residual frequency error of the frozen code just as the difference does. When that reverse offset cannot clip (lock code 16 to 111), s is taken from the two 16 LSB rates, otherwise from the difference. On the same stand-in the spread of s is now 1.6% at tt, 1.5% at slow and 1.8% at fast, and NORM lasts 4.1 µs at fast, 6.2 µs at tt and 9.4 µs at slow, against 3 µs in the lock budget. Lock still comes 38 to 64 µs after enable. HOPCAL averages two crossings, and the band step B then lands within 1.3 LSB of the plant at tt.
