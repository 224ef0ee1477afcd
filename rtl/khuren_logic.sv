// ==============================================================================
// khuren_logic.sv: PLL logic top
// ==============================================================================

module khuren_logic
    import khuren_pkg::*;
(
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        pgood,
    input  logic [7:0]  q,
    input  logic        early,
    input  logic        late,
    input  logic        div_clk,
    input  logic [3:0]  j,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [5:0]  coarse,
    output logic [6:0]  fine,
    output logic [2:0]  dither,
    output logic        regulator_en,
    output logic        bias_en,
    output logic        dco_en,
    output logic        div_rst_n,
    output logic        locked,
    output logic        lost_lock,
    output logic        cal_fail,
    output logic        ref_lost,
    output logic [15:0] reg_rdata
);

    // --------------------------------------------------------------------------
    // Reset and enable
    // --------------------------------------------------------------------------

    logic       reset_n;
    logic [1:0] en_sync;
    logic       ctrl_enable;
    logic       enable;

    reset_sync reset_sync_ref (
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .reset_n (reset_n)
    );

    always_ff @(negedge ref_clk or negedge reset_n) begin
        if (!reset_n) en_sync <= 2'b00;
        else          en_sync <= {en_sync[0], en};
    end

    assign enable = en_sync[1] && ctrl_enable;

    logic [1:0] pgood_sync;

    always_ff @(negedge ref_clk or negedge reset_n) begin
        if (!reset_n) pgood_sync <= 2'b00;
        else          pgood_sync <= {pgood_sync[0], pgood};
    end

    // --------------------------------------------------------------------------
    // Registers
    // --------------------------------------------------------------------------

    logic                 manual, bypass_norm, bypass_hop;
    logic [15:0]          alpha, rho;
    logic [11:0]          lock_window;
    logic [3:0]           lock_threshold;
    logic [5:0]           manual_coarse;
    logic [6:0]           manual_fine;
    logic [15:0]          scale_nominal;
    logic [7:0]           bandstep_nominal;
    logic                 dither_enable, dither_load;
    logic [LfsrWidth-1:0] dither_seed, lfsr_state;
    logic                 lost_lock_clear;
    logic [3:0]           state;
    logic [1:0]           attempts;
    logic [15:0]          scale;
    logic [7:0]           bandstep_entry;
    logic                 bandstep_learned, hops_unavailable;
    logic [5:0]           bandstep_select;
    logic [6:0]           fine_code, holdover_fine, held_fine;
    logic [1:0]           ref_lost_sync;

    registers register_block (
        .ref_clk          (ref_clk),
        .reset_n          (reset_n),
        .reg_addr         (reg_addr),
        .reg_wdata        (reg_wdata),
        .reg_we           (reg_we),
        .state            (state),
        .locked           (locked),
        .lost_lock        (lost_lock),
        .cal_fail         (cal_fail),
        .attempts         (attempts),
        .coarse           (coarse),
        .fine             (fine),
        .scale            (scale),
        .bandstep_entry   (bandstep_entry),
        .bandstep_learned (bandstep_learned),
        .hops_unavailable (hops_unavailable),
        .ref_lost         (ref_lost_sync[1]),
        .lfsr_state       (lfsr_state),
        .ctrl_enable      (ctrl_enable),
        .manual           (manual),
        .bypass_norm      (bypass_norm),
        .bypass_hop       (bypass_hop),
        .alpha            (alpha),
        .rho              (rho),
        .lock_window      (lock_window),
        .lock_threshold   (lock_threshold),
        .manual_coarse    (manual_coarse),
        .manual_fine      (manual_fine),
        .scale_nominal    (scale_nominal),
        .bandstep_nominal (bandstep_nominal),
        .bandstep_select  (bandstep_select),
        .dither_enable    (dither_enable),
        .dither_load      (dither_load),
        .dither_seed      (dither_seed),
        .lost_lock_clear  (lost_lock_clear),
        .reg_rdata        (reg_rdata)
    );

    // --------------------------------------------------------------------------
    // Dither
    // --------------------------------------------------------------------------

    lfsr dither_sequence (
        .ref_clk (ref_clk),
        .reset_n (reset_n),
        .enable  (dither_enable),
        .load    (dither_load),
        .seed    (dither_seed),
        .state   (lfsr_state),
        .d       (dither)
    );

    // --------------------------------------------------------------------------
    // Frequency count
    // --------------------------------------------------------------------------

    logic [12:0] count;
    logic        counting;

    freq_counter counter (
        .ref_clk   (ref_clk),
        .reset_n   (reset_n),
        .div_clk   (div_clk),
        .div_rst_n (div_rst_n),
        .counting  (counting),
        .j         (j),
        .count     (count)
    );

    // --------------------------------------------------------------------------
    // Filter
    // --------------------------------------------------------------------------

    logic               filter_hold, filter_freeze, filter_proportional_off, filter_load;
    logic signed [19:0] filter_preset, integral;
    logic signed [20:0] filter_step;
    logic signed [7:0]  filter_offset;
    logic signed [6:0]  error;
    logic               flagged;

    // The dither driven now was set one falling edge ago, so it is the one the
    // TDC saw at the rising edge sampled here.
    logic [16:0] kp;
    logic [23:0] ki;

    loop_gains gains (
        .ref_clk       (ref_clk),
        .reset_n       (reset_n),
        .alpha         (alpha),
        .rho           (rho),
        .scale         (scale),
        .gain_override (1'b0),
        .kp_override   (17'd0),
        .ki_override   (24'd0),
        .kp            (kp),
        .ki            (ki)
    );

    pi_filter filter (
        .ref_clk          (ref_clk),
        .reset_n          (reset_n),
        .q                (q),
        .early            (early),
        .late             (late),
        .d_applied        (dither),
        .kp               (kp),
        .ki               (ki),
        .hold             (filter_hold),
        .freeze           (filter_freeze),
        .proportional_off (filter_proportional_off),
        .load             (filter_load),
        .preset           (filter_preset),
        .step             (filter_step),
        .offset           (filter_offset),
        .fine             (fine_code),
        .error            (error),
        .flagged          (flagged),
        .integral         (integral)
    );

    // --------------------------------------------------------------------------
    // Sequencer and lock monitor
    // --------------------------------------------------------------------------

    logic tracking;
    logic lock_held;

    sequencer control (
        .ref_clk                 (ref_clk),
        .reset_n                 (reset_n),
        .enable                  (enable),
        .manual                  (manual),
        .bypass_norm             (bypass_norm),
        .bypass_hop              (bypass_hop),
        .manual_coarse           (manual_coarse),
        .manual_fine             (manual_fine),
        .scale_nominal           (scale_nominal),
        .bandstep_nominal        (bandstep_nominal),
        .bandstep_select         (bandstep_select),
        .register_write          (reg_we),
        .pgood                   (pgood_sync[1]),
        .ref_lost                (ref_lost_sync[1]),
        .count                   (count),
        .error                   (error),
        .flagged                 (flagged),
        .fine                    (fine_code),
        .integral                (integral),
        .state                   (state),
        .regulator_en            (regulator_en),
        .bias_en                 (bias_en),
        .dco_en                  (dco_en),
        .div_rst_n               (div_rst_n),
        .counting                (counting),
        .coarse                  (coarse),
        .tracking                (tracking),
        .cal_fail                (cal_fail),
        .attempts                (attempts),
        .scale                   (scale),
        .bandstep_entry          (bandstep_entry),
        .bandstep_learned        (bandstep_learned),
        .hops_unavailable        (hops_unavailable),
        .holdover_fine           (holdover_fine),
        .filter_hold             (filter_hold),
        .filter_freeze           (filter_freeze),
        .filter_proportional_off (filter_proportional_off),
        .filter_load             (filter_load),
        .filter_preset           (filter_preset),
        .filter_step             (filter_step),
        .filter_offset           (filter_offset)
    );

    // --------------------------------------------------------------------------
    // Lost reference
    // --------------------------------------------------------------------------

    logic ref_toggle;

    always_ff @(negedge ref_clk or negedge reset_n) begin
        if (!reset_n) ref_toggle <= 1'b0;
        else          ref_toggle <= !ref_toggle;
    end

    ref_monitor reference_monitor (
        .div_clk    (div_clk),
        .reset_n    (reset_n),
        .ref_toggle (ref_toggle),
        .hold_code  (holdover_fine),
        .ref_lost   (ref_lost),
        .held_fine  (held_fine)
    );

    always_ff @(negedge ref_clk or negedge reset_n) begin
        if (!reset_n) ref_lost_sync <= 2'b00;
        else          ref_lost_sync <= {ref_lost_sync[0], ref_lost};
    end

    // The held code drives the fine bank while the reference is away.
    assign fine = ref_lost ? held_fine : fine_code;

    lock_detect lock_monitor (
        .ref_clk   (ref_clk),
        .reset_n   (reset_n),
        .armed     (tracking),
        .clear     (lost_lock_clear || !enable),
        .error     (error),
        .flagged   (flagged),
        .threshold (lock_threshold),
        .window    (lock_window),
        .locked    (lock_held),
        .lost_lock (lost_lock)
    );

    // The lock monitor runs on ref_clk and holds still while the reference
    // is away, so locked is cleared by ref_lost.
    assign locked = lock_held && !ref_lost;

endmodule
