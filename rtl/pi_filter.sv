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
//
// The sample is held as e + 40 eighths, a row 0..10 and a column 0..7, so
// Kp e = 8 Kp row + Kp column - 40 Kp, and the same for Ki. Each product is
// then two entries of a table of gain multiples, which hold still in TRACK,
// and every switching term is positive, so no sign extension follows e.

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
    logic [6:0]        sample_next;        // e + 40, eighths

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
            2'b10:   sample_next = 7'd0;
            2'b01:   sample_next = 7'd80;
            default: sample_next = {ones + 4'd1, 3'd0} + dither_term;
        endcase
    end

    // --------------------------------------------------------------------------
    // Sample
    // --------------------------------------------------------------------------
    // The TDC word is valid early in the half cycle, so the error is formed
    // before the edge and only the arithmetic is left for the next cycle.

    logic [6:0] sample;                    // e + 40, eighths
    logic       sample_flagged;

    always_ff @(negedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            sample         <= 7'd40;
            sample_flagged <= 1'b0;
        end else begin
            sample         <= sample_next;
            sample_flagged <= early | late;
        end
    end

    // --------------------------------------------------------------------------
    // Gain multiples
    // --------------------------------------------------------------------------
    // kp and ki change only after NORM or a register write, so these adders
    // hold still in TRACK.

    logic [20:0]       kp_three, kp_five, kp_seven, kp_nine;
    logic [27:0]       ki_three, ki_five, ki_seven, ki_nine;
    logic [10:0][20:0] kp_multiples;       // 0 to 10 Kp
    logic [10:0][27:0] ki_multiples;       // 0 to 10 Ki

    assign kp_three = 21'(kp) + 21'({kp, 1'b0});
    assign kp_five  = 21'(kp) + 21'({kp, 2'b0});
    assign kp_seven = 21'({kp, 3'b0}) - 21'(kp);
    assign kp_nine  = 21'(kp) + 21'({kp, 3'b0});
    assign ki_three = 28'(ki) + 28'({ki, 1'b0});
    assign ki_five  = 28'(ki) + 28'({ki, 2'b0});
    assign ki_seven = 28'({ki, 3'b0}) - 28'(ki);
    assign ki_nine  = 28'(ki) + 28'({ki, 3'b0});

    assign kp_multiples = {kp_five << 1, kp_nine, 21'(kp) << 3, kp_seven, kp_three << 1, kp_five,
                           21'(kp) << 2, kp_three, 21'(kp) << 1, 21'(kp), 21'd0};
    assign ki_multiples = {ki_five << 1, ki_nine, 28'(ki) << 3, ki_seven, ki_three << 1, ki_five,
                           28'(ki) << 2, ki_three, 28'(ki) << 1, 28'(ki), 28'd0};

    // --------------------------------------------------------------------------
    // Table selects
    // --------------------------------------------------------------------------
    // An error of zero is row 5 and column 0, which is how hold and
    // proportional_off take a product out.

    logic [3:0] proportional_row, integral_row;
    logic [2:0] proportional_column, integral_column;

    assign proportional_row    = proportional_off ? 4'd5 : sample[6:3];
    assign proportional_column = proportional_off ? 3'd0 : sample[2:0];
    assign integral_row        = hold ? 4'd5 : sample[6:3];
    assign integral_column     = hold ? 3'd0 : sample[2:0];

    // --------------------------------------------------------------------------
    // Proportional code
    // --------------------------------------------------------------------------
    // 64.5 + offset + Kp e in 2^-13 fine LSB, which fits 24 bits, so the carry-save
    // pair is kept to 24 bits and added modulo 2^24.

    localparam logic signed [23:0] Centre = 24'sd528384;          // 64.5, rounds to nearest

    logic [23:0]        proportional_base, proportional_high, proportional_low;
    logic [23:0]        proportional_sum, proportional_carry;
    logic signed [23:0] proportional_code;

    assign proportional_base  = Centre + 24'({{5{offset[7]}}, offset, 13'd0}) - 24'({kp_five, 3'd0});
    assign proportional_high  = 24'({kp_multiples[proportional_row], 3'd0});
    assign proportional_low   = 24'(kp_multiples[proportional_column]);

    assign proportional_sum   = proportional_base ^ proportional_high ^ proportional_low;
    assign proportional_carry = ((proportional_base & proportional_high) | (proportional_base & proportional_low)
                                 | (proportional_high & proportional_low)) << 1;
    assign proportional_code  = $signed(proportional_sum + proportional_carry);

    // --------------------------------------------------------------------------
    // Integrator sum
    // --------------------------------------------------------------------------
    // I + step + Ki e + 1/2 in 2^-23 fine LSB. The sum fits 33 bits, but the
    // carry-save pair is kept to 35 so that its upper 25 bits can enter the
    // code. The ten low bits of the integrator term are free, so they carry
    // the rounding half and the one that completes -40 Ki from its inverse.
    // The first row adds the terms that hold still in TRACK, all but the low
    // bits of the integrator.

    localparam logic signed [22:0] IntegralMax = 23'sd524287;     //  64 - 2^-13
    localparam logic signed [22:0] IntegralMin = -23'sd524288;    // -64
    localparam logic signed [34:0] RoundHalf   = 35'(12'd512);    // half an integrator LSB

    logic [34:0]        integral_base, integral_step, integral_bias, integral_high, integral_low;
    logic [34:0]        first_sum, first_carry, second_sum, second_carry, integral_sum_bits, integral_carry_bits;
    logic               rounding_carry;
    logic signed [22:0] integral_sum;
    logic               above_max, below_min;
    logic signed [19:0] integral_next;

    assign integral_base = (35'(integral) << 10) + RoundHalf + 35'd1;
    assign integral_step = 35'(step) << 10;
    assign integral_bias = ~35'({ki_five, 3'd0});
    assign integral_high = 35'({ki_multiples[integral_row], 3'd0});
    assign integral_low  = 35'(ki_multiples[integral_column]);

    assign first_sum           = integral_base ^ integral_step ^ integral_bias;
    assign first_carry         = ((integral_base & integral_step) | (integral_base & integral_bias)
                                  | (integral_step & integral_bias)) << 1;
    assign second_sum          = first_sum ^ first_carry ^ integral_high;
    assign second_carry        = ((first_sum & first_carry) | (first_sum & integral_high)
                                  | (first_carry & integral_high)) << 1;
    assign integral_sum_bits   = second_sum ^ second_carry ^ integral_low;
    assign integral_carry_bits = ((second_sum & second_carry) | (second_sum & integral_low)
                                  | (second_carry & integral_low)) << 1;

    // The ten dropped bits leave only their carry, which both sums share. A
    // sum a + b carries out of ten bits exactly when a > ~b.
    assign rounding_carry = integral_sum_bits[9:0] > ~integral_carry_bits[9:0];
    assign integral_sum   = integral_sum_bits[32:10] + integral_carry_bits[32:10] + 23'(rounding_carry);

    assign above_max = integral_sum > IntegralMax;
    assign below_min = integral_sum < IntegralMin;

    always_comb begin
        if (above_max)      integral_next = IntegralMax[19:0];
        else if (below_min) integral_next = IntegralMin[19:0];
        else                integral_next = integral_sum[19:0];
    end

    // --------------------------------------------------------------------------
    // Codes
    // --------------------------------------------------------------------------
    // The code is formed for the free integrator and for both of its limits
    // at once, and the saturation only selects among them. Every code fits 25
    // bits.

    localparam logic signed [24:0] CodeMax = 25'sd1048575;        // 128 - 2^-13

    logic signed [24:0] code_free, code_high, code_low, code_load;

    assign code_free = 25'(proportional_code) + 25'(integral_sum_bits[34:10]) + 25'(integral_carry_bits[34:10])
                     + 25'(rounding_carry);
    assign code_high = 25'(proportional_code) + 25'(IntegralMax);
    assign code_low  = 25'(proportional_code) + 25'(IntegralMin);
    assign code_load = 25'(Centre) + 25'(preset) + 25'($signed({offset, 13'd0}));

    function automatic logic [6:0] clamp_code(input logic signed [24:0] sum);
        if (sum < 0)            return 7'd0;
        else if (sum > CodeMax) return 7'd127;
        else                    return sum[19:13];
    endfunction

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
            error   <= $signed(sample - 7'd40);
            flagged <= sample_flagged;
            if (freeze) begin
                integral <= integral;
                fine     <= fine;
            end else if (load) begin
                integral <= preset;
                fine     <= clamp_code(code_load);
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
