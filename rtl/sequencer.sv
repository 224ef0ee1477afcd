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
    input  logic [7:0]         bandstep_nominal,   // fine LSB
    input  logic [5:0]         bandstep_select,    // boundary read back
    input  logic               register_write,
    input  logic               pgood,              // synchronised
    input  logic               ref_lost,           // synchronised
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
    output logic               counting,           // a frequency count is wanted
    output logic [5:0]         coarse,
    output logic               tracking,
    output logic               cal_fail,
    output logic [1:0]         attempts,
    output logic [15:0]        scale,              // unsigned 8.8, in use
    output logic [7:0]         bandstep_entry,     // fine LSB, selected boundary
    output logic               bandstep_learned,
    output logic               hops_unavailable,
    output logic [6:0]         holdover_fine,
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

    logic [4:0]  good_count;
    logic        resume_track;
    logic        resumed;
    logic signed [19:0] track_mean;
    logic [6:0]  learn_count;
    logic [5:0]  learn_boundary;
    logic        learn_faster;
    logic        supply_fail;
    logic        supply_fail_next;
    logic signed [19:0] learn_base;

    // Next state

    logic [3:0] state_next;
    logic [2:0] phase_next;
    logic [12:0] timer_next;
    logic [12:0] elapsed_next;
    logic [5:0] band_next;
    logic band_final_next;
    logic [5:0] sar_code_next;
    logic [2:0] sar_bit_next;
    logic [12:0] count_high_next;
    logic [12:0] count_low_next;
    logic [12:0] count_start_next;
    logic have_high_next;
    logic have_low_next;
    logic [4:0] counted_step_next;
    logic counted_valid_next;
    logic [6:0] preset_fine_next;
    logic [8:0] quiet_count_next;
    logic signed [27:0] integral_sum_next;
    logic [10:0] rail_count_next;
    logic signed [19:0] integral_mean_next;
    logic [6:0] base_fine_next;
    logic side_high_next;
    logic [3:0] crossing_next;
    logic [12:0] in_band_next;
    logic [25:0] count_product_next;
    logic [12:0] cycles_small_next;
    logic [12:0] cycles_large_next;
    logic [12:0] cycles_reverse_next;
    logic [4:0] recentre_count_next;
    logic trial_faster_next;
    logic signed [7:0] move_next;
    logic drift_up_next;
    logic [15:0] scale_measured_next;
    logic norm_valid_next;
    logic [15:0] bandstep_measured_next;
    logic hop_valid_next;
    logic [4:0] holdoff_next;
    logic [1:0] attempts_next;
    logic cal_fail_next;
    logic [4:0] good_count_next;
    logic resume_track_next;
    logic resumed_next;
    logic signed [19:0] track_mean_next;
    logic [6:0] learn_count_next;
    logic [5:0] learn_boundary_next;
    logic learn_faster_next;
    logic signed [19:0] learn_base_next;
    logic hops_unavailable_next;
    logic [6:0] holdover_fine_next;

    assign scale    = (norm_valid && !bypass_norm) ? scale_measured : scale_nominal;
    // --------------------------------------------------------------------------
    // Band steps
    // --------------------------------------------------------------------------
    // Boundary j lies between bands j and j + 1. Every entry reads as the
    // HOPCAL step until a hop across its boundary has taught it.

    logic [7:0]  bandstep_hop;
    logic [7:0]  bandstep_rounded;
    logic [7:0]  step_table [63];
    logic [62:0] step_learned, step_learned_next;
    logic [5:0]  lookup_boundary;
    logic [7:0]  lookup_step, lookup_step_next;
    logic        table_clear, table_write;
    logic [5:0]  write_boundary;
    logic [7:0]  write_step;

    assign bandstep_rounded = (bandstep_measured[15:8] == 8'hff) ? 8'hff
                                                                : bandstep_measured[15:8] + 8'(bandstep_measured[7]);
    assign bandstep_hop     = (hop_valid && !bypass_hop) ? bandstep_rounded : bandstep_nominal;

    // Every operand is an argument, so that the simulators' sensitivity of
    // continuous assignments sees a change of any of them.
    function automatic logic [7:0] entry(input logic [5:0] boundary, input logic learned, input logic [7:0] learned_step,
                                         input logic [7:0] hop_step_default);
        if ((boundary != 6'd63) && learned) return learned_step;
        else                                return hop_step_default;
    endfunction

    // The step of the boundary on the side the fine code leans to is looked
    // up a cycle ahead, because a hop needs the code far from the middle.
    assign lookup_boundary  = (fine >= MidFine) ? band - 6'd1 : band;
    assign lookup_step_next = entry(lookup_boundary, step_learned[lookup_boundary], step_table[lookup_boundary],
                                    bandstep_hop);

    always_comb begin
        step_learned_next = step_learned;
        if (table_clear)      step_learned_next = '0;
        else if (table_write) step_learned_next[write_boundary] = 1'b1;
    end

    // Every row has its own gate, which passes only the edge that writes it.
    // The rows take the ordinary reset, which saves a tie cell each. The row
    // gates take the sequencer's gated clock, which is open whenever a step
    // is learned, so their cells see no clock in TRACK between hops.
    logic        sequencer_clock;
    logic [62:0] row_write;
    logic [62:0] row_clock;

    for (genvar row = 0; row < 63; row++) begin : rows
        assign row_write[row] = table_write && (write_boundary == 6'(row));

        clock_gate row_gate (
            .clock  (sequencer_clock),
            .enable (row_write[row]),
            .gated  (row_clock[row])
        );

        always_ff @(negedge row_clock[row] or negedge reset_n) begin
            if (!reset_n) step_table[row] <= '0;
            else          step_table[row] <= write_step;
        end
    end

    // The read-back of the selected entry is registered, so it follows a new
    // select or a learned step one cycle late. The bus read through the 63-row
    // multiplexer does not fit in the half cycle of a register read.
    logic [7:0] bandstep_entry_next;
    logic       bandstep_learned_next;

    assign bandstep_entry_next   = entry(bandstep_select, step_learned[bandstep_select], step_table[bandstep_select],
                                         bandstep_hop);
    assign bandstep_learned_next = (bandstep_select != 6'd63) && step_learned[bandstep_select];

    // Table read gate
    // Both reads change only in the cycle after a write to the sequencer's
    // registers, the table or the register block, which refresh marks, or
    // when the fine code moves to the other side of the middle.
    logic refresh;
    logic lookup_high;
    logic read_active;
    logic read_clock;

    assign read_active = refresh || ((fine >= MidFine) != lookup_high);

    clock_gate read_gate (
        .clock  (ref_clk),
        .enable (read_active),
        .gated  (read_clock)
    );

    always_ff @(negedge read_clock or negedge reset_n) begin
        if (!reset_n) begin
            lookup_high      <= 1'b0;
            lookup_step      <= '0;
            bandstep_entry   <= '0;
            bandstep_learned <= 1'b0;
        end else begin
            lookup_high      <= fine >= MidFine;
            lookup_step      <= lookup_step_next;
            bandstep_entry   <= bandstep_entry_next;
            bandstep_learned <= bandstep_learned_next;
        end
    end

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
    logic [5:0]         sar_code_above;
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
    assign sar_code_above = sar_accept ? sar_trial + 6'd1 : sar_code + 6'd1;

    // Span between the counts of the two final bands. Both sums hold still
    // for the whole window before the span is taken, so registered copies
    // take an adder off the path from count.
    logic [12:0] start_plus_low_next, high_plus_start_next;

    assign start_plus_low_next  = count_start + count_low;
    assign high_plus_start_next = count_high + count_start;

    assign counted_span = sar_accept ? count - start_plus_low : high_plus_start - count;

    always_comb begin
        if (!have_high_after)      band_chosen = 6'd0;
        else if (!have_low_after)  band_chosen = sar_code_after;
        else if (nearer_high)      band_chosen = sar_code_after;
        else                       band_chosen = sar_code_above;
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
    logic [19:0] divisor_next;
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

    // The divider takes its divisor at the start, which keeps the
    // multiplications off the divider's loop.
    divider #(.Width(40), .DivisorWidth(20)) gain_divider (
        .ref_clk       (ref_clk),
        .reset_n       (reset_n),
        .start         (divide_start),
        .dividend      (dividend),
        .divisor       (divisor_next),
        .busy          (divide_busy),
        .quotient      (quotient),
        .quotient_next (quotient_next)
    );

    logic [15:0]        scale_result;
    logic [15:0]        bandstep_result;
    logic [7:0]         move_magnitude;
    logic [9:0]         counted_product;
    logic [6:0]         counted_limited, counted_limited_next;
    logic [7:0]         counted_lsb;
    logic               scale_small;       // result below 1.0
    logic               bandstep_plausible;
    logic               bandstep_wide;

    // Counted band step for the trial hop, nominal when the search gave none.
    // The step is found in BAND and read in HOPCAL, so its product is
    // registered.
    assign counted_product = 10'(counted_step) * 10'(FineLsbPerCount);
    assign counted_lsb     = counted_valid ? {1'b0, counted_limited} : bandstep_nominal;
    assign move_magnitude  = move[7] ? 8'(-move) : 8'(move);
    assign scale_result    = (quotient > 40'hffff) ? 16'hffff : quotient[15:0];

    assign counted_limited_next = (counted_product > 10'd127) ? 7'd127 : counted_product[6:0];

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
    logic signed [20:0] bandstep_early, bandstep_early_next;

    assign bandstep_early_next = band_step(quotient_next, move_magnitude, trial_faster != drift_up);

    // A step of 128 LSB or more leaves no overlap between neighbouring bands,
    // so the part stays in its band without hops rather than failing.
    assign bandstep_result    = (bandstep_early >= 21'sd65536) ? 16'hffff : bandstep_early[15:0];
    assign bandstep_plausible = bandstep_early >= 21'sd4096;
    assign bandstep_wide      = bandstep_early >= 21'sd32768;
    assign scale_small        = quotient[39:8] == '0;

    // --------------------------------------------------------------------------
    // Band hops in TRACK
    // --------------------------------------------------------------------------
    // The code leaves 64 +- (B/2 + 8), and the integrator moves by B with the
    // coarse code, so the hop lands 16 LSB inside the far edge of the window.
    // B is the step of the boundary crossed.

    logic [7:0]         hop_half_width;
    logic               hop_allowed, hop_faster, hop_slower;
    logic signed [20:0] hop_step;

    assign hop_half_width = {1'b0, lookup_step[7:1]} + 8'd8;
    assign hop_allowed    = (state == StateTrack) && (holdoff == 5'd0) && !hops_unavailable && !lookup_step[7];
    assign hop_faster     = hop_allowed && (band != 6'd0) && ({1'b0, fine} > 8'd64 + hop_half_width);
    assign hop_slower     = hop_allowed && (band != 6'd63) && ({1'b0, fine} + hop_half_width < 8'd64);
    assign hop_step       = $signed({1'b0, lookup_step[6:0], 13'd0});

    // The entry of the boundary just crossed takes the integrator's change
    // over the LearnCycles after the hop. A hop that took the phase out of the
    // TDC's range settles late, so every flag restarts the count, and the
    // change is taken only once the loop has been quiet for a while.
    logic signed [20:0] learn_change;
    logic signed [20:0] learn_magnitude;
    logic [7:0]         learn_rounded;

    assign learn_change    = 21'(integral) - 21'(learn_base);
    assign learn_magnitude = learn_faster ? -learn_change : learn_change;
    assign learn_rounded   = learn_magnitude[20] ? 8'd0 : 8'((22'(learn_magnitude) + 22'sd4096) >>> 13);

    // Holdover code floor(64.5 + mean), which lies from 2^12 to 2^20 + 2^12
    logic [20:0] mean_code;

    assign mean_code = 21'(21'(track_mean) + 21'sd528384);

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

    function automatic void enter(input logic [3:0] next_state, input logic [2:0] next_phase);
        state_next  = next_state;
        phase_next  = next_phase;
        timer_next  = '0;
        if (next_state != state) elapsed_next  = '0;
    endfunction

    function automatic void start_band(input logic full, input logic [5:0] start);
        enter(StateBand, BandHold);
        band_next           = start;
        band_final_next     = !full;
        sar_code_next       = '0;
        sar_bit_next        = 3'd5;
        have_high_next      = 1'b0;
        have_low_next       = 1'b0;
        norm_valid_next     = 1'b0;
        hop_valid_next      = 1'b0;
        hops_unavailable_next = 1'b0;
        resumed_next        = 1'b0;
        table_clear         = 1'b1;
    endfunction

    always_comb begin
        state_next             = state;
        phase_next             = phase;
        timer_next             = timer;
        elapsed_next           = elapsed;
        band_next              = band;
        band_final_next        = band_final;
        sar_code_next          = sar_code;
        sar_bit_next           = sar_bit;
        count_high_next        = count_high;
        count_low_next         = count_low;
        count_start_next       = count_start;
        have_high_next         = have_high;
        have_low_next          = have_low;
        counted_step_next      = counted_step;
        counted_valid_next     = counted_valid;
        preset_fine_next       = preset_fine;
        quiet_count_next       = quiet_count;
        integral_sum_next      = integral_sum;
        rail_count_next        = rail_count;
        integral_mean_next     = integral_mean;
        base_fine_next         = base_fine;
        side_high_next         = side_high;
        crossing_next          = crossing;
        in_band_next           = in_band;
        count_product_next     = count_product;
        cycles_small_next      = cycles_small;
        cycles_large_next      = cycles_large;
        cycles_reverse_next    = cycles_reverse;
        recentre_count_next    = recentre_count;
        trial_faster_next      = trial_faster;
        move_next              = move;
        drift_up_next          = drift_up;
        scale_measured_next    = scale_measured;
        norm_valid_next        = norm_valid;
        bandstep_measured_next = bandstep_measured;
        hop_valid_next         = hop_valid;
        holdoff_next           = holdoff;
        attempts_next          = attempts;
        cal_fail_next          = cal_fail;
        supply_fail_next       = supply_fail;
        good_count_next        = good_count;
        resume_track_next      = resume_track;
        resumed_next           = resumed;
        track_mean_next        = track_mean;
        learn_count_next       = learn_count;
        learn_boundary_next    = learn_boundary;
        learn_faster_next      = learn_faster;
        learn_base_next        = learn_base;
        hops_unavailable_next  = hops_unavailable;
        holdover_fine_next     = holdover_fine;
        table_clear            = 1'b0;
        table_write            = 1'b0;
        write_boundary         = learn_boundary;
        write_step             = learn_rounded;

        if (!enable) begin
            state_next              = StateReg;
            phase_next              = '0;
            timer_next              = '0;
            elapsed_next            = '0;
            band_next               = MidCoarse;
            counted_valid_next      = 1'b0;
            norm_valid_next         = 1'b0;
            hop_valid_next          = 1'b0;
            attempts_next           = '0;
            cal_fail_next           = 1'b0;
            supply_fail_next        = 1'b0;
            good_count_next         = '0;
            resumed_next            = 1'b0;
            learn_count_next        = '0;
            hops_unavailable_next   = 1'b0;
            table_clear             = 1'b1;
        end else begin
            // TRACK reads neither count, and every way out of it clears
            // both, so they stand still there.
            if (state != StateTrack) begin
                if (timer != '1)   timer_next    = timer + 13'd1;
                if (elapsed != '1) elapsed_next  = elapsed + 13'd1;
            end

            // TRACK reads the quiet count only at the end of a learning
            // window, which counts for at least 63 cycles, so the count
            // stands still between hops and still saturates or clears as it
            // would have. Outside TRACK it is read 31 cycles or more after
            // TRACK is left, by which time it no longer depends on the
            // cycles it did not count.
            if ((state != StateTrack) || (learn_count != '0)) begin
                if (!quiet)                     recentre_count_next  = '0;
                else if (recentre_count != '1)  recentre_count_next  = recentre_count + 5'd1;
            end

            if (!at_rail)                   rail_count_next  = '0;
            else if (rail_count != '1)      rail_count_next  = rail_count + 11'd1;
            if (holdoff != '0)              holdoff_next  = holdoff - 5'd1;

            // holdover code
            if (state == StateTrack) track_mean_next = track_mean + ((integral - track_mean) >>> MeanShift);
            else                     track_mean_next = integral;
            if (state != StateTrack) holdover_fine_next = fine;
            else if (mean_code[20])  holdover_fine_next = 7'd127;
            else                     holdover_fine_next = mean_code[19:13];

            // band step learning
            if (state != StateTrack) begin
                learn_count_next = '0;
            end else if ((learn_count != '0) && flagged) begin
                learn_count_next = 7'(LearnCycles);
            end else if (learn_count > 7'd1) begin
                learn_count_next = learn_count - 7'd1;
            end else if ((learn_count == 7'd1) && (recentre_count >= 5'(RecentreCycles))) begin
                learn_count_next = '0;
                if ((learn_rounded >= 8'd16) && !learn_rounded[7]) table_write = 1'b1;
            end

            if (ref_lost && (state >= StateBand) && (state != StateFail) && (state != StateHold)) begin
                // Holdover until the reference returns
                enter(StateHold, '0);
                resume_track_next = state == StateTrack;
                preset_fine_next  = holdover_fine;
            end else if (failure) begin
                // Retry from the neighbouring band on the side of the rail
                if ((attempts == 2'(MaxAttempts - 1))
                        || (fail_high && (band == 6'd0)) || (!fail_high && (band == 6'd63))) begin
                    enter(StateFail, '0);
                    attempts_next  = attempts + 2'd1;
                    cal_fail_next  = 1'b1;
                end else begin
                    attempts_next  = attempts + 2'd1;
                    start_band(1'b0, fail_high ? band - 6'd1 : band + 6'd1);
                end
            end else if (manual && (state > StateDco) && (state != StateFail)) begin
                enter(StateDco, DcoManual);
            end else begin
                case (state)

                    // Supplies and oscillator
                    StateReg: begin
                        if (!pgood)                good_count_next = '0;
                        else if (good_count != '1) good_count_next = good_count + 5'd1;
                        if (pgood && (good_count == 5'(PgoodCycles - 1))) begin
                            enter(StateBias, '0);
                        end else if (timer == 13'(RegLimitCycles - 1)) begin
                            enter(StateFail, '0);
                            cal_fail_next    = 1'b1;
                            supply_fail_next = 1'b1;
                        end
                    end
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
                                    count_start_next  = count;
                                    enter(StateBand, BandWindow);
                                end
                            default: begin
                                if (!band_final && (timer == 13'(WindowCycles - 1))) begin
                                    sar_code_next    = sar_code_after;
                                    count_high_next  = count_high_after;
                                    count_low_next   = count_low_after;
                                    have_high_next   = have_high_after;
                                    have_low_next    = have_low_after;
                                    if (sar_bit == 3'd0) begin
                                        band_next           = band_chosen;
                                        band_final_next     = 1'b1;
                                        counted_valid_next  = have_high_after && have_low_after;
                                        counted_step_next   = (counted_span > 13'd31) ? 5'd31 : 5'(counted_span);
                                    end else begin
                                        sar_bit_next  = sar_bit - 3'd1;
                                    end
                                    enter(StateBand, BandSettle);
                                end else if (band_final && (timer == 13'(2 * WindowCycles - 1))) begin
                                    if (target_outside) begin
                                        enter(StateFail, '0);
                                        cal_fail_next  = 1'b1;
                                    end else begin
                                        preset_fine_next  = fine_preset_clamped;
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
                                quiet_count_next   = '0;
                                integral_sum_next  = '0;
                                enter(StateAcquire, AcquireRun);
                            end
                            AcquireRun: begin
                                if (!quiet) begin
                                    quiet_count_next   = '0;
                                    integral_sum_next  = '0;
                                end else if (quiet_count == 9'(QuietCycles - 1)) begin
                                    integral_mean_next  = 20'((integral_sum + 28'(integral)) >>> 8);
                                    enter(StateAcquire, AcquireFreeze);
                                end else begin
                                    quiet_count_next   = quiet_count + 9'd1;
                                    integral_sum_next  = integral_sum + 28'(integral);
                                end
                            end
                            default: begin
                                // After a holdover the gain scale and band steps still hold.
                                if (resumed && norm_valid && hop_valid) enter(StateTrack, '0);
                                else if (!bypass_norm)                  enter(StateNorm, NormStart);
                                else if (!bypass_hop)                   enter(StateHopcal, HopStart);
                                else                                    enter(StateTrack, '0);
                                resumed_next = 1'b0;
                            end
                        endcase
                    end

                    // Gain normalisation
                    StateNorm: begin
                        case (phase)
                            NormStart: begin
                                base_fine_next      = fine;
                                side_high_next      = fine >= MidFine;
                                crossing_next        = '0;
                                in_band_next         = '0;
                                cycles_reverse_next  = '0;
                                count_product_next   = '0;
                                enter(StateNorm, NormPreset);
                            end
                            NormPreset: begin
                                if (norm_in_band && (crossing != '0) && (cycles_reverse != '1)) begin
                                    cycles_reverse_next  = cycles_reverse + 13'd1;
                                    if (reverse_valid) count_product_next  = count_product_step;
                                end
                                if (norm_position >= RangeEnd) enter(StateNorm, NormMeasure);
                            end
                            NormMeasure: begin
                                if (norm_in_band && (in_band != '1)) begin
                                    in_band_next        = in_band + 13'd1;
                                    count_product_next  = count_product_step;
                                end
                                if (norm_position <= -RangeEnd) begin
                                    crossing_next  = crossing + 4'd1;
                                    if (crossing == 4'(SmallOffsetCrossings - 1)) begin
                                        cycles_small_next   = in_band;
                                        in_band_next        = '0;
                                        count_product_next  = '0;
                                    end
                                    if (crossing == 4'(SmallOffsetCrossings + LargeOffsetCrossings - 1)) begin
                                        cycles_large_next  = in_band;
                                        enter(StateNorm, NormRecentre);
                                    end else begin
                                        enter(StateNorm, NormPreset);
                                    end
                                end
                            end
                            default:
                                if (divide_done && (recentre_count >= 5'(RecentreCycles))) begin
                                    scale_measured_next  = scale_result;
                                    norm_valid_next      = 1'b1;
                                    if (!bypass_hop) enter(StateHopcal, HopStart);
                                    else             enter(StateTrack, '0);
                                end
                        endcase
                    end

                    // Band step calibration
                    StateHopcal: begin
                        case (phase)
                            HopStart: begin
                                base_fine_next     = fine;
                                trial_faster_next  = ((fine >= MidFine) && (band != 6'd0)) || (band == 6'd63);
                                move_next          = hop_move(fine, ((fine >= MidFine) && (band != 6'd0)) || (band == 6'd63),
                                                         counted_lsb);
                                enter(StateHopcal, HopObserve);
                            end
                            // A trial band that lands within a fraction of an LSB
                            // of the target drifts too slowly to measure inside the
                            // state's time limit. Its step is then taken as the move
                            // itself, with the in-band count at its largest.
                            HopObserve:
                                if (error_magnitude >= BandEdge) begin
                                    drift_up_next  = !error[6];
                                    crossing_next  = '0;
                                    in_band_next   = '0;
                                    enter(StateHopcal, HopPreset);
                                end else if (timer >= 13'(HopQuietCycles - 1)) begin
                                    cycles_small_next  = '1;
                                    enter(StateHopcal, HopRecentre);
                                end
                            HopPreset:
                                if (hop_position >= RangeEnd) enter(StateHopcal, HopMeasure);
                            HopMeasure: begin
                                if (hop_in_band && (in_band != '1)) in_band_next  = in_band + 13'd1;
                                if ((hop_position > -RangeEnd) && (timer >= 13'(HopQuietCycles - 1))) begin
                                    cycles_small_next  = '1;
                                    enter(StateHopcal, HopRecentre);
                                end else if (hop_position <= -RangeEnd) begin
                                    crossing_next  = crossing + 4'd1;
                                    if (crossing == 4'(HopCrossings - 1)) begin
                                        cycles_small_next  = in_band;
                                        enter(StateHopcal, HopRecentre);
                                    end else begin
                                        enter(StateHopcal, HopPreset);
                                    end
                                end
                            end
                            default:
                                if (divide_done && (recentre_count >= 5'(RecentreCycles))) begin
                                    bandstep_measured_next  = bandstep_result;
                                    hop_valid_next          = 1'b1;
                                    hops_unavailable_next   = bandstep_wide;
                                    table_clear             = 1'b1;
                                    enter(StateTrack, '0);
                                end
                        endcase
                    end

                    // Tracking with band hops
                    StateTrack: begin
                        if (hop_faster || hop_slower) begin
                            band_next           = hop_faster ? band - 6'd1 : band + 6'd1;
                            holdoff_next        = 5'(HopHoldoffCycles);
                            learn_count_next    = 7'(LearnCycles);
                            learn_boundary_next = lookup_boundary;
                            learn_faster_next   = hop_faster;
                            learn_base_next     = integral;
                        end
                    end

                    // Holdover, codes held at the integrator's mean
                    StateHold: begin
                        if (!ref_lost) begin
                            if (resume_track) begin
                                enter(StateAcquire, AcquireLoad);
                                resumed_next = 1'b1;
                            end else begin
                                start_band(1'b1, MidCoarse);
                            end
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
    // The controls are registered from the next state, so they reach the
    // filter with the TDC word of the same edge and take no decode time from
    // its cycle. The coarse code is registered from the present state, so
    // both change on the same falling edge.

    logic [5:0]         coarse_next;
    logic               hold_next, freeze_next, proportional_off_next, load_next;
    logic signed [19:0] preset_next;
    logic signed [20:0] step_next;
    logic signed [7:0]  offset_next;

    always_comb begin
        coarse_next = band;
        case (state)
            StateBand:   coarse_next = band_final ? band : sar_trial;
            StateHopcal: if ((phase == HopObserve) || (phase == HopMeasure))
                             coarse_next = trial_faster ? band - 6'd1 : band + 6'd1;
            StateTrack:  coarse_next = band;
            StateFail,
            StateHold:   coarse_next = coarse;
            StateAcquire,
            StateNorm:   coarse_next = band;
            default:     coarse_next = MidCoarse;
        endcase
        if (!enable)                              coarse_next = MidCoarse;
        else if (manual && (state != StateFail)) coarse_next = manual_coarse;
    end

    always_comb begin
        hold_next             = 1'b1;
        freeze_next           = 1'b0;
        proportional_off_next = 1'b1;
        load_next             = 1'b0;
        preset_next           = '0;
        step_next             = '0;
        offset_next           = '0;

        case (state_next)
            StateBand: load_next = 1'b1;
            StateAcquire: begin
                case (phase_next)
                    AcquireLoad: begin
                        load_next   = 1'b1;
                        preset_next = $signed({preset_fine_next - MidFine, 13'd0});
                    end
                    AcquireRun: begin
                        hold_next             = 1'b0;
                        proportional_off_next = 1'b0;
                    end
                    default: begin
                        load_next   = 1'b1;
                        preset_next = integral_mean_next;
                    end
                endcase
            end
            StateNorm: begin
                case (phase_next)
                    NormPreset:   offset_next = side_high_next ? 8'(PrepositionOffset) : -8'(PrepositionOffset);
                    NormMeasure:  offset_next = (side_high_next ? -8'sd1 : 8'sd1)
                                              * ((crossing_next < 4'(SmallOffsetCrossings)) ? 8'sd8 : 8'sd16);
                    NormRecentre: proportional_off_next = 1'b0;
                    default: ;
                endcase
            end
            StateHopcal: begin
                case (phase_next)
                    HopObserve, HopMeasure: offset_next = move_next;
                    HopPreset:   offset_next = drift_up_next ? 8'(PrepositionOffset) : -8'(PrepositionOffset);
                    HopRecentre: proportional_off_next = 1'b0;
                    default: ;
                endcase
            end
            StateTrack: begin
                hold_next             = 1'b0;
                proportional_off_next = 1'b0;
                if (band_next != band) step_next = hop_faster ? -hop_step : hop_step;
            end
            StateHold: begin
                load_next   = 1'b1;
                preset_next = $signed({preset_fine_next - MidFine, 13'd0});
            end
            StateFail: freeze_next = 1'b1;
            default:   load_next = 1'b1;
        endcase

        if (!enable) begin
            freeze_next = 1'b0;
            load_next   = 1'b1;
            preset_next = '0;
            step_next   = '0;
            offset_next = '0;
        end else if (manual && (state_next != StateFail)) begin
            freeze_next = 1'b0;
            load_next   = 1'b1;
            preset_next = $signed({manual_fine - MidFine, 13'd0});
            step_next   = '0;
            offset_next = '0;
        end
    end

    // --------------------------------------------------------------------------
    // Outputs
    // --------------------------------------------------------------------------

    logic regulator_en_next, bias_en_next, dco_en_next, div_rst_n_next, tracking_next, counting_next;

    assign regulator_en_next = enable;
    assign bias_en_next      = enable && (state != StateReg) && !supply_fail;
    assign dco_en_next       = enable && (state != StateReg) && (state != StateBias) && !supply_fail;
    assign div_rst_n_next    = enable && (state != StateReg) && (state != StateBias) && !supply_fail
                            && !((state == StateDco) && (phase == DcoRun) && (timer < 13'(DividerHoldCycles)))
                            && !((state == StateBand) && (phase == BandHold));
    assign tracking_next     = enable && (state == StateTrack);

    // The band search reads the count, and DCO counts as well, so that the
    // count of a part held at manual codes can be read.
    assign counting_next     = enable && ((state == StateDco) || (state == StateBand));

    // --------------------------------------------------------------------------
    // Sequencer clock gate
    // --------------------------------------------------------------------------
    // In TRACK between hops the sequencer's registers hold, except those of
    // the holdover code. The gate stays open in every cycle that leaves or
    // enters TRACK and in the first cycle of it, because the outputs are
    // registered from the present state. In TRACK it also opens from a hop
    // until the step is learned and while the code sits at a rail.
    logic steady, steady_before;
    logic hop_window, rail_window;
    logic sequencer_active;

    assign steady           = (state == StateTrack) && (state_next == StateTrack);
    assign hop_window       = hop_faster || hop_slower || (holdoff != '0) || (learn_count != '0);
    assign rail_window      = at_rail || (rail_count != '0);
    assign sequencer_active = !steady || !steady_before || hop_window || rail_window;

    clock_gate sequencer_gate (
        .clock  (ref_clk),
        .enable (sequencer_active),
        .gated  (sequencer_clock)
    );

    // --------------------------------------------------------------------------
    // Free-running registers
    // --------------------------------------------------------------------------
    // refresh opens the table read gate in the cycle after any register that
    // the reads depend on may have changed.

    always_ff @(negedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            track_mean    <= '0;
            steady_before <= 1'b0;
            refresh       <= 1'b1;
        end else begin
            track_mean    <= track_mean_next;
            steady_before <= steady;
            refresh       <= sequencer_active || register_write;
        end
    end

    // Holdover code gate
    // The code follows the integrator's mean, which crosses a code step
    // only now and then in TRACK, so the gate opens on a change alone.
    logic holdover_changed;
    logic holdover_clock;

    assign holdover_changed = holdover_fine_next != holdover_fine;

    clock_gate holdover_gate (
        .clock  (ref_clk),
        .enable (holdover_changed),
        .gated  (holdover_clock)
    );

    always_ff @(negedge holdover_clock or negedge reset_n) begin
        if (!reset_n) holdover_fine <= MidFine;
        else          holdover_fine <= holdover_fine_next;
    end

    // --------------------------------------------------------------------------
    // Gated registers
    // --------------------------------------------------------------------------

    // Sequence and tracking
    always_ff @(negedge sequencer_clock or negedge reset_n) begin
        if (!reset_n) begin
            state          <= StateReg;
            phase          <= '0;
            timer          <= '0;
            elapsed        <= '0;
            band           <= MidCoarse;
            rail_count     <= '0;
            recentre_count <= '0;
            holdoff        <= '0;
            learn_count    <= '0;
            learn_boundary <= '0;
            learn_faster   <= 1'b0;
            learn_base     <= '0;
            step_learned   <= '0;
        end else begin
            state          <= state_next;
            phase          <= phase_next;
            timer          <= timer_next;
            elapsed        <= elapsed_next;
            band           <= band_next;
            rail_count     <= rail_count_next;
            recentre_count <= recentre_count_next;
            holdoff        <= holdoff_next;
            learn_count    <= learn_count_next;
            learn_boundary <= learn_boundary_next;
            learn_faster   <= learn_faster_next;
            learn_base     <= learn_base_next;
            step_learned   <= step_learned_next;
        end
    end

    // Calibration
    always_ff @(negedge sequencer_clock or negedge reset_n) begin
        if (!reset_n) begin
            band_final        <= 1'b0;
            sar_code          <= '0;
            sar_bit           <= 3'd5;
            count_high        <= '0;
            count_low         <= '0;
            count_start       <= '0;
            start_plus_low    <= '0;
            high_plus_start   <= '0;
            have_high         <= 1'b0;
            have_low          <= 1'b0;
            counted_step      <= '0;
            counted_valid     <= 1'b0;
            counted_limited   <= '0;
            preset_fine       <= MidFine;
            quiet_count       <= '0;
            integral_sum      <= '0;
            integral_mean     <= '0;
            base_fine         <= MidFine;
            side_high         <= 1'b0;
            crossing          <= '0;
            in_band           <= '0;
            count_product     <= '0;
            cycles_small      <= '0;
            cycles_large      <= '0;
            cycles_reverse    <= '0;
            trial_faster      <= 1'b0;
            move              <= '0;
            drift_up          <= 1'b0;
            scale_measured    <= '0;
            norm_valid        <= 1'b0;
            bandstep_early    <= '0;
            bandstep_measured <= '0;
            hop_valid         <= 1'b0;
            attempts          <= '0;
            cal_fail          <= 1'b0;
            supply_fail       <= 1'b0;
            good_count        <= '0;
            resume_track      <= 1'b0;
            resumed           <= 1'b0;
            hops_unavailable  <= 1'b0;
        end else begin
            band_final        <= band_final_next;
            sar_code          <= sar_code_next;
            sar_bit           <= sar_bit_next;
            count_high        <= count_high_next;
            count_low         <= count_low_next;
            count_start       <= count_start_next;
            start_plus_low    <= start_plus_low_next;
            high_plus_start   <= high_plus_start_next;
            have_high         <= have_high_next;
            have_low          <= have_low_next;
            counted_step      <= counted_step_next;
            counted_valid     <= counted_valid_next;
            counted_limited   <= counted_limited_next;
            preset_fine       <= preset_fine_next;
            quiet_count       <= quiet_count_next;
            integral_sum      <= integral_sum_next;
            integral_mean     <= integral_mean_next;
            base_fine         <= base_fine_next;
            side_high         <= side_high_next;
            crossing          <= crossing_next;
            in_band           <= in_band_next;
            count_product     <= count_product_next;
            cycles_small      <= cycles_small_next;
            cycles_large      <= cycles_large_next;
            cycles_reverse    <= cycles_reverse_next;
            trial_faster      <= trial_faster_next;
            move              <= move_next;
            drift_up          <= drift_up_next;
            scale_measured    <= scale_measured_next;
            norm_valid        <= norm_valid_next;
            bandstep_early    <= bandstep_early_next;
            bandstep_measured <= bandstep_measured_next;
            hop_valid         <= hop_valid_next;
            attempts          <= attempts_next;
            cal_fail          <= cal_fail_next;
            supply_fail       <= supply_fail_next;
            good_count        <= good_count_next;
            resume_track      <= resume_track_next;
            resumed           <= resumed_next;
            hops_unavailable  <= hops_unavailable_next;
        end
    end

    // Filter controls and outputs
    always_ff @(negedge sequencer_clock or negedge reset_n) begin
        if (!reset_n) begin
            filter_hold             <= 1'b1;
            filter_freeze           <= 1'b0;
            filter_proportional_off <= 1'b1;
            filter_load             <= 1'b1;
            filter_preset           <= '0;
            filter_step             <= '0;
            filter_offset           <= '0;
            coarse                  <= MidCoarse;
            regulator_en            <= 1'b0;
            bias_en                 <= 1'b0;
            dco_en                  <= 1'b0;
            div_rst_n               <= 1'b0;
            tracking                <= 1'b0;
            counting                <= 1'b0;
        end else begin
            filter_hold             <= hold_next;
            filter_freeze           <= freeze_next;
            filter_proportional_off <= proportional_off_next;
            filter_load             <= load_next;
            filter_preset           <= preset_next;
            filter_step             <= step_next;
            filter_offset           <= offset_next;
            coarse                  <= coarse_next;
            regulator_en            <= regulator_en_next;
            bias_en                 <= bias_en_next;
            dco_en                  <= dco_en_next;
            div_rst_n               <= div_rst_n_next;
            tracking                <= tracking_next;
            counting                <= counting_next;
        end
    end

    // --------------------------------------------------------------------------
    // Gate checks
    // --------------------------------------------------------------------------
    // A register that would change while its gate is closed would lose the
    // change, so simulation stops on it.
`ifndef SYNTHESIS
    always @(negedge ref_clk) begin
        if (reset_n && !sequencer_active
                && ({state, phase, timer, elapsed, band, rail_count, recentre_count, holdoff, learn_count,
                     learn_boundary, learn_faster, learn_base, step_learned}
                    != {state_next, phase_next, timer_next, elapsed_next, band_next, rail_count_next,
                        recentre_count_next, holdoff_next, learn_count_next, learn_boundary_next, learn_faster_next,
                        learn_base_next, step_learned_next}))
            $fatal(1, "sequencer: a sequence register moved while its clock was stopped");

        if (reset_n && !sequencer_active
                && ({band_final, sar_code, sar_bit, count_high, count_low, count_start, start_plus_low,
                     high_plus_start, have_high, have_low, counted_step, counted_valid, counted_limited, preset_fine,
                     quiet_count, integral_sum, integral_mean, base_fine, side_high, crossing, in_band, count_product,
                     cycles_small, cycles_large, cycles_reverse, trial_faster, move, drift_up, scale_measured,
                     norm_valid, bandstep_early, bandstep_measured, hop_valid, attempts, cal_fail, supply_fail,
                     good_count, resume_track, resumed, hops_unavailable}
                    != {band_final_next, sar_code_next, sar_bit_next, count_high_next, count_low_next,
                        count_start_next, start_plus_low_next, high_plus_start_next, have_high_next, have_low_next,
                        counted_step_next, counted_valid_next, counted_limited_next, preset_fine_next,
                        quiet_count_next, integral_sum_next, integral_mean_next, base_fine_next, side_high_next,
                        crossing_next, in_band_next, count_product_next, cycles_small_next, cycles_large_next,
                        cycles_reverse_next, trial_faster_next, move_next, drift_up_next, scale_measured_next,
                        norm_valid_next, bandstep_early_next, bandstep_measured_next, hop_valid_next, attempts_next,
                        cal_fail_next, supply_fail_next, good_count_next, resume_track_next, resumed_next,
                        hops_unavailable_next}))
            $fatal(1, "sequencer: a calibration register moved while its clock was stopped");

        if (reset_n && !sequencer_active
                && ({filter_hold, filter_freeze, filter_proportional_off, filter_load, filter_preset, filter_step,
                     filter_offset, coarse, regulator_en, bias_en, dco_en, div_rst_n, tracking, counting}
                    != {hold_next, freeze_next, proportional_off_next, load_next, preset_next, step_next,
                        offset_next, coarse_next, regulator_en_next, bias_en_next, dco_en_next, div_rst_n_next,
                        tracking_next, counting_next}))
            $fatal(1, "sequencer: a filter control or output moved while its clock was stopped");

        if (reset_n && !sequencer_active && table_write)
            $fatal(1, "sequencer: a band step was learned while the row clocks were stopped");

        if (reset_n && !read_active
                && ({lookup_high, lookup_step, bandstep_entry, bandstep_learned}
                    != {fine >= MidFine, lookup_step_next, bandstep_entry_next, bandstep_learned_next}))
            $fatal(1, "sequencer: a table read moved while its clock was stopped");
    end
`endif

endmodule
