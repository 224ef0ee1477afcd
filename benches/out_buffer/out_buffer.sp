* out_buffer testbench: 4 GHz swing into the spine, tank load, Vce
* ==============================================================================
* out_buffer.sp: swing, current and tank load of the clock buffer
* ==============================================================================
.include ../../circuits/out_buffer.sp
.options method=trap
.param freq=4g amplitude=0.475 ripple=0.15

* ------------------------------------------------------------------------------
* Supplies and tank drive
* ------------------------------------------------------------------------------
* The tank is a 4 GHz sine at vdda common mode behind 150 ohm per side. The
* bias block is stood in by an ideal 100 uA source.
* The common mode carries the tank's 2f ripple, 0.11 to 0.16 V at 92 to 126
* degrees in the DCO bench over codes and corners. Without it the buffer
* reads 0.05 to 0.1 V pp more swing than it gives beside the real tank.
vdda  vdda 0 {vreg}
vcm   tank_cm 0 sin({vreg} {ripple} {2*freq} 0 0 105)
vtp   tank_p tank_cm sin(0 {amplitude} {freq} 0 0 0)
vtn   tank_n tank_cm sin(0 {amplitude} {freq} 0 0 180)
xsp   tank_p drive_p 0 rppd w=2u l=1u
xsn   tank_n drive_n 0 rppd w=2u l=1u
vmp   drive_p inp 0
vmn   drive_n inn 0
xwp   inp 0 cparasitic c=3f
xwn   inn 0 cparasitic c=3f
ibias vdda ibias 100u

xbuf  inp inn outp outn ibias vdda 0 out_buffer

* ------------------------------------------------------------------------------
* Spine load
* ------------------------------------------------------------------------------
xlp   outp 0 cap_cmim w=10u l=10u
xln   outn 0 cap_cmim w=10u l=10u

.tran 5p 10n 0 5p

.control
run
let period = 1/4e9
let start  = 4n
let stop   = 10n

* ------------------------------------------------------------------------------
* Output swing and currents
* ------------------------------------------------------------------------------
let vdiff = v(outp) - v(outn)
meas tran diff_max max vdiff from=4n to=10n
meas tran diff_min min vdiff from=4n to=10n
meas tran i_vdda avg i(vdda) from=4n to=10n
meas tran v_port avg v(ibias) from=4n to=10n
meas tran cm_out avg v(outp) from=4n to=10n

* ------------------------------------------------------------------------------
* Tank load
* ------------------------------------------------------------------------------
* The fundamental of the pin voltage and current gives the admittance, whose
* imaginary part over omega is the capacitance the tank sees.
let omega = 2*pi*4e9
let vc = v(inp)*cos(omega*time)
let vs = v(inp)*sin(omega*time)
let ic = i(vmp)*cos(omega*time)
let is = i(vmp)*sin(omega*time)
meas tran vc_int integ vc from=4n to=10n
meas tran vs_int integ vs from=4n to=10n
meas tran ic_int integ ic from=4n to=10n
meas tran is_int integ is from=4n to=10n

* ------------------------------------------------------------------------------
* HBT Vce
* ------------------------------------------------------------------------------
let vce_q1 = v(outn) - v(xbuf.tail)
let vce_q2 = v(outp) - v(xbuf.tail)
let vds_tail = v(xbuf.tail)
meas tran vce_q1_dc avg vce_q1 from=4n to=10n
meas tran vce_q2_dc avg vce_q2 from=4n to=10n
meas tran vds_tail_dc avg vds_tail from=4n to=10n
meas tran vce_q1_peak max vce_q1 from=4n to=10n
meas tran vce_q2_peak max vce_q2 from=4n to=10n
let vbc_pair = v(xbuf.b1) - v(outn)
meas tran vbc_peak max vbc_pair from=4n to=10n

let swing_pp    = diff_max - diff_min
let supply_ma   = -i_vdda*1e3
let real_part   = (vc_int*ic_int + vs_int*is_int)/(vc_int^2 + vs_int^2)
let imag_part   = (vc_int*is_int - vs_int*ic_int)/(vc_int^2 + vs_int^2)
let load_ff     = -imag_part/omega*1e15
let vce_dc_max  = vce_q1_dc + (vce_q2_dc - vce_q1_dc)*(vce_q2_dc gt vce_q1_dc)
print swing_pp supply_ma v_port cm_out load_ff vce_q1_dc vce_q2_dc vce_dc_max vce_q1_peak vce_q2_peak vds_tail_dc vbc_peak
.endc
.end
