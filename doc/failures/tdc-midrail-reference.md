# tdc: arbiter against a mid-rail reference

A single-ended arbiter was tried next, comparing each div tap with vdd/2 from a resistor divider. The lv NMOS threshold is close to 0.5 V, so an input pair biased at 0.6 V carries about 24 uA, and the cascoded discharge of the StrongARM outputs took over 400 ps. Most decisions were still unresolved when the clock fell, and the SR latch kept its previous state, so every arbiter reported the same result over the whole sweep.

The arbiters now take full-swing complementary data (ak and bk), so the conducting input always has the full gate drive.
