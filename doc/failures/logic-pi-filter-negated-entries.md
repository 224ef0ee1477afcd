# logic: inverted table entries switched every upper bit of the filter's sums

Two forms of the PI filter without multipliers took the upper table entry as the magnitude of e >>> 3, inverted it for a negative error and added the missing one at bit 3. The first added the entries into four separate sums, the second shared one carry-save integrator tree with the free code. In TRACK the error moves between -8 and +7 eighths, so its sign changes in about every other cycle. Each change inverts the upper entry and every sign-extension bit above it, up to bit 30 of the integrator sum, and OpenSTA propagates that activity through every carry-save row and adder above the entry's width. The flow's synthesis of the filter alone gave 4.82 and 4.31 mW of combinational power at typical with TRACK activity, against 7.40 mW with the multipliers (/work/run/filter/quick, synA2 and synB1 against base0).

Fix: the error is taken as e + 40, a row 0..10 and a column 0..7, so that Kp e = 8 Kp row + Kp column - 40 Kp and every switching term is positive. -40 Kp is a constant in TRACK. Decoding the row from the registered error gave 3.79 mW (synB2). Registering e + 40 itself gave 2.52 mW (synB3), because the row then moves between 4 and 5 in TRACK and only its lowest bit switches, which the dump shows to OpenSTA.
