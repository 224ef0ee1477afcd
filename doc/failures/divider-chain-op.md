# divider: chain bench without an operating point

The first chain bench stopped at the transient operating point ("Transient op failed, timestep too small"). The divider outputs are balanced at DC, so cml2cmos holds clk_1g near mid-rail, and every TSPC stage of tspc_div8 is then half on inside a loop with an odd number of inversions. The stage-3 outputs of the flops also float whenever clk is low, so the node voltages are set only by leakage.

The bench now starts from .ic values that hold clk_1g at 0, the divider outputs off balance and the counter in state 0000, which gives a defined operating point. The closed-loop deck has the same need and is covered by the .ic lines of divider_ic.py.
