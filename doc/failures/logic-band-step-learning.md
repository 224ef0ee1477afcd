# Logic: the learned band step took a change that had not settled

In the first version of the per-boundary table, each entry took the integrator's change a fixed 64 cycles after its hop. After a first hop across a light carry the phase stays outside the TDC's range for longer than that, with a flag each cycle, and the integrator moves only by the flag's fixed error in that time. The entry then took a change well short of the carry's step, and the next hop across the same carry missed again (logic bench, carry hop cases at tt, in development runs whose figures were not kept).

Fix: every flag restarts the count of 64 cycles, and the entry is written only when the count runs out while the recentre counter shows a quiet loop. An entry is accepted from 16 to 127 LSB, and one outside that range leaves the old entry. The learned hops now stay within 1.65 TDC steps at every corner of the carry hop cases.
