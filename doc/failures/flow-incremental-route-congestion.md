# flow: incremental global route after timing repair reported congestion

The first flow run of the gated logic (/work/run/gating/flow1, tree buffers sg13g2_buf_2, buf_4 and buf_8, one buffer every 100 µm) stopped in global routing. Timing repair on the global-route parasitics inserted 412 buffers and resized 476 cells, against 274 and 299 in the run of the ungated logic (/work/run/flow0), and ended at -2.715 ns with 55 failing endpoints. The incremental route of the nets that detailed placement then moved ended with GRT-0116 (global routing finished with congestion), although its congestion table showed no overflow on any layer.

The failed database was written out and routed again from scratch in a fresh OpenROAD session with the flow's layer adjustments (/work/run/gating/diag). That route finished with no overflow and no error, at 53.7% of the derated Metal2 resources. A full route in the same session as the failed incremental one also ended with GRT-0116, so the error follows the session's state after the incremental route and not the placement.

The later runs of the gated logic, with a different tree, routed without the error (section 3 of the note on the power of the routed logic in TRACK), so the flow was not changed at first. The first build of the gated logic with the filter of gain tables (build/flow of 13cea4a) stopped in the same way. Timing repair there inserted 552 buffers and 10 hold buffers, and the incremental route that followed ended with GRT-0116.

Two fixes were tried on that block's 4_cts.odb, each rerunning only the global-route step.

1. The incremental ends were given -allow_congestion. The route then went on with a warning, but the antenna repair that follows left no global routes to estimate from (EST-0005), so the step stopped there.
2. Each incremental route of the stock script was replaced by a full route after the same repair and placement (/work/run/grt/D). Every full route finished with no overflow on any layer, at 22.5% of the derated resources, and the step wrote 5_1_grt.odb. Keeping the incremental end with -allow_congestion and adding a full route after it gave the same result (/work/run/grt/A).

The flow now takes the second form (flow/pre_global_route.tcl). A full route of this block takes about a second, and it fails on any real overflow, because it is not given -allow_congestion.
