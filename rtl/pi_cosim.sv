// ==============================================================================
// pi_cosim.sv: d_cosim shell of the PI filter and dither
// ==============================================================================

// vlnggen sorts the ports of the top module, so every signal is packed into one
// input and one output vector. The shim sets and reads bits with an int shift,
// which limits each vector to 32 bits.
module pi_cosim
    import khuren_pkg::*;
#(
    parameter bit Dither = 1'b1
) (
    input  logic [31:0] inputs,
    output logic [23:0] outputs
);

    // --------------------------------------------------------------------------
    // Input map
    // --------------------------------------------------------------------------

    logic       ref_clk;
    logic       rst_n;
    logic       early;
    logic       late;
    logic [7:0] q;
    logic [6:0] preset_code;
    logic [6:0] kp_field;       // unsigned 4.3
    logic [5:0] ki_field;       // unsigned 0.6

    assign ref_clk     = inputs[31];
    assign rst_n       = inputs[30];
    assign early       = inputs[29];
    assign late        = inputs[28];
    assign q           = inputs[27:20];
    assign preset_code = inputs[19:13];
    assign kp_field    = inputs[12:6];
    assign ki_field    = inputs[5:0];

    // --------------------------------------------------------------------------
    // Preset at start
    // --------------------------------------------------------------------------

    // The synchronised reset is released on the second falling edge after rst_n
    // rises, and the filter takes the preset on the third. The preset code is
    // driven until then, so the loop starts in tracking from time zero.
    logic reset_n;
    logic started;

    reset_sync reset_sync_ref (
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .reset_n (reset_n)
    );

    always_ff @(negedge ref_clk or negedge reset_n) begin
        if (!reset_n) started <= 1'b0;
        else          started <= 1'b1;
    end

    // --------------------------------------------------------------------------
    // Dither
    // --------------------------------------------------------------------------

    logic [2:0]           d;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [LfsrWidth-1:0] lfsr_state;
    /* verilator lint_on UNUSEDSIGNAL */

    lfsr dither_sequence (
        .ref_clk (ref_clk),
        .reset_n (reset_n),
        .enable  (Dither && started),
        .load    (!started),
        .seed    (LfsrWidth'(LfsrTrackSeed)),
        .state   (lfsr_state),
        .d       (d)
    );

    // --------------------------------------------------------------------------
    // Filter
    // --------------------------------------------------------------------------

    logic [6:0]         fine;
    logic signed [6:0]  error;
    /* verilator lint_off UNUSEDSIGNAL */
    logic               flagged;
    logic signed [19:0] integral;
    /* verilator lint_on UNUSEDSIGNAL */

    pi_filter filter (
        .ref_clk          (ref_clk),
        .reset_n          (reset_n),
        .q                (q),
        .early            (early),
        .late             (late),
        .d_applied        (d),
        .kp               ({3'd0, kp_field, 7'd0}),
        .ki               ({4'd0, ki_field, 14'd0}),
        .hold             (1'b0),
        .freeze           (1'b0),
        .proportional_off (1'b0),
        .load             (!started),
        .preset           ({~preset_code[6], preset_code[5:0], 13'd0}),
        .step             (21'sd0),
        .offset           (8'sd0),
        .fine             (fine),
        .error            (error),
        .flagged          (flagged),
        .integral         (integral)
    );

    // --------------------------------------------------------------------------
    // Output map
    // --------------------------------------------------------------------------
    // outputs[23:17] fine[6:0], [16:14] d[2:0], [13:7] error[6:0] in eighths of
    // a TDC step (two's complement), [6:0] integrator integer part (two's
    // complement, fine LSB). outputs[23] is the first output pin of the
    // d_cosim instance.

    assign outputs = {started ? fine : preset_code, d, error, integral[19:13]};

endmodule
