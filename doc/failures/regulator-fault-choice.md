# Regulator: a fault the bench could not measure

The first planted fault tied the bypass capacitor of the amplifier's PMOS bias gate to vss instead of vin. It moved the supply rejection to about -2.5 dB at slow, but at tt and fast the start-up then made pgood rise twice and fall once, and the regulator bench stopped on that check before it printed the rejection. Sign-off counts a fault as caught only when a row goes from pass to fail with a value, so the fault run in the sign-off of a clean clone failed.

Fix: the fault now ties the gate of the reference filter's bypass switch to vin, so the filter never engages. The start-up is unchanged and the rejection from 100 kHz to 2 MHz reads -35.0, -32.5 and -34.6 dB at tt, slow and fast (schematic, runs in /tmp/fx_F6 outside the project). The chatter also shows that pgood has no hysteresis, which stands in signoff/pending.
