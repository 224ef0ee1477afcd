# flow: the routed logic draws 28.7 mW against 2.4 mW

The routed logic of the present RTL (12,623 cells, 925 flops, setup missed by 6.8 ns at slow) draws 28.7 mW at the typical Liberty corner (1.2 V, 25 °C), where the specification allows 2.4 mW. The figure is OpenSTA's, on the routed netlist with its extracted parasitics, with the activity of 2,000 TRACK cycles after the logic bench's tt cold start (seed 1). It comes from the flow bench's power step in build/run/helper_flow. The dump annotates every port and 920 of the 925 flops, which together drive 9% of the data nets. The other data nets take the densities that OpenSTA propagates through the cells.

The power splits as shown in the following table. The last column repeats the run with every data net held still, so it holds only what the clocks draw.

| Group | Internal (mW) | Switching (mW) | Total (mW) | No data activity (mW) |
|---|---|---|---|---|
| Clock network | 4.86 | 2.57 | 7.42 | 7.42 |
| Flops | 6.94 | 0.04 | 6.98 | 5.89 |
| Combinational | 6.64 | 7.63 | 14.27 | 0.00 |
| Total | 18.44 | 10.24 | 28.68 | 13.32 |

The clocks alone draw 13.3 mW, so the miss does not depend on the propagated densities, which assume independent input switching and make the combinational part an estimate. Every flop on a falling edge (906 of 925) gets its own sg13g2_inv_1 from the flow's clock-inverter repair. The tree drives them through 224 sg13g2_buf_16, and each flop's clock pin draws about 50 fJ a cycle. In TRACK 754 of the 923 named flops hold their value, because the calibration datapath, the gain divider and the configuration registers are idle.

The candidates were clock gates (sg13g2_lgcp_1) on the registers that are idle in TRACK, a single inversion of ref_clk at the root of the tree, and smaller tree buffers. All three are now in place, and 124 of 1,608 flops still see a clock in TRACK. The routed logic then draws 12.01 mW (/work/run/gating/flow4), still above the 2.4 mW of the specification, and 9.4 mW of that lies in the combinational cones of the filter. The runs are described in the note on the power of the routed logic in TRACK.
