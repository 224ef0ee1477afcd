// ==============================================================================
// pi_filter.sv: proportional-integral filter of the fine code
// ==============================================================================
// The TDC word settles late in the half cycle before the falling edge that
// takes it. The code and integrator are therefore formed during the whole
// cycle for each of the eleven values the error can take (ones 0 to 8, early,
// late), in carry-save form from registers, and q only counts its ones and
// picks one candidate. Every register takes exactly the value of the direct
// form e = q - 4 + d/8, fine = 64 + Kp e + Ki sum(e) with its rounding and
// clamps.

module pi_filter
    import khuren_pkg::*;
(
    input  logic               ref_clk,
    input  logic               reset_n,
    input  logic [7:0]         q,
    input  logic               early,
    input  logic               late,
    input  logic [2:0]         d_applied,
    input  logic [15:0]        alpha,              // unsigned 0.16
    input  logic [15:0]        rho,                // unsigned 0.16
    input  logic [15:0]        scale,              // unsigned 8.8
    input  logic               gain_override,
    input  logic [16:0]        kp_override,        // unsigned 7.10
    input  logic [23:0]        ki_override,        // unsigned 4.20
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
    // Gains
    // --------------------------------------------------------------------------

    localparam logic [17:0] KpMax = 18'h1ffff;     // 128 - 2^-10
    localparam logic [27:0] KiMax = 28'hffffff;    // 16 - 2^-20

    logic [17:0] kp_product;                        // unsigned 8.10
    logic [27:0] ki_product;                        // unsigned 8.20
    logic [16:0] kp;                                // unsigned 7.10
    logic [23:0] ki;                                // unsigned 4.20

    assign kp_product = 18'((32'(alpha) * 32'(scale)) >> 14);
    assign ki_product = 28'((32'(rho) * 32'(scale)) >> 4);

    always_ff @(negedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            kp <= '0;
            ki <= '0;
        end else if (gain_override) begin
            kp <= kp_override;
            ki <= ki_override;
        end else begin
            kp <= (kp_product > KpMax) ? KpMax[16:0] : kp_product[16:0];
            ki <= (ki_product > KiMax) ? KiMax[23:0] : ki_product[23:0];
        end
    end

    // --------------------------------------------------------------------------
    // Arithmetic helpers
    // --------------------------------------------------------------------------
    // Sums are carried modulo 2^Wide, wide enough for the integrator product
    // scaled by 2^10 before rounding. Code sums use the low Narrow bits, which
    // hold every true value (below 2^24 in magnitude) with room to spare.

    localparam int Wide   = 36;
    localparam int Narrow = 26;
    localparam int Cases  = 11;                    // ones 0 to 8, early, late
    localparam int Early  = 9;
    localparam int Late   = 10;

    typedef logic [Wide-1:0]   wide_t;
    typedef logic [Narrow-1:0] narrow_t;

    // Three rows to a sum and carry pair, [0] sum and [1] carry
    function automatic logic [1:0][Wide-1:0] compress(input wide_t a, input wide_t b, input wide_t c);
        logic [Wide-2:0] majority;
        majority = (a[Wide-2:0] & b[Wide-2:0]) | (a[Wide-2:0] & c[Wide-2:0]) | (b[Wide-2:0] & c[Wide-2:0]);
        return {majority, 1'b0, a ^ b ^ c};
    endfunction

    // Error of a case in eighths of a TDC step, without the dither
    function automatic int case_error(input int index);
        if (index == Early)     return -40;
        else if (index == Late) return 40;
        else                    return 8 * (index - 4);
    endfunction

    // Carry-save pair of error * gain for one case. The dither rows and the
    // rows of the fixed multiple are inverted for a negative sign, and their
    // +1 corrections are added as one constant row.
    function automatic logic [1:0][Wide-1:0] product_pair(input logic [23:0] gain, input logic [2:0] dither_value,
                                                          input int index);
        logic [5:0][Wide-1:0] rows;
        int                   magnitude;
        int                   corrections;
        logic [1:0][Wide-1:0] first, second, third;

        rows        = '0;
        corrections = 0;
        magnitude   = (case_error(index) < 0) ? -case_error(index) : case_error(index);

        if (index < Early) begin
            for (int bit_index = 0; bit_index < 3; bit_index++) begin
                rows[bit_index] = dither_value[bit_index] ? (wide_t'(gain) << bit_index) : '0;
                if (DitherSign < 0) begin
                    rows[bit_index] = ~rows[bit_index];
                    corrections++;
                end
            end
        end

        // 8, 16 and 32 are single rows, 24 and 40 add an eighth row
        if (magnitude != 0) begin
            rows[3] = wide_t'(gain) << ((magnitude >= 32) ? 5 : (magnitude >= 16) ? 4 : 3);
            if (magnitude == 24 || magnitude == 40) rows[4] = wide_t'(gain) << 3;
            if (case_error(index) < 0) begin
                rows[3] = ~rows[3];
                corrections++;
                if (magnitude == 24 || magnitude == 40) begin
                    rows[4] = ~rows[4];
                    corrections++;
                end
            end
        end
        rows[5] = wide_t'(corrections);

        first  = compress(rows[0], rows[1], rows[2]);
        second = compress(rows[3], rows[4], rows[5]);
        third  = compress(first[0], first[1], second[0]);
        return compress(third[0], third[1], second[1]);
    endfunction

    function automatic logic [1:0][Narrow-1:0] narrow_compress(input narrow_t a, input narrow_t b, input narrow_t c);
        logic [Narrow-2:0] majority;
        majority = (a[Narrow-2:0] & b[Narrow-2:0]) | (a[Narrow-2:0] & c[Narrow-2:0])
                 | (b[Narrow-2:0] & c[Narrow-2:0]);
        return {majority, 1'b0, a ^ b ^ c};
    endfunction

    function automatic logic [6:0] clamp_code(input narrow_t sum);
        if (sum[Narrow-1])         return 7'd0;
        else if (|sum[Narrow-2:20]) return 7'd127;
        else                       return sum[19:13];
    endfunction

    // --------------------------------------------------------------------------
    // Candidates
    // --------------------------------------------------------------------------
    // For each case, in units of 2^-13 fine LSB:
    //   increment = (error * Ki + 2^9) >> 10, rounded from the carry-save pair
    //   sum       = integral + increment + step, saturated to 20 bits
    //   code      = 64.5 + offset + error * Kp + saturated sum, clamped
    // A saturated integrator adds a constant, so the code of both rails is
    // formed beside the direct one and chosen by the overflow of the sum.

    localparam narrow_t IntegralMax = narrow_t'(524287);      //  64 - 2^-13
    localparam narrow_t IntegralMin = narrow_t'(-524288);     // -64
    localparam narrow_t Centre      = narrow_t'(528384);      //  64.5, rounds to nearest

    narrow_t           offset_term;
    narrow_t           integral_term;
    narrow_t           step_term;
    logic signed [6:0] dither_term;

    assign offset_term   = narrow_t'({{(Narrow - 21){offset[7]}}, offset, 13'd0});
    assign integral_term = narrow_t'($signed(integral));
    assign step_term     = narrow_t'($signed(step));
    assign dither_term   = (DitherSign > 0) ? $signed({4'd0, d_applied}) : -$signed({4'd0, d_applied});

    logic signed [6:0] candidate_error    [Cases];
    logic [6:0]        candidate_fine     [Cases];
    logic [19:0]       candidate_integral [Cases];

    for (genvar index = 0; index < Cases; index++) begin : candidate

        logic [1:0][Wide-1:0] proportional, increment;
        narrow_t              proportional_sum, proportional_carry;
        narrow_t              increment_sum, increment_carry, increment_round;
        logic [1:0]           round_carry;
        logic [1:0][Narrow-1:0] base, running, centred, code, merged, total;
        narrow_t              direct, rail_high, rail_low, integral_sum;
        logic                 above, below;

        // error
        if (index < Early) begin : dithered
            assign candidate_error[index] = 7'(case_error(index)) + dither_term;
        end else begin : flagged_case
            assign candidate_error[index] = 7'(case_error(index));
        end

        // products
        assign proportional = product_pair({7'd0, kp}, d_applied, index);
        assign increment    = product_pair(ki, d_applied, index);

        assign proportional_sum   = proportional_off ? '0 : proportional[0][Narrow-1:0];
        assign proportional_carry = proportional_off ? '0 : proportional[1][Narrow-1:0];

        // The rounding adds 2^9 to the low ten bits of both halves, and their
        // carry (0 to 2) goes into the low bits of the increment.
        assign round_carry     = 2'(({2'd0, increment[0][9:0]} + {2'd0, increment[1][9:0]} + 12'd512) >> 10);
        assign increment_sum   = hold ? '0 : increment[0][Wide-1:10];
        assign increment_carry = hold ? '0 : increment[1][Wide-1:10];
        assign increment_round = hold ? '0 : narrow_t'(round_carry);

        // integrator sum, step last because it comes late from the sequencer
        assign base         = narrow_compress(integral_term, increment_sum, increment_carry);
        assign running      = narrow_compress(base[0], base[1], increment_round);
        assign integral_sum = running[0] + running[1] + step_term;

        // code with the integrator unsaturated
        assign centred = narrow_compress(base[0], base[1], increment_round | Centre);
        assign code    = narrow_compress(proportional_sum, proportional_carry, offset_term);
        assign merged  = narrow_compress(centred[0], centred[1], code[0]);
        assign total   = narrow_compress(merged[0], merged[1], code[1]);
        assign direct  = total[0] + total[1] + step_term;

        // code with the integrator at either rail
        assign rail_high = code[0] + code[1] + (Centre + IntegralMax);
        assign rail_low  = code[0] + code[1] + (Centre + IntegralMin);

        assign above = !integral_sum[Narrow-1] && (integral_sum > IntegralMax);
        assign below = integral_sum[Narrow-1] && ($signed(integral_sum) < $signed(IntegralMin));

        assign candidate_integral[index] = above ? IntegralMax[19:0] : below ? IntegralMin[19:0] : integral_sum[19:0];
        assign candidate_fine[index]     = above ? clamp_code(rail_high) : below ? clamp_code(rail_low)
                                                                                : clamp_code(direct);
    end

    // --------------------------------------------------------------------------
    // Phase error
    // --------------------------------------------------------------------------

    logic [3:0] ones;
    logic [3:0] selected;

    always_comb begin
        ones = 4'd0;
        for (int bit_index = 0; bit_index < 8; bit_index++)
            ones = ones + {3'd0, q[bit_index]};
    end

    // Both flags together can only come from a faulty arbiter, so the count is
    // used then rather than guessing a side.
    always_comb begin
        case ({early, late})
            2'b10:   selected = 4'(Early);
            2'b01:   selected = 4'(Late);
            default: selected = ones;
        endcase
    end

    // --------------------------------------------------------------------------
    // State
    // --------------------------------------------------------------------------

    narrow_t load_code;

    assign load_code = Centre + narrow_t'($signed(preset)) + offset_term;

    always_ff @(negedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            integral <= 20'sd0;
            fine     <= 7'd64;
            error    <= 7'sd0;
            flagged  <= 1'b0;
        end else begin
            error   <= candidate_error[selected];
            flagged <= early | late;
            if (freeze) begin
                integral <= integral;
                fine     <= fine;
            end else if (load) begin
                integral <= preset;
                fine     <= clamp_code(load_code);
            end else begin
                integral <= candidate_integral[selected];
                fine     <= candidate_fine[selected];
            end
        end
    end

endmodule
