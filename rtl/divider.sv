// ==============================================================================
// divider.sv: serial unsigned divider for the calibration results
// ==============================================================================

module divider #(
    parameter int Width        = 36,
    parameter int DivisorWidth = 16
) (
    input  logic                    ref_clk,
    input  logic                    reset_n,
    input  logic                    start,
    input  logic [Width-1:0]        dividend,
    input  logic [DivisorWidth-1:0] divisor,        // taken at start
    output logic                    busy,
    output logic [Width-1:0]        quotient,
    output logic [Width-1:0]        quotient_next   // after this cycle, start aside
);

    localparam int CountWidth = $clog2(Width + 1);

    logic [DivisorWidth-1:0] divisor_taken;
    logic [DivisorWidth-1:0] remainder;
    logic [DivisorWidth:0]   trial;
    logic                    fits;
    logic [CountWidth-1:0]   remaining;

    assign trial         = {remainder, quotient[Width-1]};
    assign fits          = trial >= {1'b0, divisor_taken};
    assign quotient_next = busy ? {quotient[Width-2:0], fits} : quotient;

    // Divider clock gate
    // The registers change only at a start and while a division runs, so
    // the gate passes exactly those edges and the registers need no enable.
    logic divide_active;
    logic divide_clock;

    assign divide_active = start || busy;

    clock_gate divide_gate (
        .clock  (ref_clk),
        .enable (divide_active),
        .gated  (divide_clock)
    );

    // One quotient bit a cycle, restoring
    always_ff @(negedge divide_clock or negedge reset_n) begin
        if (!reset_n) begin
            divisor_taken <= '0;
            remainder     <= '0;
            quotient      <= '0;
            remaining     <= '0;
            busy          <= 1'b0;
        end else if (start) begin
            divisor_taken <= divisor;
            remainder     <= '0;
            quotient      <= dividend;
            remaining     <= CountWidth'(Width);
            busy          <= 1'b1;
        end else begin
            if (fits) remainder <= DivisorWidth'(trial - {1'b0, divisor_taken});
            else      remainder <= trial[DivisorWidth-1:0];
            quotient  <= quotient_next;
            remaining <= remaining - 1'b1;
            busy      <= (remaining != 1);
        end
    end

endmodule
