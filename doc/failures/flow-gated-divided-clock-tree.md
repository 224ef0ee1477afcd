# flow: gated div_clk counter and a small gate without a clock tree

The second flow run of the gated logic (/work/run/gating/flow2) routed with no route or antenna violation, but left two fanout violations at each corner. The falling-edge Gray counter had its own gate, which took div_clk through an inverter. Clock tree synthesis followed div_clk to the gates on it and to its registers, but not through the inverter to the gate behind it, so the gate drove its 19 flops directly (fanout 19 against the limit of 8). The gate of the frequency count's synchronisers (61 flops spread over 180 µm) got an H-tree whose short levels had no buffer, so its root buffer drove 16 buffers.

Both counters now share one gate on div_clk. The cell passes whole div_clk pulses, the rising counter takes their leading edges and the falling counter their trailing edges, so the inverter sits after the gate, where the tree builder treats it as a clock net of its own, as it did for the ungated counter. The tree is built with a buffer every 50 µm in place of every 100 µm (CTS_BUF_DISTANCE), which buffers every level of a small H-tree. On the placement of the shared counter gate (/work/run/gating/cts3), clock tree synthesis left the root fanout of 16 with a buffer every 100 µm and no fanout violation with one every 50 µm (/work/run/gating/ctsx_CTS_BUF_DISTANCE_50), for 38 more tree buffers in all. A sink diameter of 80 or 100 µm in place of 50 µm left the violation. The runs from /work/run/gating/flow3 on met every limit.
