# DCO coarse switch oxide stress

The first coarse bank held the drains of an on switch at 0 V, with the gate at vdd. The tank carries a common mode at 2f0 of about 0.38 V peak-to-peak, which passes through the bank MIMs to both drains because the switch shorts only the differential voltage. The gate-to-drain voltage of the on switches reached 1.26 V at tt and would reach about 1.41 V at the fast corner (vdd 1.26 V), above the 1.32 V thin-oxide limit.

The fix biases the drains of an on switch at 0.15 V through a third rhigh from vdd to each bit's bias node, while an off switch stays near 0.5 V. The lower gate drive raised the on resistance, so every switch was widened by half (bit 0 now 16.5 um) to keep the on-state Q above 45 at the slow corner. The dco bench prints the worst terminal-pair voltage of the bank switches as tox_max_v.
