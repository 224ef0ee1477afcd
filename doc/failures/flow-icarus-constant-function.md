# flow: constant function evaluated to zero in Icarus

The sequencer's preset thresholds were first found by a constant function that called another function returning an 18-bit signed target. Icarus gave 0 for every threshold without a warning, so the logic bench would have run with every fine preset at the low clamp. The function now computes the target in whole-integer arithmetic inside its own loop, and Icarus gives the thresholds 4104, 4089, 4088 and 4105, the values of the original formula evaluated over every window count.
