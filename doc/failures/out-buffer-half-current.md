# out_buffer: half the current at the same swing a side

The out_buffer tail was cut from 4.0 to 2.0 mA (mirror 1:19) with the rppd loads doubled to 160 Ω, so the swing stayed at 0.32 V a side. The out_buffer testbench (schematic, 0.95 V peak differential tank) then gave 0.620 V pp differential at ss_bcs. With a pair of Nx = 1 it gave 0.636 V there, and 0.593 V with the tank at 0.7 V, the smallest DCO swing allowed.

Two causes add up. At the bcs resistor corner rppd is 10% low, so the settled swing there is 4 × (vdda − output common mode), about 0.57 V. The rest came from the tail node, which rippled at twice the clock and lifted the current of the conducting side. The testbench drove a purely differential tank, while the real tank carries a common-mode ripple of 0.11 to 0.16 V at 2f (dco bench at tt, slow and fast). That ripple cancels most of the tail ripple, so in the dco bench the 4.0 mA buffer gave about 0.67 V pp at tt against 0.782 V in the testbench. With the ripple added to the testbench, the 4.0 mA buffer gives 0.573 V at ss_bcs and the 160 Ω version 0.559 V.

The buffer now has loads of 200 Ω (rppd w = 1.6 µm, 0.39 V a side) and a pair of Nx = 1, which keeps the current density of the earlier pair and halves its capacitance. With the ripple it gives at least 0.671 V pp at a 0.95 V tank and 0.663 V at a 0.7 V tank, at every corner and crossing. Loads of 178 Ω gave 0.603 V at ss_bcs. A 1.6 mA buffer with 220 Ω loads gave 0.597 V there even without the ripple, because the output pole then limits the swing.
