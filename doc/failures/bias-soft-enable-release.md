# bias: kick at release with a weaker output pull-up

The outputs turn off as xmpx pulls g back to vdda with about 1 uA. To stretch the release, xmpx was lengthened from 20 um to 40 um and 80 um. The falling on node then coupled through the larger gate of xmpx into g, and every output rose by 10% (40 um) and 20% (80 um) for about 0.2 us before it fell. The load on vdda stepped up by 1 to 2 mA at the moment it was meant to fall.

Fix, first: xmpx stayed at 0.5/20 um, which releases the outputs over 0.3 to 0.9 us with no rise.

With the two-stage regulator that release took vdda to 2.68 V at tt, slow and fast in the load testbench (build/run/r19/<corner>/load_l20), above the 2.65 V limit. xmpx is now 0.5/60 um. The outputs then rise by about 3% for 0.2 us and fall over about 1.5 us, and vdda stays below 2.62 V at tt, slow and fast (build/run/r19/tt/load_rc and the regulator bench runs). The small rise costs less than the faster release.
