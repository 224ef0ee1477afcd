# tdc: time step of the fast sweep

With the largest time step raised from 5 ps to 10 ps the TDC sweep took about 40% less CPU time, but its step read 0.14 ps below the 5 ps sweep at tt, and 0.12 and 0.16 ps below the earlier bench at slow and fast. Single code edges moved by up to 0.8 ps. The measured lag at the pins also moved by about 1 ps against the requested source delay, by an amount that changed by 0.4 ps along the sweep, so a bisection that aimed at the middle of each bracket landed outside it and stalled.

The sweep now runs at 8 ps, where the step agrees with the 5 ps sweep within 0.05 ps at tt. Each bisection request is corrected by the lag error of the samples around it. The dither runs keep 5 ps and time the ref_clk edge by the centroid of its rise in a fixed window, because a threshold crossing read at 10 ps put up to 0.33 ps of error on one dither step, while the centroid at 5 ps agrees with a 2 ps run of the bench within 0.01 ps.
