// ==============================================================================
// activity_bench.sv: logic testbench with a switching-activity dump
// ==============================================================================
`timescale 1ps/1ps

module activity_bench;

    khuren_bench bench ();

    // --------------------------------------------------------------------------
    // Dump window, written by the harness
    // --------------------------------------------------------------------------
    // The dump starts on the rising edge of window and is never switched off,
    // because $dumpoff writes every variable as x and a reader counts those
    // as transitions. The falling edge of window stamps the end time, and the
    // harness stops the simulation there.

    logic window = 1'b0;

    initial $dumpfile("activity.vcd");

    always @(posedge window) $dumpvars(0, bench.dut, window);

endmodule
