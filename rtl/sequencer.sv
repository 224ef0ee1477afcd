// ==============================================================================
// sequencer.sv: start-up, calibration and band hopping
// ==============================================================================

module sequencer
    import khuren_pkg::*;
(
    input  logic               ref_clk,
    input  logic               reset_n,
    input  logic               enable,
    input  logic               manual,
    input  logic               bypass_norm,
    input  logic               bypass_hop,
    input  logic [5:0]         manual_coarse,
    input  logic [6:0]         manual_fine,
    input  logic [15:0]        scale_nominal,      // unsigned 8.8
    input  logic [15:0]        bandstep_nominal,   // unsigned 8.8, fine LSB
    input  logic [12:0]        count,
    input  logic signed [6:0]  error,              // eighths of a TDC step
    input  logic               flagged,
    input  logic [6:0]         fine,
    input  logic signed [19:0] integral,
    output logic [3:0]         state,
    output logic               regulator_en,
    output logic               bias_en,
    output logic               dco_en,
    output logic               div_rst_n,
    output logic [5:0]         coarse,
    output logic               tracking,
    output logic               cal_fail,
    output logic [1:0]         attempts,
    output logic [15:0]        scale,              // unsigned 8.8, in use
    output logic [15:0]        bandstep,           // unsigned 8.8, in use
    output logic               filter_hold,
    output logic               filter_freeze,
    output logic               filter_proportional_off,
    output logic               filter_load,
    output logic signed [19:0] filter_preset,
    output logic signed [20:0] filter_step,
    output logic signed [7:0]  filter_offset
);

    // --------------------------------------------------------------------------
    // Phases within a state
    // --------------------------------------------------------------------------

    localparam logic [2:0] DcoRun         = 3'd0;
    localparam logic [2:0] DcoManual      = 3'd1;

    localparam logic [2:0] BandHold       = 3'd0;
    localparam logic [2:0] BandSettle     = 3'd1;
    localparam logic [2:0] BandWindow     = 3'd2;

    localparam logic [2:0] AcquireLoad    = 3'd0;
    localparam logic [2:0] AcquireRun     = 3'd1;
    localparam logic [2:0] AcquireFreeze  = 3'd2;

    localparam logic [2:0] NormStart      = 3'd0;
    localparam logic [2:0] NormPreset     = 3'd1;
    localparam logic [2:0] NormMeasure    = 3'd2;
    localparam logic [2:0] NormRecentre   = 3'd3;

    localparam logic [2:0] HopStart       = 3'd0;
    localparam logic [2:0] HopObserve     = 3'd1;
    localparam logic [2:0] HopPreset      = 3'd2;
    localparam logic [2:0] HopMeasure     = 3'd3;
    localparam logic [2:0] HopRecentre    = 3'd4;

    localparam logic [5:0] MidCoarse      = 6'd32;
    localparam logic [6:0] MidFine        = 7'd64;
    localparam logic [6:0] PresetLow      = 7'd8;
    localparam logic [6:0] PresetHigh     = 7'd119;

    // Crossing thresholds in eighths of a TDC step. The band of six codes is
    // (-24, 24], and +-32 can only be read at the ends of the TDC range or with
    // a flag, so a run starts and stops outside the band even with dither.
    localparam logic signed [6:0] BandEdge   = 7'sd24;
    localparam logic signed [6:0] RangeEnd   = 7'sd32;
    localparam logic signed [6:0] QuietLevel = 7'sd8;

    // --------------------------------------------------------------------------
    // State registers
    // --------------------------------------------------------------------------

    logic [2:0]  phase;
    logic [12:0] timer;
    logic [12:0] elapsed;

    logic [5:0]  band;
    logic        band_final;
    logic [5:0]  sar_code;
    logic [2:0]  sar_bit;
    logic [12:0] count_high, count_low, count_start;
    logic        have_high, have_low;
    logic [4:0]  counted_step;          // band step in counts of a 256-cycle window
    logic        counted_valid;
    logic [6:0]  preset_fine;

    logic [8:0]  quiet_count;
    logic signed [27:0] integral_sum;
    logic [10:0] rail_count;
    logic signed [19:0] integral_mean;

    logic [6:0]  base_fine;
    logic        side_high;
    logic [3:0]  crossing;
    logic [12:0] in_band;
    logic [12:0] cycles_small;
    logic [12:0] cycles_large;
    logic [12:0] cycles_reverse;
    logic [4:0]  recentre_count;

    logic        trial_faster;
    logic signed [7:0] move;
    logic        drift_up;

    logic [15:0] scale_measured;
    logic        norm_valid;
    logic [15:0] bandstep_measured;
    logic        hop_valid;
    logic [4:0]  holdoff;

    assign scale    = (norm_valid && !bypass_norm) ? scale_measured : scale_nominal;
    assign bandstep = (hop_valid && !bypass_hop) ? bandstep_measured : bandstep_nominal;

    // --------------------------------------------------------------------------
    // Measured values
    // --------------------------------------------------------------------------

    logic [12:0]        window_count;
    logic [5:0]         sar_trial;
    logic               sar_accept;
    logic [5:0]         sar_code_after;
    logic [12:0]        count_high_after, count_low_after;
    logic               have_high_after, have_low_after;
    logic [5:0]         band_chosen;
    logic [6:0]         target_low;
    logic               target_outside;
    logic [6:0]         fine_preset_clamped;

    logic [12:0]        excess_new, shortfall_new;
    logic               nearer_high;
    logic [5:0]         sar_code_next;
    logic [12:0]        start_plus_low, high_plus_start;
    logic [12:0]        counted_span;

    assign window_count     = count - count_start;
    assign sar_trial        = sar_code | (6'd1 << sar_bit);
    assign sar_accept       = window_count >= 13'(TargetCount);
    assign sar_code_after   = sar_accept ? sar_trial : sar_code;
    assign count_high_after = sar_accept ? window_count : count_high;
    assign count_low_after  = sar_accept ? count_low : window_count;
    assign have_high_after  = have_high | sar_accept;
    assign have_low_after   = have_low | !sar_accept;

    // Nearer of the two bands around the target. A higher code is slower, so
    // the search ends on the slowest band still at or above the target. The
    // distances of the new count are taken from count directly, and both
    // outcomes of the trial are formed beside each other, so the window count
    // does not pass through the count multiplexers on its way to the band.
    assign excess_new    = count - (count_start + 13'(TargetCount));
    assign shortfall_new = (count_start + 13'(TargetCount)) - count;
    assign nearer_high   = sar_accept ? (excess_new <= 13'(13'(TargetCount) - count_low))
                                      : (13'(count_high - 13'(TargetCount)) <= shortfall_new);
    assign sar_code_next = sar_accept ? sar_trial + 6'd1 : sar_code + 6'd1;

    // Span between the counts of the two final bands. Both sums hold still
    // for the whole window before the span is taken, so copies registered
    // every cycle take an adder off the path from count.
    always_ff @(negedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            start_plus_low  <= '0;
            high_plus_start <= '0;
        end else begin
            start_plus_low  <= count_start + count_low;
            high_plus_start <= count_high + count_start;
        end
    end

    assign counted_span = sar_accept ? count - start_plus_low : high_plus_start - count;

    always_comb begin
        if (!have_high_after)      band_chosen = 6'd0;
        else if (!have_low_after)  band_chosen = sar_code_after;
        else if (nearer_high)      band_chosen = sar_code_after;
        else                       band_chosen = sar_code_next;
    end

    // The final window is 512 cycles, so the count error is in half counts,
    // and the fine target is 64 - (15 (window - 2 TargetCount) + 1) / 2,
    // rounded down. The sums stay within 18 bits, so whole-integer arithmetic
    // gives the same target at elaboration.
    function automatic int first_window(input int level, input logic at_most);
        int first, target;
        first = 8192;
        for (int window = 8191; window >= 0; window--) begin
            target = int'(MidFine) - ((FineLsbPerCount * (window - 2 * TargetCount) + 1) >>> 1);
            if (at_most ? (target <= level) : (target < level)) first = window;
        end
        return first;
    endfunction

    localparam int BelowLow   = first_window(int'(PresetLow), 1'b0);
    localparam int AtMostHigh = first_window(int'(PresetHigh), 1'b1);
    localparam int AtMostTop  = first_window(127, 1'b1);
    localparam int BelowZero  = first_window(0, 1'b0);

    logic [6:0] target_half;

    assign target_half    = 7'((8'(FineLsbPerCount) * window_count[7:0] + 8'd1) >> 1);
    assign target_low     = MidFine - target_half;
    assign target_outside = ((band == 6'd0) && (32'(window_count) < AtMostTop))
                         || ((band == 6'd63) && (32'(window_count) >= BelowZero));

    always_comb begin
        if (32'(window_count) >= BelowLow)        fine_preset_clamped = PresetLow;
        else if (32'(window_count) < AtMostHigh)  fine_preset_clamped = PresetHigh;
        else                                      fine_preset_clamped = target_low;
    end

    // --------------------------------------------------------------------------
    // Crossing counts
    // --------------------------------------------------------------------------

    logic signed [6:0] error_magnitude;
    logic              quiet;
    logic              at_rail;
    logic signed [6:0] norm_position;      // decreasing while an offset is held
    logic signed [6:0] hop_position;
    logic              norm_in_band, hop_in_band;

    assign error_magnitude = error[6] ? -error : error;
    assign quiet           = !flagged && (error_magnitude <= QuietLevel);
    assign at_rail         = (fine == 7'd0) || (fine == 7'd127);
    assign norm_position   = side_high ? -error : error;
    assign hop_position    = drift_up ? -error : error;
    assign norm_in_band    = (norm_position > -BandEdge) && (norm_position <= BandEdge);
    assign hop_in_band     = (hop_position > -BandEdge) && (hop_position <= BandEdge);

    // --------------------------------------------------------------------------
    // Divider for the gain scale and the band step
    // --------------------------------------------------------------------------
    // One crossing of six codes takes N = 6/r cycles at a drift of r TDC steps
    // a cycle, and g = (r16 - r8)/8, so s = 4 N8 N16 / (3 (N8 - N16)). A single
    // crossing at 16 LSB lasts about 17 cycles at tt and reads N to 6%, which
    // the difference raises to 12% in s, so every rate is averaged over several
    // crossings. With totals T8 over K8 crossings and T16 over K16, s in 8.8 is
    // 1024 T8 T16 / (3 (K16 T8 - K8 T16)).
    //
    // Each preset pass after the first crosses the same six codes the other
    // way at 16 LSB toward the nearer rail, and r16 + r-16 = 32 g cancels the
    // residual frequency error as well. Its error in s is about a third of
    // that of the difference, so it is used whenever the reverse offset cannot
    // clip (lock code 16 to 111): s = 16 T16 Tr / (3 (K16 Tr + Kr T16)), in 8.8
    // 4096 T16 Tr / (3 (K16 Tr + Kr T16)). The band step is B = M +- 6 s K / T
    // with the sign of the drift.

    logic        divide_start;
    logic        reverse_valid;
    logic [39:0] dividend;
    logic [19:0] divisor, divisor_next;
    logic        divide_busy;
    logic [39:0] quotient, quotient_next;
    logic        divide_done;

    assign divide_start = (timer == 13'd0)
                       && (((state == StateNorm) && (phase == NormRecentre))
                        || ((state == StateHopcal) && (phase == HopRecentre)));
    assign divide_done  = (timer != 13'd0) && !divide_busy;

    localparam int ReverseCrossings = SmallOffsetCrossings + LargeOffsetCrossings - 1;

    // The gain scale's product cycles_large * other_count is kept as the
    // running product of in_band and other_count, which grows by one factor
    // whenever the other is counted up. The two are never counted in the same
    // cycle, and both start from zero in NormStart. The three divisions are
    // told apart by state, so one set of constant products serves them all.
    logic [12:0] other_count;
    logic [25:0] count_product;
    logic [25:0] count_product_step;
    logic [19:0] large_term;
    logic [19:0] norm_divisor;

    assign reverse_valid      = (base_fine >= 7'(PrepositionOffset)) && (base_fine <= 7'(127 - PrepositionOffset));
    assign other_count        = reverse_valid ? cycles_reverse : cycles_small;
    assign count_product_step = count_product + 26'((phase == NormPreset) ? in_band : other_count);
    assign large_term    = reverse_valid ? 20'(20'(cycles_large) * 20'(ReverseCrossings * 3))
                                         : 20'(-(20'(cycles_large) * 20'(SmallOffsetCrossings * 3)));
    assign norm_divisor  = 20'(20'(other_count) * 20'(LargeOffsetCrossings * 3) + large_term);

    always_comb begin
        if ((state == StateNorm) && reverse_valid) begin
            dividend     = {2'd0, count_product, 12'd0};
            divisor_next = norm_divisor;
        end else if (state == StateNorm) begin
            dividend     = {4'd0, count_product, 10'd0};
            divisor_next = norm_divisor;
        end else begin
            dividend     = 40'(scale) * 40'(6 * HopCrossings);
            divisor_next = 20'(cycles_small);
        end
    end

    // The divider reads its divisor only in the cycles after a start, and the
    // counts it is formed from hold still from the start cycle until the
    // result is taken, so a copy registered every cycle serves in place of the
    // product and takes the multiplications off the divider's loop.
    always_ff @(negedge ref_clk or negedge reset_n) begin
        if (!reset_n) divisor <= '0;
        else          divisor <= divisor_next;
    end

    divider #(.Width(40), .DivisorWidth(20)) gain_divider (
        .ref_clk       (ref_clk),
        .reset_n       (reset_n),
        .start         (divide_start),
        .dividend      (dividend),
        .divisor       (divisor),
        .busy          (divide_busy),
        .quotient      (quotient),
        .quotient_next (quotient_next)
    );

    logic [15:0]        scale_result;
    logic [15:0]        bandstep_result;
    logic [7:0]         move_magnitude;
    logic [9:0]         counted_product;
    logic [6:0]         counted_limited;
    logic [7:0]         counted_lsb;
    logic               scale_small;       // result below 1.0
    logic               bandstep_plausible;

    // Counted band step for the trial hop, nominal when the search gave none.
    // The step is found in BAND and read in HOPCAL, so its product is
    // registered.
    assign counted_product = 10'(counted_step) * 10'(FineLsbPerCount);
    assign counted_lsb     = counted_valid ? {1'b0, counted_limited} : bandstep_nominal[15:8];
    assign move_magnitude  = move[7] ? 8'(-move) : 8'(move);
    assign scale_result    = (quotient > 40'hffff) ? 16'hffff : quotient[15:0];

    always_ff @(negedge ref_clk or negedge reset_n) begin
        if (!reset_n) counted_limited <= '0;
        else          counted_limited <= (counted_product > 10'd127) ? 7'd127 : counted_product[6:0];
    end

    // B = M +- drift, the drift term saturated to 20 bits
    function automatic logic signed [20:0] band_step(input logic [39:0] ratio, input logic [7:0] moved,
                                                     input logic add);
        logic signed [20:0] drift;
        drift = (ratio > 40'hfffff) ? 21'sd1048575 : $signed({1'b0, ratio[19:0]});
        return add ? $signed({5'd0, moved, 8'd0}) + drift : $signed({5'd0, moved, 8'd0}) - drift;
    endfunction

    // The band step is formed a cycle early from the divider's next quotient,
    // so that its range check, which gates every register through the failure
    // term, starts from a register. It is read only once the divider is idle,
    // when quotient and the hop terms have held for a cycle.
    logic signed [20:0] bandstep_early;

    always_ff @(negedge ref_clk or negedge reset_n) begin
        if (!reset_n) bandstep_early <= '0;
        else          bandstep_early <= band_step(quotient_next, move_magnitude, trial_faster != drift_up);
    end

    assign bandstep_result    = bandstep_early[15:0];
    assign bandstep_plausible = (bandstep_early >= 21'sd4096) && (bandstep_early < 21'sd32768);
    assign scale_small        = quotient[39:8] == '0;

    // --------------------------------------------------------------------------
    // Band hops in TRACK
    // --------------------------------------------------------------------------
    // The code leaves 64 +- (B/2 + 8), and the integrator moves by B with the
    // coarse code, so the hop lands 16 LSB inside the far edge of the window.

    logic [7:0]         hop_half_width;
    logic               hop_faster, hop_slower;
    logic signed [20:0] hop_step;

    assign hop_half_width = {1'b0, bandstep[15:9]} + 8'd8;
    assign hop_faster     = (state == StateTrack) && (holdoff == 5'd0) && (band != 6'd0)
                         && ({1'b0, fine} > 8'd64 + hop_half_width);
    assign hop_slower     = (state == StateTrack) && (holdoff == 5'd0) && (band != 6'd63)
                         && ({1'b0, fine} + hop_half_width < 8'd64);
    assign hop_step       = $signed({1'b0, bandstep[14:0], 5'd0});

    // --------------------------------------------------------------------------
    // Failures
    // --------------------------------------------------------------------------

    logic timed_out;
    logic failure;
    logic fail_high;

    assign timed_out = (elapsed >= 13'(StateLimitCycles - 1))
                    && ((state == StateAcquire) || (state == StateNorm) || (state == StateHopcal));

    always_comb begin
        failure   = 1'b0;
        fail_high = fine >= MidFine;
        if (timed_out) failure = 1'b1;
        if (((state == StateAcquire) || (state == StateTrack))
                && at_rail && (rail_count >= 11'(RailCycles - 1))) begin
            failure   = 1'b1;
            fail_high = fine[6];
        end
        if ((state == StateNorm) || (state == StateHopcal)) fail_high = base_fine >= MidFine;
        if ((state == StateNorm) && (phase == NormMeasure)
                && (crossing == 4'(SmallOffsetCrossings + LargeOffsetCrossings - 1))
                && (norm_position <= -RangeEnd)
                && (20'(in_band) * 20'(SmallOffsetCrossings) >= 20'(cycles_small) * 20'(LargeOffsetCrossings)))
            failure = 1'b1;
        if ((state == StateNorm) && (phase == NormRecentre) && divide_done
                && (recentre_count >= 5'(RecentreCycles)) && scale_small)
            failure = 1'b1;
        if ((state == StateHopcal) && (phase == HopMeasure) && (hop_position <= -RangeEnd)
                && (crossing == 4'(HopCrossings - 1)) && (in_band == 13'd0))
            failure = 1'b1;
        if ((state == StateHopcal) && (phase == HopRecentre) && divide_done
                && (recentre_count >= 5'(RecentreCycles)) && !bandstep_plausible)
            failure = 1'b1;
    end

    // --------------------------------------------------------------------------
    // Sequence
    // --------------------------------------------------------------------------

    task automatic enter(input logic [3:0] next_state, input logic [2:0] next_phase);
        state <= next_state;
        phase <= next_phase;
        timer <= '0;
        if (next_state != state) elapsed <= '0;
    endtask

    task automatic start_band(input logic full, input logic [5:0] start);
        enter(StateBand, BandHold);
        band          <= start;
        band_final    <= !full;
        sar_code      <= '0;
        sar_bit       <= 3'd5;
        have_high     <= 1'b0;
        have_low      <= 1'b0;
        norm_valid    <= 1'b0;
        hop_valid     <= 1'b0;
    endtask

    always_ff @(negedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            state             <= StateReg;
            phase             <= '0;
            timer             <= '0;
            elapsed           <= '0;
            band              <= MidCoarse;
            band_final        <= 1'b0;
            sar_code          <= '0;
            sar_bit           <= 3'd5;
            count_high        <= '0;
            count_low         <= '0;
            count_start       <= '0;
            have_high         <= 1'b0;
            have_low          <= 1'b0;
            counted_step      <= '0;
            counted_valid     <= 1'b0;
            preset_fine       <= MidFine;
            quiet_count       <= '0;
            integral_sum      <= '0;
            rail_count        <= '0;
            integral_mean     <= '0;
            base_fine         <= MidFine;
            side_high         <= 1'b0;
            crossing          <= '0;
            in_band           <= '0;
            count_product     <= '0;
            cycles_small      <= '0;
            cycles_large      <= '0;
            cycles_reverse    <= '0;
            recentre_count    <= '0;
            trial_faster      <= 1'b0;
            move              <= '0;
            drift_up          <= 1'b0;
            scale_measured    <= '0;
            norm_valid        <= 1'b0;
            bandstep_measured <= '0;
            hop_valid         <= 1'b0;
            holdoff           <= '0;
            attempts          <= '0;
            cal_fail          <= 1'b0;
        end else if (!enable) begin
            state             <= StateReg;
            phase             <= '0;
            timer             <= '0;
            elapsed           <= '0;
            band              <= MidCoarse;
            counted_valid     <= 1'b0;
            norm_valid        <= 1'b0;
            hop_valid         <= 1'b0;
            attempts          <= '0;
            cal_fail          <= 1'b0;
        end else begin
            if (timer != '1)   timer   <= timer + 13'd1;
            if (elapsed != '1) elapsed <= elapsed + 13'd1;

            if (!at_rail)                   rail_count <= '0;
            else if (rail_count != '1)      rail_count <= rail_count + 11'd1;
            if (!quiet)                     recentre_count <= '0;
            else if (recentre_count != '1)  recentre_count <= recentre_count + 5'd1;
            if (holdoff != '0)              holdoff <= holdoff - 5'd1;

            if (failure) begin
                // Retry from the neighbouring band on the side of the rail
                if ((attempts == 2'(MaxAttempts - 1))
                        || (fail_high && (band == 6'd0)) || (!fail_high && (band == 6'd63))) begin
                    enter(StateFail, '0);
                    attempts <= attempts + 2'd1;
                    cal_fail <= 1'b1;
                end else begin
                    attempts <= attempts + 2'd1;
                    start_band(1'b0, fail_high ? band - 6'd1 : band + 6'd1);
                end
            end else if (manual && (state > StateDco) && (state != StateFail)) begin
                enter(StateDco, DcoManual);
            end else begin
                case (state)

                    // Supplies and oscillator
                    StateReg:  if (timer == 13'(RegCycles - 1))  enter(StateBias, '0);
                    StateBias: if (timer == 13'(BiasCycles - 1)) enter(StateDco, DcoRun);
                    StateDco: begin
                        if (phase == DcoManual) begin
                            if (!manual) start_band(1'b1, MidCoarse);
                        end else if (timer == 13'(DcoCycles - 1)) begin
                            if (manual) enter(StateDco, DcoManual);
                            else        start_band(1'b1, MidCoarse);
                        end
                    end

                    // Band search
                    StateBand: begin
                        case (phase)
                            BandHold:
                                if (timer == 13'(DividerHoldCycles - 1)) enter(StateBand, BandSettle);
                            BandSettle:
                                if (timer == 13'(WindowSettleCycles - 1)) begin
                                    count_start <= count;
                                    enter(StateBand, BandWindow);
                                end
                            default: begin
                                if (!band_final && (timer == 13'(WindowCycles - 1))) begin
                                    sar_code   <= sar_code_after;
                                    count_high <= count_high_after;
                                    count_low  <= count_low_after;
                                    have_high  <= have_high_after;
                                    have_low   <= have_low_after;
                                    if (sar_bit == 3'd0) begin
                                        band          <= band_chosen;
                                        band_final    <= 1'b1;
                                        counted_valid <= have_high_after && have_low_after;
                                        counted_step  <= (counted_span > 13'd31) ? 5'd31 : 5'(counted_span);
                                    end else begin
                                        sar_bit <= sar_bit - 3'd1;
                                    end
                                    enter(StateBand, BandSettle);
                                end else if (band_final && (timer == 13'(2 * WindowCycles - 1))) begin
                                    if (target_outside) begin
                                        enter(StateFail, '0);
                                        cal_fail <= 1'b1;
                                    end else begin
                                        preset_fine <= fine_preset_clamped;
                                        enter(StateAcquire, AcquireLoad);
                                    end
                                end
                            end
                        endcase
                    end

                    // Acquisition at the nominal gain
                    StateAcquire: begin
                        case (phase)
                            AcquireLoad: begin
                                quiet_count  <= '0;
                                integral_sum <= '0;
                                enter(StateAcquire, AcquireRun);
                            end
                            AcquireRun: begin
                                if (!quiet) begin
                                    quiet_count  <= '0;
                                    integral_sum <= '0;
                                end else if (quiet_count == 9'(QuietCycles - 1)) begin
                                    integral_mean <= 20'((integral_sum + 28'(integral)) >>> 8);
                                    enter(StateAcquire, AcquireFreeze);
                                end else begin
                                    quiet_count  <= quiet_count + 9'd1;
                                    integral_sum <= integral_sum + 28'(integral);
                                end
                            end
                            default:
                                if (!bypass_norm)     enter(StateNorm, NormStart);
                                else if (!bypass_hop) enter(StateHopcal, HopStart);
                                else                  enter(StateTrack, '0);
                        endcase
                    end

                    // Gain normalisation
                    StateNorm: begin
                        case (phase)
                            NormStart: begin
                                base_fine     <= fine;
                                side_high     <= fine >= MidFine;
                                crossing       <= '0;
                                in_band        <= '0;
                                cycles_reverse <= '0;
                                count_product  <= '0;
                                enter(StateNorm, NormPreset);
                            end
                            NormPreset: begin
                                if (norm_in_band && (crossing != '0) && (cycles_reverse != '1)) begin
                                    cycles_reverse <= cycles_reverse + 13'd1;
                                    if (reverse_valid) count_product <= count_product_step;
                                end
                                if (norm_position >= RangeEnd) enter(StateNorm, NormMeasure);
                            end
                            NormMeasure: begin
                                if (norm_in_band && (in_band != '1)) begin
                                    in_band       <= in_band + 13'd1;
                                    count_product <= count_product_step;
                                end
                                if (norm_position <= -RangeEnd) begin
                                    crossing <= crossing + 4'd1;
                                    if (crossing == 4'(SmallOffsetCrossings - 1)) begin
                                        cycles_small  <= in_band;
                                        in_band       <= '0;
                                        count_product <= '0;
                                    end
                                    if (crossing == 4'(SmallOffsetCrossings + LargeOffsetCrossings - 1)) begin
                                        cycles_large <= in_band;
                                        enter(StateNorm, NormRecentre);
                                    end else begin
                                        enter(StateNorm, NormPreset);
                                    end
                                end
                            end
                            default:
                                if (divide_done && (recentre_count >= 5'(RecentreCycles))) begin
                                    scale_measured <= scale_result;
                                    norm_valid     <= 1'b1;
                                    if (!bypass_hop) enter(StateHopcal, HopStart);
                                    else             enter(StateTrack, '0);
                                end
                        endcase
                    end

                    // Band step calibration
                    StateHopcal: begin
                        case (phase)
                            HopStart: begin
                                base_fine    <= fine;
                                trial_faster <= ((fine >= MidFine) && (band != 6'd0)) || (band == 6'd63);
                                move         <= hop_move(fine, ((fine >= MidFine) && (band != 6'd0)) || (band == 6'd63),
                                                         counted_lsb);
                                enter(StateHopcal, HopObserve);
                            end
                            HopObserve:
                                if (error_magnitude >= BandEdge) begin
                                    drift_up <= !error[6];
                                    crossing <= '0;
                                    in_band  <= '0;
                                    enter(StateHopcal, HopPreset);
                                end
                            HopPreset:
                                if (hop_position >= RangeEnd) enter(StateHopcal, HopMeasure);
                            HopMeasure: begin
                                if (hop_in_band && (in_band != '1)) in_band <= in_band + 13'd1;
                                if (hop_position <= -RangeEnd) begin
                                    crossing <= crossing + 4'd1;
                                    if (crossing == 4'(HopCrossings - 1)) begin
                                        cycles_small <= in_band;
                                        enter(StateHopcal, HopRecentre);
                                    end else begin
                                        enter(StateHopcal, HopPreset);
                                    end
                                end
                            end
                            default:
                                if (divide_done && (recentre_count >= 5'(RecentreCycles))) begin
                                    bandstep_measured <= bandstep_result;
                                    hop_valid         <= 1'b1;
                                    enter(StateTrack, '0);
                                end
                        endcase
                    end

                    // Tracking with band hops
                    StateTrack: begin
                        if (hop_faster || hop_slower) begin
                            band    <= hop_faster ? band - 6'd1 : band + 6'd1;
                            holdoff <= 5'(HopHoldoffCycles);
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

    // Move of the fine code for the trial hop, -+B with L - +B clamped to
    // the preset range
    function automatic logic signed [7:0] hop_move(input logic [6:0] code, input logic faster,
                                                   input logic [7:0] step);
        logic signed [9:0] wanted, lowest, highest;
        wanted  = faster ? -$signed({2'd0, step}) : $signed({2'd0, step});
        lowest  = $signed({3'd0, PresetLow}) - $signed({3'd0, code});
        highest = $signed({3'd0, PresetHigh}) - $signed({3'd0, code});
        if (wanted < lowest)       wanted = lowest;
        else if (wanted > highest) wanted = highest;
        return 8'(wanted);
    endfunction

    // --------------------------------------------------------------------------
    // Filter controls
    // --------------------------------------------------------------------------
    // These follow the present state, so the filter and the coarse register
    // below take a change on the same falling edge.

    logic [5:0] coarse_next;

    always_comb begin
        filter_hold             = 1'b1;
        filter_freeze           = 1'b0;
        filter_proportional_off = 1'b1;
        filter_load             = 1'b0;
        filter_preset           = '0;
        filter_step             = '0;
        filter_offset           = '0;
        coarse_next             = band;

        case (state)
            StateBand: begin
                filter_load = 1'b1;
                coarse_next = band_final ? band : sar_trial;
            end
            StateAcquire: begin
                case (phase)
                    AcquireLoad: begin
                        filter_load   = 1'b1;
                        filter_preset = $signed({preset_fine - MidFine, 13'd0});
                    end
                    AcquireRun: begin
                        filter_hold             = 1'b0;
                        filter_proportional_off = 1'b0;
                    end
                    default: begin
                        filter_load   = 1'b1;
                        filter_preset = integral_mean;
                    end
                endcase
            end
            StateNorm: begin
                case (phase)
                    NormPreset:   filter_offset = side_high ? 8'(PrepositionOffset) : -8'(PrepositionOffset);
                    NormMeasure:  filter_offset = (side_high ? -8'sd1 : 8'sd1)
                                                * ((crossing < 4'(SmallOffsetCrossings)) ? 8'sd8 : 8'sd16);
                    NormRecentre: filter_proportional_off = 1'b0;
                    default: ;
                endcase
            end
            StateHopcal: begin
                case (phase)
                    HopObserve, HopMeasure: begin
                        filter_offset = move;
                        coarse_next   = trial_faster ? band - 6'd1 : band + 6'd1;
                    end
                    HopPreset:   filter_offset = drift_up ? 8'(PrepositionOffset) : -8'(PrepositionOffset);
                    HopRecentre: filter_proportional_off = 1'b0;
                    default: ;
                endcase
            end
            StateTrack: begin
                filter_hold             = 1'b0;
                filter_proportional_off = 1'b0;
                if (hop_faster) begin
                    filter_step = -hop_step;
                    coarse_next = band - 6'd1;
                end else if (hop_slower) begin
                    filter_step = hop_step;
                    coarse_next = band + 6'd1;
                end
            end
            StateFail: begin
                filter_freeze = 1'b1;
                coarse_next   = coarse;
            end
            default: begin
                filter_load = 1'b1;
                coarse_next = MidCoarse;
            end
        endcase

        if (!enable) begin
            filter_freeze = 1'b0;
            filter_load   = 1'b1;
            filter_preset = '0;
            filter_step   = '0;
            filter_offset = '0;
            coarse_next   = MidCoarse;
        end else if (manual && (state != StateFail)) begin
            filter_freeze = 1'b0;
            filter_load   = 1'b1;
            filter_preset = $signed({manual_fine - MidFine, 13'd0});
            filter_step   = '0;
            filter_offset = '0;
            coarse_next   = manual_coarse;
        end
    end

    // --------------------------------------------------------------------------
    // Outputs
    // --------------------------------------------------------------------------

    always_ff @(negedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            coarse       <= MidCoarse;
            regulator_en <= 1'b0;
            bias_en      <= 1'b0;
            dco_en       <= 1'b0;
            div_rst_n    <= 1'b0;
            tracking     <= 1'b0;
        end else begin
            coarse       <= coarse_next;
            regulator_en <= enable;
            bias_en      <= enable && (state != StateReg);
            dco_en       <= enable && (state != StateReg) && (state != StateBias);
            div_rst_n    <= enable && (state != StateReg) && (state != StateBias)
                         && !((state == StateDco) && (phase == DcoRun) && (timer < 13'(DividerHoldCycles)))
                         && !((state == StateBand) && (phase == BandHold));
            tracking     <= enable && (state == StateTrack);
        end
    end

endmodule
