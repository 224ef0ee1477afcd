# flow: setup missed at slow in the first routed run

The first routed run of the logic (24,500 cells, no routing or rule violations) missed setup at the slow corner by 2.50 ns, with 95 failing endpoints, and met hold at the fast corner by 0.076 ns. The worst paths, all with a 5% derate and the port budgets at the mean clock arrival, are listed in the following table.

| Group | Endpoints | Worst slack (ns) | Path |
|---|---|---|---|
| PI filter | 66 | -2.50 | q[4] and the sequencer's filter controls into the fine code |
| reg_rdata | 11 | -1.30 | bypass_norm through the scale select and the scale bits' fanout into the filter, then the read multiplexer |
| Sequencer | 16 | -0.23 | filter error into integral_sum |
| fine, div_rst_n | 2 | -0.25 | output budget of 1.5 ns after the falling edge |

The filter's own arithmetic takes about 6.5 ns of the 8 ns period, so the filter must be made faster. The read-back of the gain scale shares its nets with the filter's gain inputs and reaches the read multiplexer at the far end of their buffer tree. The sequencer's filter controls are decoded from the state in about 3 ns before they enter the filter. These are not fixed yet.
