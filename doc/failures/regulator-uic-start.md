# Regulator: start-up deck begun with every node at 0 and vin up

The start-up deck started with uic, every node at 0 and vin already at its corner value. The pass gate then started at 0 V, so the pass device was fully on at t = 0 and vdda reached 0.9 to 1.1 V before en rose, and later up to 3.2 V at tt, slow and fast (schematic with an ideal reference, build/run/reg4/v10_<corner>). Holding the pass gate and the bias gate at vin with .ic lines gave a gate at -10 V after 0.1 ns, because the initial charges of the MOS capacitances did not agree with the held nodes. An operating point with en low instead needed gmin stepping, because the npn13G2 of the bandgap do not converge by Newton with every junction at zero bias (bandgap-off-state-operating-point.md).

Fix: the start-up, bandgap and load decks begin with every node at 0 and vin at 0, ramp vin up over 1 us with en low, as at power-up, and raise en at 2 us. The benches that seed from the start-up run (dco, spur, model and loop) begin their regulator runs the same way.
