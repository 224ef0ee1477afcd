* ==============================================================================
* div32.sp: behavioural divide-by-32 from the tank to div_clk
* ==============================================================================

.subckt div32_behavioural tank_p tank_n div_clk vdd vss
+ delay=150p count=0 edge=30p

* ------------------------------------------------------------------ count
* Counting is digital, but an adc_bridge only sees a crossing at the next time
* point. The rising div_clk edge is therefore taken from a smooth comparator
* inside a window that opens on the half cycle before the counted edge. The
* counters are slower than the inverter, so the window never glitches open
* on the edge before. The held level takes over 60 ps after the edge, when
* the comparator has settled, and the window closes 40 ps after that.
atank  [%vd(tank_p tank_n)] [clk] div_tank
adiv   clk held  div_count
awin   clk armed div_window
ainv   clk low   div_inv
aand   [armed low] window div_and

.model div_tank   adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
.model div_count  d_fdiv div_factor=32 high_cycles=16 i_count={count}
+                 rise_delay=60p fall_delay=3p
.model div_window d_fdiv div_factor=32 high_cycles=1 i_count={count + 1 - 32 * floor((count + 1) / 32)}
+                 rise_delay=3p fall_delay=3p
.model div_inv    d_inverter rise_delay=1p fall_delay=1p
.model div_and    d_and rise_delay=40p fall_delay=100p

* ------------------------------------------------------------------ edge
adac [held window] [hold gate] div_level
.model div_level dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall={edge}

bcmp  sharp vss v = 0.5 * (1 + tanh(v(tank_p,tank_n) / 0.3))
blev  level vss v = max(v(hold,vss), v(gate,vss) * v(sharp,vss))

* ------------------------------------------------------------------ delay
* An ideal line gives the fitted delay. Both ends are matched, so the far end
* carries half the level.
bsrc  near vss v = v(level,vss)
rsrc  near line 50
tdel  line vss far vss z0=50 td={delay}
rend  far vss 50
bout  div_clk vss v = v(vdd,vss) * min(max(2 * v(far,vss), 0), 1)

.ends div32_behavioural
