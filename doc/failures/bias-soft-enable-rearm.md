# bias: soft-enable bypass without a fast reset

The first version of the xrg bypass reset its delay node late only through xrd (1 Mohm into 0.85 pF). Two faults followed from it.

After a short off time late was still low, so xmby was already on when en rose again and the outputs switched on at once, as without a soft enable. At turn-off xmby still tied g to x until late had risen, which delayed the release by up to 1.7 us at slow.

Fix: xmpl pulls late to vdda as soon as en falls, within about 10 ns. A restart is then soft after any off time, and the release starts at the en edge. With en high while vdda ramps up, late starts low and the block starts as fast as before.
