* bias noise: output current noise of ibias_dco at the DCO port voltage
* ==============================================================================
* bias_noise.sp: bias block with its DCO output held at the port voltage
* ==============================================================================
* The self-biased reference has a dead state, so the bench first ramps vdda
* in a transient and seeds the noise run with the node voltages it ends at.
* The sensor hb turns the output current into a voltage (1 V per A).

.param vport=0.9

* ------------------------------------------------------------------ supplies and enable
vvdda   vdda      0         dc {vreg} pwl(0 0 0.5u {vreg})
ven     en_source 0         dc {vdd} pwl(0 0 0.5u {vdd})
xren    en_source en        0 rppd w=4u l=0.8u

* ------------------------------------------------------------------ bias and sinks
xbias   en vref ibias_dco ibias_div1 ibias_div2 ibias_c2c ibias_out vdda 0 bias
vsense  ibias_dco hold      0
vhold   hold      0         dc {vport}
xsink1  ibias_div1 0 0      rppd w=1u l=30u
xsink2  ibias_div2 0 0      rppd w=1u l=30u
xsink3  ibias_c2c  0 0      rppd w=1u l=30u
xsink4  ibias_out  0 0      rppd w=1u l=30u

* ------------------------------------------------------------------ sensor
hb      wb        0         vsense 1
vnin    nin       0         dc 0 ac 1
rnin    nin       0         1 noisy=0

.options method=trap
