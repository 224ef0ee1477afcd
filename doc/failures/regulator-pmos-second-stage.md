# Regulator: NMOS input pair with a PMOS second stage

To refer every current source to vss, the amplifier was rebuilt with an NMOS input pair, a PMOS mirror load, a PMOS second stage and NMOS loads mirrored from a low-pass filtered bias. Its supply rejection was +7 to +8 dB at tt in both bands (schematic with an ideal reference, build/run/reg4/v5_tt).

The Miller capacitor ties the first-stage output o1 to o2, which is held to vss by the driver, so at the loop's frequencies o1 does not follow vin and the whole vin ripple appears across the gate and source of the PMOS second stage. This is the known weakness of a Miller amplifier whose second stage is referred to the noisy rail. The NMOS input pair also left the amplifier dead until the soft-started reference passed one threshold.

Fix: the PMOS input pair, NMOS mirror and NMOS second stage came back, so o1 and o2 are both held to vss, and the one current source on vin, the second stage's load, runs from the bypassed bias gate (regulator-bias-from-vin.md).
