# flow: tree buffer lists on the gated logic

After the gating, about 120 sinks of the clock tree still see a running clock in TRACK, so the tree buffers were tried again on the RTL of /work/run/gating/flow4, with a buffer every 50 µm. The following table gives the three lists, each one flow run.

| Run | Tree buffers | Clock network (mW) | Power (mW) | Setup at slow (ns) | Hold at fast (ns) |
|---|---|---|---|---|---|
| /work/run/gating/flow4 | sg13g2_buf_2 and buf_4 | 0.69 | 12.01 | -1.706 | +0.034 |
| /work/run/gating/flow5 | sg13g2_buf_2, buf_4 and buf_8 | 1.23 | 12.49 | -1.914 | +0.034 |
| /work/run/gating/flow6 | sg13g2_buf_2 | 0.57 | 11.75 | -2.012 | -0.005 |

With sg13g2_buf_8 allowed, the tree took it for 583 of its 586 buffers, which costs 0.54 mW in the clock network and 0.2 ns of setup on the path from band into lookup_step, whose ends sit behind two different gates. With sg13g2_buf_2 alone, the longer subtrees behind the gates missed hold from count_product into the divider's quotient, and the filter's fine code missed its output budget by 2.012 ns. Neither list is kept, and the flow builds its tree of sg13g2_buf_2 and buf_4.
