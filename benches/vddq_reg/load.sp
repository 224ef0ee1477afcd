* ==============================================================================
* load.sp: vddq under the reference-rate bursts and a 1 mA load step
* ==============================================================================
* The timing cells are a 0.3 mA base and a 3 mA, 0.4 ns burst at each
* 125 MHz reference edge, about 1.1 pC about their mean of 0.45 mA, as the
* loop deck's vdd current shows. The step adds 1 mA with 10 ns edges.

vvdda   vdda    0       {vreg}
vvref   vref    0       1.2
xq      vdda vref vddq vddq 0 vddq_reg
ibase   vddq    0       0.3m
iburst  vddq    0       pulse(0 3m 1n 0.1n 0.1n 0.3n 8n)
istep   vddq    0       pulse(0 1m 3u 10n 10n 3u 12u)

.options method=trap
.tran 50p 9u 0 50p

.control
set wr_singlescale
set wr_vecnames
run
wrdata load.txt v(vddq)
.endc
.end
