// ==============================================================================
// pi_filter.sv: proportional-integral filter of the fine code
// ==============================================================================
// The TDC word settles late in the half cycle before the falling edge that
// takes it, so the code and integrator are formed during the whole cycle for
// each of the eleven values the error can take (ones 0 to 8, early, late), and
// q only counts its ones and picks one candidate. Every register takes exactly
// the value of the direct form e = q - 4 + d/8, fine = 64 + Kp e + Ki sum(e)
// with its rounding and clamps.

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
    // Arithmetic helpers
    // --------------------------------------------------------------------------
    // The group carries of every prefix adder are kept, so that technology
    // mapping cannot fold the prefix tree back into a ripple carry, which it
    // does whenever it is free to recover area.

    localparam int Width        = 34;
    localparam int PrefixLevels = 6;               // 2^6 >= Width
    localparam int GroupLevel   = 3;
    localparam int Cases        = 11;              // ones 0 to 8, early, late
    localparam int Early        = 9;
    localparam int Late         = 10;

    typedef logic [Width-1:0] word_t;

    // Three rows to a sum row and a carry row, with a free bit at the carry LSB
    function automatic logic [1:0][Width-1:0] carry_save(input word_t a, input word_t b, input word_t c,
                                                         input logic carry_in);
        logic [Width-2:0] majority;
        majority = (a[Width-2:0] & b[Width-2:0]) | (a[Width-2:0] & c[Width-2:0]) | (b[Width-2:0] & c[Width-2:0]);
        return {{majority, carry_in}, a ^ b ^ c};
    endfunction

    // Adders: [0..3] gain multiples, [4..5] gain products, [6] load code,
    // then three a case
    localparam int GainMultiples = 0;
    localparam int GainProducts  = 4;
    localparam int LoadAdder     = 6;
    localparam int CaseAdders    = 7;
    localparam int Adders        = CaseAdders + 3 * Cases;

    word_t adder_a [Adders];
    word_t adder_b [Adders];
    logic  adder_in [Adders];
    word_t adder_carry [Adders];                    // carry into each bit
    word_t adder_chain [Adders];                    // every bit below propagates
    word_t adder_sum [Adders];

    function automatic int adder_width(input int adder);
        if (adder < GainProducts)     return 28;
        else if (adder < LoadAdder)   return 32;
        else if (adder < CaseAdders)  return 24;
        else if ((adder - CaseAdders) % 3 == 0) return Width;
        else                          return 24;
    endfunction

    for (genvar adder = 0; adder < Adders; adder++) begin : prefix
        localparam int Bits = adder_width(adder);
        word_t generate_level [PrefixLevels+1];
        word_t propagate_level [PrefixLevels+1];
        (* keep *) logic [Bits-1:0] group_generate, group_propagate;

        assign generate_level[0]  = (adder_a[adder] & adder_b[adder])
                                  | {{(Width-1){1'b0}}, adder_in[adder] & (adder_a[adder][0] ^ adder_b[adder][0])};
        assign propagate_level[0] = adder_a[adder] ^ adder_b[adder];

        // Sklansky, kept at the groups of eight bits
        for (genvar level = 1; level <= PrefixLevels; level++) begin : level_step
            logic [Bits-1:0] generate_in, propagate_in;
            if (level == GroupLevel + 1) begin : from_groups
                assign generate_in  = group_generate;
                assign propagate_in = group_propagate;
            end else begin : from_level
                assign generate_in  = generate_level[level-1][Bits-1:0];
                assign propagate_in = propagate_level[level-1][Bits-1:0];
            end
            for (genvar index = 0; index < Width; index++) begin : node
                localparam int Partner = ((index >> (level - 1)) << (level - 1)) - 1;
                if (index >= Bits) begin : unused
                    assign generate_level[level][index]  = 1'b0;
                    assign propagate_level[level][index] = 1'b0;
                end else if (((index >> (level - 1)) & 1) == 1) begin : merge
                    assign generate_level[level][index]  = generate_in[index]
                                                         | (propagate_in[index] & generate_in[Partner]);
                    assign propagate_level[level][index] = propagate_in[index] & propagate_in[Partner];
                end else begin : pass
                    assign generate_level[level][index]  = generate_in[index];
                    assign propagate_level[level][index] = propagate_in[index];
                end
            end
        end

        assign group_generate  = generate_level[GroupLevel][Bits-1:0];
        assign group_propagate = propagate_level[GroupLevel][Bits-1:0];

        assign adder_carry[adder] = {generate_level[PrefixLevels][Width-2:0], adder_in[adder]};
        assign adder_chain[adder] = {propagate_level[PrefixLevels][Width-2:0], 1'b1};
        assign adder_sum[adder]   = (adder_a[adder] ^ adder_b[adder]) ^ adder_carry[adder];
    end

    // --------------------------------------------------------------------------
    // Gains
    // --------------------------------------------------------------------------
    // Products of the 16-bit gain fields with scale, partial products reduced
    // in a Wallace tree

    localparam logic [16:0] KpMax          = 17'h1ffff;   // 128 - 2^-10
    localparam logic [23:0] KiMax          = 24'hffffff;  // 16 - 2^-20
    localparam int          ProductRows    = 16;
    localparam int          ProductLevels  = 6;           // 16, 11, 8, 6, 4, 3, 2 rows

    function automatic int rows_after(input int levels);
        int count;
        count = ProductRows;
        for (int level = 0; level < levels; level++) count = 2 * (count / 3) + count % 3;
        return count;
    endfunction

    logic [16:0] kp;                                // unsigned 7.10
    logic [23:0] ki;                                // unsigned 4.20
    logic [31:14] kp_product;                       // alpha scale, unsigned 8.10
    logic [31:4]  ki_product;                       // rho scale, unsigned 8.20

    for (genvar gain = 0; gain < 2; gain++) begin : gain_product
        logic [ProductRows-1:0][Width-1:0] partial_rows;
        logic [15:0] factor;

        assign factor = (gain == 0) ? alpha : rho;

        for (genvar row = 0; row < ProductRows; row++) begin : partial
            assign partial_rows[row] = scale[row] ? (word_t'(factor) << row) : '0;
        end

        // The rows left idle as the tree narrows are constant zero.
        /* verilator lint_off UNUSEDSIGNAL */
        for (genvar level = 0; level < ProductLevels; level++) begin : reduce
            localparam int Inputs = rows_after(level);
            localparam int Groups = Inputs / 3;
            logic [ProductRows-1:0][Width-1:0] rows, previous;

            if (level == 0) begin : first
                assign previous = partial_rows;
            end else begin : next
                assign previous = reduce[level-1].rows;
            end

            for (genvar group = 0; group < Groups; group++) begin : compress
                assign rows[2*group+1:2*group]
                    = carry_save(previous[3*group], previous[3*group+1], previous[3*group+2], 1'b0);
            end
            for (genvar row = 2 * Groups; row < ProductRows; row++) begin : carry_over
                if (row + Groups < Inputs) begin : live
                    assign rows[row] = previous[row + Groups];
                end else begin : idle
                    assign rows[row] = '0;
                end
            end
        end
        /* verilator lint_on UNUSEDSIGNAL */

        assign adder_a[GainProducts+gain]  = reduce[ProductLevels-1].rows[0];
        assign adder_b[GainProducts+gain]  = reduce[ProductLevels-1].rows[1];
        assign adder_in[GainProducts+gain] = 1'b0;
    end

    assign kp_product = adder_sum[GainProducts][31:14];
    assign ki_product = adder_sum[GainProducts+1][31:4];

    always_ff @(negedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            kp <= '0;
            ki <= '0;
        end else if (gain_override) begin
            kp <= kp_override;
            ki <= ki_override;
        end else begin
            kp <= kp_product[31] ? KpMax : kp_product[30:14];
            ki <= (|ki_product[31:28]) ? KiMax : ki_product[27:4];
        end
    end

    // --------------------------------------------------------------------------
    // Ranges
    // --------------------------------------------------------------------------
    // Every case forms three sums in two's complement, in units of 2^-13 fine
    // LSB unless marked:
    //   integrator  Z = 2^10 (integral + step) + 2^9 + Ki e        units 2^-23
    //   rail        A = 64.5 + offset + Kp e
    //   code        Y = 2^10 A + Z                                 units 2^-23
    // The increment floor((Ki e + 2^9) / 2^10) and the integrator sum merge
    // into floor(Z / 2^10) because the other terms of Z are multiples of 2^10,
    // and the code with the integrator unsaturated is floor(Y / 2^10). With a
    // saturated integrator the code is A + 64 - 2^-13 or A - 64.
    //
    // With Kp < 2^17, Ki < 2^24, |e| <= 40, |integral| <= 2^19, |step| <= 2^20
    // and |offset| <= 2^7:
    //   |Z| / 2^10 < 2^19 + 2^20 + 40 * 2^14 + 1 < 2^22
    //   |A| < 2^19 + 2^12 + 2^20 + 40 * 2^17 < 2^23
    //   Y is used only while |floor(Z / 2^10)| <= 2^19, then |Y| / 2^10 < 2^23
    // so Z and Y are exact modulo 2^34 and A modulo 2^24, no sum wraps, and
    // the clamps on these widths equal those of the direct form.

    localparam logic [11:0] RoundHalf = 12'd512;            // half an integrator LSB
    localparam logic [19:0] IntegralMax = 20'h7ffff;        //  64 - 2^-13
    localparam logic [19:0] IntegralMin = 20'h80000;        // -64
    localparam int          Centre      = 528384;           //  64.5, rounds to nearest
    localparam int          Corrections = (DitherSign > 0) ? 0 : 3;
    localparam int          CentreLow   = (Centre - 1) % 8192;
    localparam int          CentreHigh  = (Centre - 1) / 8192;
    localparam logic [11:0] RoundDither = RoundHalf + 12'(Corrections);

    // Multiple of 8 in the error of a case, error = 8 factor + dither
    function automatic int case_factor(input int index);
        if (index == Early)     return -5;
        else if (index == Late) return 5;
        else                    return index - 4;
    endfunction

    function automatic logic [6:0] clamp_code(input logic below_zero, input logic above_range,
                                              input logic [6:0] code);
        if (below_zero)       return 7'd0;
        else if (above_range) return 7'd127;
        else                  return code;
    endfunction

    // --------------------------------------------------------------------------
    // Gain multiples
    // --------------------------------------------------------------------------
    // Three and five times the gains from the registers. hold and
    // proportional_off come late, so they gate the multiples afterwards.

    assign adder_a[GainMultiples]    = word_t'(kp);
    assign adder_b[GainMultiples]    = word_t'(kp) << 1;
    assign adder_a[GainMultiples+1]  = word_t'(kp);
    assign adder_b[GainMultiples+1]  = word_t'(kp) << 2;
    assign adder_a[GainMultiples+2]  = word_t'(ki);
    assign adder_b[GainMultiples+2]  = word_t'(ki) << 1;
    assign adder_a[GainMultiples+3]  = word_t'(ki);
    assign adder_b[GainMultiples+3]  = word_t'(ki) << 2;
    for (genvar adder = GainMultiples; adder < GainMultiples + 4; adder++) begin : multiple_carry
        assign adder_in[adder] = 1'b0;
    end

    logic  kp_on, ki_on;
    word_t kp_multiple [6];                         // factor 1 to 5, unsigned 10.10
    word_t ki_multiple [6];                         // factor 1 to 5, unsigned 7.20

    assign kp_on = !proportional_off;
    assign ki_on = !hold;

    assign kp_multiple[0] = '0;
    assign kp_multiple[1] = kp_on ? word_t'(kp) : '0;
    assign kp_multiple[2] = kp_on ? word_t'(kp) << 1 : '0;
    assign kp_multiple[3] = kp_on ? adder_sum[GainMultiples] : '0;
    assign kp_multiple[4] = kp_on ? word_t'(kp) << 2 : '0;
    assign kp_multiple[5] = kp_on ? adder_sum[GainMultiples+1] : '0;
    assign ki_multiple[0] = '0;
    assign ki_multiple[1] = ki_on ? word_t'(ki) : '0;
    assign ki_multiple[2] = ki_on ? word_t'(ki) << 1 : '0;
    assign ki_multiple[3] = ki_on ? adder_sum[GainMultiples+2] : '0;
    assign ki_multiple[4] = ki_on ? word_t'(ki) << 2 : '0;
    assign ki_multiple[5] = ki_on ? adder_sum[GainMultiples+3] : '0;

    // --------------------------------------------------------------------------
    // Shared sums
    // --------------------------------------------------------------------------
    // Carry-save pairs, [0] with the dither for the counted cases and [1]
    // without it for the flagged ones. The centre less one and the dither
    // corrections fill bits that are zero in the offset and integral rows.

    word_t integral_row [2], step_row, offset_row, centre_row;
    logic [1:0][Width-1:0] integral_pair [2];       // [case set][carry, sum]
    logic [1:0][Width-1:0] rail_pair     [2];

    assign integral_row[0] = (word_t'($signed(integral)) << 10) | word_t'(RoundDither);
    assign integral_row[1] = (word_t'($signed(integral)) << 10) | word_t'(RoundHalf);
    assign step_row        = word_t'($signed(step)) << 10;
    assign offset_row      = (word_t'($signed(offset)) << 13) | word_t'(CentreLow);
    assign centre_row      = word_t'(CentreHigh) << 13;

    word_t dither_integral [3];
    word_t dither_rail [3];

    for (genvar bit_index = 0; bit_index < 3; bit_index++) begin : dither_rows
        word_t integral_term, rail_term;
        assign integral_term = (d_applied[bit_index] && ki_on) ? word_t'(ki) << bit_index : '0;
        assign rail_term     = (d_applied[bit_index] && kp_on) ? word_t'(kp) << bit_index : '0;
        assign dither_integral[bit_index] = (DitherSign > 0) ? integral_term : ~integral_term;
        assign dither_rail[bit_index]     = (DitherSign > 0) ? rail_term : ~rail_term;
    end

    // The step and offset rows enter last, because both come late.
    logic [1:0][Width-1:0] integral_first, integral_second, integral_third;
    logic [1:0][Width-1:0] rail_first, rail_second;

    assign integral_first  = carry_save(dither_integral[0], dither_integral[1], dither_integral[2], 1'b0);
    assign integral_second = carry_save(integral_row[0], integral_first[0], integral_first[1], 1'b0);
    assign integral_third  = carry_save(integral_second[0], integral_second[1], step_row, 1'b0);

    // The centre bit 2^19 sits above every dither row of Kp when they are
    // added. Subtracted rows are inverted and fill those bits, so the offset
    // row then carries the centre and the three +1 corrections itself.
    if (DitherSign > 0) begin : rail_added
        assign rail_first  = carry_save(dither_rail[0] | centre_row, dither_rail[1], dither_rail[2], 1'b0);
        assign rail_second = carry_save(rail_first[0], rail_first[1], offset_row, 1'b0);
    end else begin : rail_subtracted
        word_t offset_centred;
        assign offset_centred = ((word_t'($signed(offset)) + word_t'(64)) << 13) | word_t'(CentreLow + Corrections);
        assign rail_first     = carry_save(dither_rail[0], dither_rail[1], dither_rail[2], 1'b0);
        assign rail_second    = carry_save(rail_first[0], rail_first[1], offset_centred, 1'b0);
    end

    assign integral_pair[0] = integral_third;
    assign integral_pair[1] = {step_row, integral_row[1]};
    assign rail_pair[0]     = rail_second;
    assign rail_pair[1]     = {centre_row, offset_row};

    // --------------------------------------------------------------------------
    // Candidates
    // --------------------------------------------------------------------------
    // Each case adds its own multiple of the gains in one carry-save level.
    // A negative multiple enters inverted, and its +1 fills the free carry
    // bit. The rail adder gives W = A - 1 and, from its propagate chain, A.

    logic [6:0]  candidate_fine     [Cases];
    logic [19:0] candidate_integral [Cases];

    for (genvar index = 0; index < Cases; index++) begin : candidate

        localparam int Factor    = case_factor(index);
        localparam int Magnitude = (Factor < 0) ? -Factor : Factor;
        localparam int Set       = (index < Early) ? 0 : 1;
        localparam int SumAdder  = CaseAdders + 3 * index;
        localparam int RailAdder = SumAdder + 1;
        localparam int CodeAdder = SumAdder + 2;

        logic [1:0][Width-1:0] sum_pair, rail_pair_case;
        logic [1:0][Width-1:0] code_first, code_second;
        logic [33:10] sum;
        logic [23:13] rail, rail_up, code;
        logic  above, below;
        logic [6:0] direct_code, high_code, low_code;

        if (Factor == 0) begin : centre
            assign sum_pair       = integral_pair[Set];
            assign rail_pair_case = rail_pair[Set];
        end else begin : multiple
            word_t sum_row, rail_row;
            assign sum_row  = (Factor > 0) ? ki_multiple[Magnitude] << 3 : ~(ki_multiple[Magnitude] << 3);
            assign rail_row = (Factor > 0) ? kp_multiple[Magnitude] << 3 : ~(kp_multiple[Magnitude] << 3);
            assign sum_pair       = carry_save(integral_pair[Set][0], integral_pair[Set][1], sum_row, Factor < 0);
            assign rail_pair_case = carry_save(rail_pair[Set][0], rail_pair[Set][1], rail_row, Factor < 0);
        end

        // integrator sum
        assign adder_a[SumAdder]  = sum_pair[0];
        assign adder_b[SumAdder]  = sum_pair[1];
        assign adder_in[SumAdder] = 1'b0;
        assign sum                = adder_sum[SumAdder][33:10];

        // rail sum, 24 bits
        assign adder_a[RailAdder]  = {10'd0, rail_pair_case[0][23:0]};
        assign adder_b[RailAdder]  = {10'd0, rail_pair_case[1][23:0]};
        assign adder_in[RailAdder] = 1'b0;
        assign rail                = adder_sum[RailAdder][23:13];
        assign rail_up             = (adder_a[RailAdder][23:13] ^ adder_b[RailAdder][23:13])
                                   ^ (adder_carry[RailAdder][23:13] | adder_chain[RailAdder][23:13]);

        // code sum, bits 10 to 33 of 2^10 (W + 1) + Z, carry in from the
        // integrator adder
        assign code_first  = carry_save(sum_pair[0] >> 10, sum_pair[1] >> 10, {10'd0, rail_pair_case[0][23:0]}, 1'b1);
        assign code_second = carry_save(code_first[0], code_first[1], {10'd0, rail_pair_case[1][23:0]}, 1'b0);
        assign adder_a[CodeAdder]  = {10'd0, code_second[0][23:0]};
        assign adder_b[CodeAdder]  = {10'd0, code_second[1][23:0]};
        assign adder_in[CodeAdder] = adder_carry[SumAdder][10];
        assign code                = adder_sum[CodeAdder][23:13];

        // saturation, 2^29 in Z is one integrator rail
        assign above = !sum[33] && (|sum[32:29]);
        assign below = sum[33] && !(&sum[32:29]);

        // codes
        assign direct_code = clamp_code(code[23], |code[22:20], code[19:13]);
        assign high_code   = clamp_code(rail[23] && !(&rail[22:19]), !rail[23] && (|rail[22:19]),
                                        {!rail[19], rail[18:13]});
        assign low_code    = clamp_code(rail_up[23] || !(|rail_up[22:19]),
                                        !rail_up[23] && ((|rail_up[22:21]) || (rail_up[20] && rail_up[19])),
                                        {!rail_up[19], rail_up[18:13]});

        assign candidate_integral[index] = above ? IntegralMax : below ? IntegralMin : sum[29:10];
        assign candidate_fine[index]     = above ? high_code : below ? low_code : direct_code;
    end

    // --------------------------------------------------------------------------
    // Phase error
    // --------------------------------------------------------------------------

    // The count is decoded from the ones of each half of q, and the decoded
    // selects are kept, so that mapping cannot turn the count into an adder
    // chain on the latest input.
    (* keep *) logic [4:0]       low_ones, high_ones;
    (* keep *) logic [Cases-1:0] selected;
    logic [Early-1:0]            ones_equal;
    logic                        counted, updated;
    logic signed [6:0]           dither_term;
    logic signed [6:0]           candidate_error [Cases];
    logic signed [6:0]           error_next;

    function automatic logic [2:0] count_ones(input logic [3:0] bits);
        return 3'(bits[0]) + 3'(bits[1]) + 3'(bits[2]) + 3'(bits[3]);
    endfunction

    always_comb begin
        for (int count = 0; count <= 4; count++) begin
            low_ones[count]  = count_ones(q[3:0]) == 3'(count);
            high_ones[count] = count_ones(q[7:4]) == 3'(count);
        end
    end

    assign dither_term = (DitherSign > 0) ? $signed({4'd0, d_applied}) : -$signed({4'd0, d_applied});

    // Both flags together can only come from a faulty arbiter, so the count is
    // used then rather than guessing a side. A load or a freeze takes the
    // code and integrator, so it clears every select.
    assign counted = early == late;
    assign updated = !freeze && !load;

    always_comb begin
        for (int index = 0; index < Early; index++) begin
            ones_equal[index] = 1'b0;
            for (int low = 0; low <= 4; low++)
                if (index - low >= 0 && index - low <= 4)
                    ones_equal[index] = ones_equal[index] | (low_ones[low] && high_ones[index-low]);
            selected[index] = ones_equal[index] && counted && updated;
        end
        selected[Early] = early && !late && updated;
        selected[Late]  = late && !early && updated;
    end

    for (genvar index = 0; index < Cases; index++) begin : case_error
        if (index < Early) begin : dithered
            assign candidate_error[index] = 7'(8 * (index - 4)) + dither_term;
        end else begin : flagged_case
            assign candidate_error[index] = (index == Early) ? -7'sd40 : 7'sd40;
        end
    end

    // --------------------------------------------------------------------------
    // Selection
    // --------------------------------------------------------------------------

    logic [1:0][Width-1:0] load_pair;
    logic [23:13] load_code;
    logic [6:0]   fine_next;
    logic [19:0]  integral_next;

    assign load_pair = carry_save(word_t'($signed(preset)), offset_row, centre_row, 1'b1);
    assign adder_a[LoadAdder]  = load_pair[0];
    assign adder_b[LoadAdder]  = load_pair[1];
    assign adder_in[LoadAdder] = 1'b0;
    assign load_code           = adder_sum[LoadAdder][23:13];

    always_comb begin
        fine_next     = freeze ? fine : '0;
        integral_next = freeze ? integral : '0;
        if (load && !freeze) begin
            fine_next     = clamp_code(load_code[23], |load_code[22:20], load_code[19:13]);
            integral_next = preset;
        end
        for (int index = 0; index < Cases; index++) begin
            fine_next     = fine_next | (selected[index] ? candidate_fine[index] : 7'd0);
            integral_next = integral_next | (selected[index] ? candidate_integral[index] : 20'd0);
        end
    end

    always_comb begin
        case ({early, late})
            2'b10:   error_next = candidate_error[Early];
            2'b01:   error_next = candidate_error[Late];
            default: begin
                error_next = '0;
                for (int index = 0; index < Early; index++)
                    error_next = error_next | (ones_equal[index] ? candidate_error[index] : 7'sd0);
            end
        endcase
    end

    always_ff @(negedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            integral <= 20'sd0;
            fine     <= 7'd64;
            error    <= 7'sd0;
            flagged  <= 1'b0;
        end else begin
            error    <= error_next;
            flagged  <= early | late;
            integral <= integral_next;
            fine     <= fine_next;
        end
    end

endmodule
