# flow: incremental global route after timing repair reported congestion

The first flow run of the gated logic (/work/run/gating/flow1, tree buffers sg13g2_buf_2, buf_4 and buf_8, one buffer every 100 µm) stopped in global routing. Timing repair on the global-route parasitics inserted 412 buffers and resized 476 cells, against 274 and 299 in the run of the ungated logic (/work/run/flow0), and ended at -2.715 ns with 55 failing endpoints. The incremental route of the nets that detailed placement then moved ended with GRT-0116 (global routing finished with congestion), although its congestion table showed no overflow on any layer.

The failed database was written out and routed again from scratch in a fresh OpenROAD session with the flow's layer adjustments (/work/run/gating/diag). That route finished with no overflow and no error, at 53.7% of the derated Metal2 resources. A full route in the same session as the failed incremental one also ended with GRT-0116, so the error follows the session's state after the incremental route and not the placement.

The flow was not changed for this. The later runs of the same RTL family, with a different tree, routed without the error (section 3 of the note on the power of the routed logic in TRACK). The incremental route after timing repair is therefore known to fail on a routable block. If it recurs, the database can be checked by a fresh global route before anything else is changed.
