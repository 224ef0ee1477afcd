# Fine array: vb column ends without an end cap

The Metal3 vb column in the centre column ended exactly at the centres of its first and last Via2, so the column had no end cap over those vias (M3.c1). The column now runs 0.2 um past both vias.
