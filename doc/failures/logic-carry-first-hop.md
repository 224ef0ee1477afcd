# Logic: the first hop across a carry misses the phase by up to 80 TDC steps

The carry hop cases of the logic bench (run build/run/lead/logic, band tables from the dco bench at tt, slow, fast and ff_wcs with the banks extracted) lock two bands above a carry and ramp the temperature so that the part hops across the carry three times. The first hop takes the step that HOPCAL measured at an ordinary boundary, and the phase then left its settled value by 27, 80 and 9 TDC steps at the carries 15-16, 31-32 and 47-48 at tt (19 to 80 at the other corners), with flags and lost_lock. The two hops that follow take the learned entry and stay within 0.76 to 1.65 TDC steps.

Cause: the extracted coarse bank's carries are light, not heavy as the schematic bank's were. At tt the step 31-32 is 50.6 fine LSB and 15-16 is 59.4, against a median step of 79.8. Each bit's switch and wiring add a fixed capacitance, so the low bits weigh relatively more than their share of the MIM, and the sum of the lower bits comes close to the next bit. A hop that misses by 29 LSB moves the DCO by about 4 MHz, which takes the phase beyond the TDC's range until the integrator catches up.

No logic can know a carry's step before the part has crossed it, because the loop can't lock two bits away from its band. The fix belongs to the bank: the bit MIMs sized from the extracted weights, so that every carry lies within the fine span's margin of the HOPCAL step. Until then the first-hop checks are listed misses under coarse_carry_first_hop.
