# tdc: arbiter aperture mismatch

With 1 um input devices and minimum-length cross-coupled NMOS, the first four mismatch samples already reached a DNL of 0.37 LSB, with an rms DNL of about 0.17 LSB that would pass 0.5 LSB somewhere in twenty samples. A single-arbiter bench with mismatch enabled one device group at a time showed that the cross-coupled NMOS set 1.2 ps of the 1.5 ps rms spread of the decision point. Their length mismatch (2 nm on 130 nm) does not shrink with width, which is why wider devices did not help.

The cross-coupled pair is now 2/0.26 um and the input pair 2/0.13 um, which brings the spread of one arbiter to about 0.9 ps rms. The 20-sample run at tt then gives a worst DNL of 0.37 LSB.
