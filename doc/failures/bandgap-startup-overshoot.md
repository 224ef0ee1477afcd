# Bandgap: start-up beyond 2 µs at slow

vref settles within 1% 2.80 µs after en at slow and 2.14 µs at slow_cold, into 100 pF (schematic, build/run/bandgap/slow and slow_cold). tt takes 1.94 µs and fast 1.46 µs. The limit is 2 µs.

The follower charges the 110 pF behind the 2 kΩ output resistor with up to 400 µA. Its gate-source voltage rises with that current, so x runs well above its final level before the core takes control. When vref catches up, vout overshoots by 5 to 7% and can only fall through the 92 kΩ divider, because the follower sources current and does not sink it. The small transconductance of the core slews x back slowly.

A lighter start-up kick released later and made the overshoot larger. The fix needs an output stage that can sink current, or a start-up that limits the follower current while vref charges.

## Outcome

The present bandgap drives vref through a follower and an rppd divider with 6 uA of bias, with no output resistor, and its only load is the regulator's soft-start filter. vref is within 1% of its final value 0.45 to 0.93 us after en at every corner and crossing (schematic, regulator bench, build/run/r19).
