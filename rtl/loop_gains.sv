// ==============================================================================
// loop_gains.sv: the filter gains Kp = alpha s and Ki = rho s
// ==============================================================================
// The gains change only after NORM and after a register write, so both
// products are formed by one shift-and-add pass over the 16 bits of s, a bit
// a cycle, and not in every cycle. A pass starts whenever alpha, rho or s
// differs from the operands of the last pass, and the new gains are taken
// together when it ends, 17 cycles after the change. A change during a pass
// starts another pass at its end.

module loop_gains (
    input  logic        ref_clk,
    input  logic        reset_n,
    input  logic [15:0] alpha,              // unsigned 0.16
    input  logic [15:0] rho,                // unsigned 0.16
    input  logic [15:0] scale,              // unsigned 8.8
    input  logic        gain_override,
    input  logic [16:0] kp_override,        // unsigned 7.10
    input  logic [23:0] ki_override,        // unsigned 4.20
    output logic [16:0] kp,                 // unsigned 7.10
    output logic [23:0] ki                  // unsigned 4.20
);

    localparam logic [16:0] KpMax = 17'h1ffff;  // 128 - 2^-10
    localparam logic [23:0] KiMax = 24'hffffff; // 16 - 2^-20

    logic [15:0] alpha_used, rho_used, scale_used;
    logic [15:0] scale_bits;                // bits of s still to add, lowest first
    logic [15:0] kp_high, ki_high;          // upper halves of alpha s and rho s
    logic [1:0]  kp_low;                    // bits 15:14 of alpha s
    logic [11:0] ki_low;                    // bits 15:4 of rho s
    logic [4:0]  steps_left;
    logic        changed, busy;
    logic [16:0] kp_upper, ki_upper;
    logic [16:0] kp_formed;
    logic [23:0] ki_formed;

    assign changed = {alpha, rho, scale} != {alpha_used, rho_used, scale_used};
    assign busy    = steps_left != 5'd0;

    // P <- (P + b 2^16 A) / 2 over the bits b of s leaves P = A s after 16
    // steps. Only the low bits that the gains use are kept as they shift out.
    assign kp_upper = {1'b0, kp_high} + (scale_bits[0] ? {1'b0, alpha_used} : 17'd0);
    assign ki_upper = {1'b0, ki_high} + (scale_bits[0] ? {1'b0, rho_used} : 17'd0);

    // Kp is alpha s / 2^14 in 7.10, Ki is rho s / 2^4 in 4.20, both saturating.
    assign kp_formed = kp_high[15] ? KpMax : {kp_high[14:0], kp_low};
    assign ki_formed = (|ki_high[15:12]) ? KiMax : {ki_high[11:0], ki_low};

    // The gains are loaded only in the first idle cycle after a pass or an
    // override, when stale, because they equal the formed products from then
    // on. Between passes nothing in here changes, so the clock is gated off.
    logic stale;
    logic active;
    logic gains_clock;

    assign active = busy || changed || gain_override || stale;

    clock_gate gains_gate (
        .clock  (ref_clk),
        .enable (active),
        .gated  (gains_clock)
    );

    always_ff @(negedge gains_clock or negedge reset_n) begin
        if (!reset_n) begin
            alpha_used <= '0;
            rho_used   <= '0;
            scale_used <= '0;
            scale_bits <= '0;
            kp_high    <= '0;
            ki_high    <= '0;
            kp_low     <= '0;
            ki_low     <= '0;
            steps_left <= '0;
            stale      <= 1'b0;
            kp         <= '0;
            ki         <= '0;
        end else begin
            if (busy) begin
                kp_high    <= kp_upper[16:1];
                ki_high    <= ki_upper[16:1];
                kp_low     <= {kp_upper[0], kp_low[1]};
                ki_low     <= {ki_upper[0], ki_low[11:1]};
                scale_bits <= scale_bits >> 1;
                steps_left <= steps_left - 5'd1;
            end else if (changed) begin
                alpha_used <= alpha;
                rho_used   <= rho;
                scale_used <= scale;
                scale_bits <= scale;
                kp_high    <= '0;
                ki_high    <= '0;
                steps_left <= 5'd16;
            end

            // The products are whole from the cycle after the last step on.
            stale <= gain_override || busy || changed;
            if (gain_override) begin
                kp <= kp_override;
                ki <= ki_override;
            end else if (!busy && !changed) begin
                kp <= kp_formed;
                ki <= ki_formed;
            end
        end
    end

endmodule
