// ==============================================================================
// pi_filter.sv: proportional-integral filter of the fine code
// ==============================================================================
// The phase error is formed from q, early, late and the dither that the TDC
// saw ahead of the falling edge that samples them, and the new code is formed
// from that register in the following cycle in the direct form
//   e     = q - 4 + DitherSign d/8, or -5 / +5 with a single flag
//   I[n]  = sat(I[n-1] + step + round(Ki e))
//   fine  = clamp(floor(64.5 + offset + Kp e + I[n]), 0, 127)
// so a code answers the sample taken one cycle before it, and the loop delay
// is 1.5 reference cycles. The controls come registered from the sequencer
// and apply to the sample registered at the edge before theirs.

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
    // Phase error
    // --------------------------------------------------------------------------

    logic [3:0]        ones;
    logic signed [6:0] dither_term;
    logic signed [6:0] error_next;

    always_comb begin
        ones = 4'd0;
        for (int bit_index = 0; bit_index < 8; bit_index++)
            ones = ones + {3'd0, q[bit_index]};
    end

    assign dither_term = (DitherSign > 0) ? $signed({4'd0, d_applied}) : -$signed({4'd0, d_applied});

    // Both flags together can only come from a faulty arbiter, so the count is
    // used then rather than guessing a side.
    always_comb begin
        case ({early, late})
            2'b10:   error_next = -7'sd40;
            2'b01:   error_next = 7'sd40;
            default: error_next = $signed({ones - 4'd4, 3'd0}) + dither_term;
        endcase
    end

    // --------------------------------------------------------------------------
    // Sample
    // --------------------------------------------------------------------------
    // The TDC word is valid early in the half cycle, so the error is formed
    // before the edge and only the arithmetic is left for the next cycle.

    logic signed [6:0] sample;
    logic              sample_flagged;

    always_ff @(negedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            sample         <= 7'sd0;
            sample_flagged <= 1'b0;
        end else begin
            sample         <= error_next;
            sample_flagged <= early | late;
        end
    end

    // --------------------------------------------------------------------------
    // Proportional and integral paths
    // --------------------------------------------------------------------------
    // Units of 2^-13 fine LSB. Kp e is in 2^-10 times 2^-3, Ki e in 2^-20 times
    // 2^-3, so the increment drops ten bits, rounded to nearest with half up.
    // Every other term is a whole number of integrator LSB, so the sums are
    // taken ten bits wider with the full increment and the half in them, and
    // the ten bits are dropped at the end. The rounding then costs no carry
    // chain of its own.

    localparam logic signed [22:0] IntegralMax = 23'sd524287;     //  64 - 2^-13
    localparam logic signed [22:0] IntegralMin = -23'sd524288;    // -64
    localparam logic signed [26:0] Centre      = 27'sd528384;     //  64.5, rounds to nearest
    localparam logic signed [26:0] CentreHigh  = 27'sd1052671;    //  Centre + IntegralMax
    localparam logic signed [26:0] CentreLow   = 27'sd4096;       //  Centre + IntegralMin
    localparam logic signed [26:0] CodeMax     = 27'sd1048575;    // 128 - 2^-13
    localparam logic signed [36:0] RoundHalf   = 37'(12'd512);    // half an integrator LSB

    logic signed [6:0]  error_proportional, error_integral;
    logic signed [24:0] proportional;      // signed 11.13
    logic signed [30:0] increment_full;    // signed 7.23
    logic signed [32:0] integral_wide;
    logic signed [22:0] integral_sum;
    logic               above_max, below_min;
    logic signed [19:0] integral_next;
    logic signed [26:0] offset_term;
    logic signed [36:0] code_wide;
    logic signed [26:0] code_free, code_high, code_low;

    assign error_proportional = proportional_off ? 7'sd0 : sample;
    assign error_integral     = hold ? 7'sd0 : sample;

    assign proportional   = 25'(error_proportional) * $signed({8'd0, kp});
    assign increment_full = 31'(error_integral) * $signed({7'd0, ki});
    assign integral_wide  = (33'(integral) <<< 10) + (33'(step) <<< 10) + 33'(increment_full) + 33'(RoundHalf);
    assign integral_sum   = 23'(integral_wide >>> 10);

    assign above_max = integral_sum > IntegralMax;
    assign below_min = integral_sum < IntegralMin;

    always_comb begin
        if (above_max)      integral_next = IntegralMax[19:0];
        else if (below_min) integral_next = IntegralMin[19:0];
        else                integral_next = integral_sum[19:0];
    end

    function automatic logic [6:0] clamp_code(input logic signed [26:0] sum);
        if (sum < 0)            return 7'd0;
        else if (sum > CodeMax) return 7'd127;
        else                    return sum[19:13];
    endfunction

    // The code is formed for the free integrator and for both of its limits
    // at once, and the saturation only selects among them.
    assign offset_term = {{6{offset[7]}}, offset, 13'd0};
    assign code_wide   = (37'(Centre) <<< 10) + (37'(offset_term) <<< 10) + (37'(proportional) <<< 10)
                       + (37'(integral) <<< 10) + (37'(step) <<< 10) + 37'(increment_full) + RoundHalf;
    assign code_free   = 27'(code_wide >>> 10);
    assign code_high   = CentreHigh + offset_term + 27'(proportional);
    assign code_low    = CentreLow + offset_term + 27'(proportional);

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
            error   <= sample;
            flagged <= sample_flagged;
            if (freeze) begin
                integral <= integral;
                fine     <= fine;
            end else if (load) begin
                integral <= preset;
                fine     <= clamp_code(Centre + 27'(preset) + offset_term);
            end else if (above_max) begin
                integral <= integral_next;
                fine     <= clamp_code(code_high);
            end else if (below_min) begin
                integral <= integral_next;
                fine     <= clamp_code(code_low);
            end else begin
                integral <= integral_next;
                fine     <= clamp_code(code_free);
            end
        end
    end

endmodule
