// ==============================================================================
// clock_gate.sv: enable gate of a falling-edge clock
// ==============================================================================

module clock_gate (
    input  logic clock,
    input  logic enable,
    output logic gated
);

    // The latch of sg13g2_lgcp_1 takes the enable while its clock is low, so
    // the cell gates the inverted clock. The enable then has the whole cycle
    // up to the falling edge it passes, as a register enable has.
`ifdef SYNTHESIS
    logic inverted, gated_inverted;

    assign inverted = !clock;

    sg13g2_lgcp_1 gate (
        .CLK  (inverted),
        .GATE (enable),
        .GCLK (gated_inverted)
    );

    assign gated = !gated_inverted;
`else
    // The model keeps the name of the cell's output net, so the power step
    // takes the gated clock's activity from the dump.
    logic enable_latched, gated_inverted;

    always_latch begin
        if (clock) enable_latched = enable;
    end

    assign gated_inverted = !clock && enable_latched;
    assign gated          = !gated_inverted;
`endif

endmodule
