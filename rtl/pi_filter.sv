// ==============================================================================
// pi_filter.sv: proportional-integral filter of the fine code
// ==============================================================================
// q, early, late and the dither that the TDC saw are registered at the falling
// edge that samples them, and the new code is formed from those registers in
// the following cycle in the direct form
//   e     = q - 4 + DitherSign d/8, or -5 / +5 with a single flag
//   I[n]  = sat(I[n-1] + step + round(Ki e))
//   fine  = clamp(floor(64.5 + offset + Kp e + I[n]), 0, 127)
// so a code answers the sample taken one cycle before it, and the loop delay
// is 1.5 reference cycles. The controls come registered from the sequencer
// and apply to the sample registered at the same edge as they are.

module pi_filter
    import khuren_pkg::*;
(
    input  logic               ref_clk,
    input  logic               reset_n,
    input  logic [7:0]         q,
    input  logic               early,
    input  logic               late,
    input  logic [2:0]         d_applied,
    input  logic [16:0]        kp,                 // unsigned 7.10
    input  logic [23:0]        ki,                 // unsigned 4.20
    input  logic               hold,               // integrator frozen
    input  logic               freeze,             // code and integrator held
    input  logic               proportional_off,
    input  logic               load,
    input  logic signed [19:0] preset,             // signed 7.13, fine LSB
    input  logic signed [20:0] step,               // signed 8.13, fine LSB, one cycle
    input  logic signed [7:0]  offset,             // fine LSB
    output logic [6:0]         fine,
    output logic signed [6:0]  error,              // eighths of a TDC step
    output logic               flagged,
    output logic signed [19:0] integral            // signed 7.13, fine LSB
);

    // --------------------------------------------------------------------------
    // Sample
    // --------------------------------------------------------------------------

    logic [7:0] q_taken;
    logic       early_taken, late_taken;
    logic [2:0] d_taken;

    always_ff @(negedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            q_taken     <= 8'h0f;
            early_taken <= 1'b0;
            late_taken  <= 1'b0;
            d_taken     <= '0;
        end else begin
            q_taken     <= q;
            early_taken <= early;
            late_taken  <= late;
            d_taken     <= d_applied;
        end
    end

    // --------------------------------------------------------------------------
    // Phase error
    // --------------------------------------------------------------------------

    logic [3:0]        ones;
    logic signed [6:0] dither_term;
    logic signed [6:0] error_next;

    always_comb begin
        ones = 4'd0;
        for (int bit_index = 0; bit_index < 8; bit_index++)
            ones = ones + {3'd0, q_taken[bit_index]};
    end

    assign dither_term = (DitherSign > 0) ? $signed({4'd0, d_taken}) : -$signed({4'd0, d_taken});

    // Both flags together can only come from a faulty arbiter, so the count is
    // used then rather than guessing a side.
    always_comb begin
        case ({early_taken, late_taken})
            2'b10:   error_next = -7'sd40;
            2'b01:   error_next = 7'sd40;
            default: error_next = $signed({ones - 4'd4, 3'd0}) + dither_term;
        endcase
    end

    // --------------------------------------------------------------------------
    // Proportional and integral paths
    // --------------------------------------------------------------------------
    // Units of 2^-13 fine LSB. Kp e is in 2^-10 times 2^-3, Ki e in 2^-20 times
    // 2^-3, so the increment drops ten bits, rounded to nearest with half up.

    localparam logic signed [22:0] IntegralMax = 23'sd524287;     //  64 - 2^-13
    localparam logic signed [22:0] IntegralMin = -23'sd524288;    // -64
    localparam logic signed [26:0] Centre      = 27'sd528384;     //  64.5, rounds to nearest
    localparam logic signed [26:0] CodeMax     = 27'sd1048575;    // 128 - 2^-13
    localparam logic signed [30:0] RoundHalf   = 31'(12'd512);    // half an integrator LSB

    logic signed [24:0] proportional;      // signed 11.13
    logic signed [30:0] increment_full;    // signed 7.23
    logic signed [21:0] increment;         // signed 8.13
    logic signed [22:0] integral_sum;
    logic signed [19:0] integral_next;
    logic signed [26:0] offset_term;
    logic signed [26:0] code_sum;

    assign proportional   = proportional_off ? 25'sd0 : 25'(error_next) * $signed({8'd0, kp});
    assign increment_full = hold ? 31'sd0 : 31'(error_next) * $signed({7'd0, ki});
    assign increment      = 22'((increment_full + RoundHalf) >>> 10);
    assign integral_sum   = 23'(integral) + 23'(increment) + 23'(step);

    always_comb begin
        if (integral_sum > IntegralMax)      integral_next = IntegralMax[19:0];
        else if (integral_sum < IntegralMin) integral_next = IntegralMin[19:0];
        else                                 integral_next = integral_sum[19:0];
    end

    function automatic logic [6:0] clamp_code(input logic signed [26:0] sum);
        if (sum < 0)            return 7'd0;
        else if (sum > CodeMax) return 7'd127;
        else                    return sum[19:13];
    endfunction

    assign offset_term = {{6{offset[7]}}, offset, 13'd0};
    assign code_sum    = Centre + 27'(proportional) + 27'(integral_next) + offset_term;

    // --------------------------------------------------------------------------
    // State
    // --------------------------------------------------------------------------

    always_ff @(negedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            integral <= 20'sd0;
            fine     <= 7'd64;
            error    <= 7'sd0;
            flagged  <= 1'b0;
        end else begin
            error   <= error_next;
            flagged <= early_taken | late_taken;
            if (freeze) begin
                integral <= integral;
                fine     <= fine;
            end else if (load) begin
                integral <= preset;
                fine     <= clamp_code(Centre + 27'(preset) + offset_term);
            end else begin
                integral <= integral_next;
                fine     <= clamp_code(code_sum);
            end
        end
    end

endmodule
