# Regulator: start-up of the constant-gm bias cell

Three start-ups of the bias cell failed before the present one (schematic, tt, slow and fast, build/run/reg4/RB2 to RB5).

- The start-up device pulled nbp into nbn and was turned off by the cascode bias ncg. It stayed on for about 200 ns while ncg charged, pulled the bypassed bias gate 0.25 V past its level, every PMOS current source delivered about twice its current, and o2 lifted the driver: vdda jumped to 1.3 V before the loop had the reference.
- The start-up device pulled nbp to vss and was turned off through nbn, but xms2 (4/1 um) could not sink the 2 uA of xms1 at the cell's own nbn, so the start-up stayed on and the cell settled at about twice its current, with 0.49 mA of quiescent current.
- With a strong xms2 the cell started cleanly, but the bias still overshot for about 200 ns while the amplifier's outputs were undefined, and vdda still jumped to 0.87 V with no load.

Fix: xms1 delivers 0.3 uA, xms2 (20/1 um) takes it at well below the cell's nbn, and xmoh holds the driver off until the cascode bias ncg is up, so the loop takes over from zero. No start-up current flows once the cell runs.
