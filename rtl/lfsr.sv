// ==============================================================================
// lfsr.sv: dither sequence, Fibonacci x^15 + x^14 + 1
// ==============================================================================

module lfsr
    import khuren_pkg::*;
(
    input  logic                 ref_clk,
    input  logic                 reset_n,
    input  logic                 enable,
    input  logic                 load,
    input  logic [LfsrWidth-1:0] seed,
    output logic [LfsrWidth-1:0] state,
    output logic [2:0]           d
);

    logic [LfsrWidth-1:0] next;

    // A zero seed would lock the register at zero, so the default seed is
    // taken instead.
    always_comb begin
        if (load)        next = (seed == '0) ? LfsrSeed : seed;
        else if (enable) next = {state[LfsrWidth-2:0], state[LfsrWidth-1] ^ state[LfsrWidth-2]};
        else             next = state;
    end

    always_ff @(negedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= LfsrSeed;
            d     <= 3'd0;
        end else begin
            state <= next;
            d     <= enable ? next[2:0] : 3'd0;
        end
    end

endmodule
