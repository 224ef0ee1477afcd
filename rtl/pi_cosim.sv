// ==============================================================================
// pi_cosim.sv: d_cosim shell of the PI filter
// ==============================================================================

// vlnggen sorts the ports of the top module, so every signal is packed into one
// input and one output vector. The shim sets input bits with an int shift,
// which limits each vector to 32 bits.
module pi_cosim (
    input  logic [31:0] inputs,
    output logic [17:0] outputs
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

    // The filter leaves reset on the second falling edge after rst_n rises and
    // takes the preset on the third. The preset code is driven until then, so
    // the loop starts in tracking from time zero.
    logic [1:0] edges;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n)            edges <= 2'd0;
        else if (edges != 2'd3) edges <= edges + 2'd1;
    end

    // --------------------------------------------------------------------------
    // Filter
    // --------------------------------------------------------------------------

    logic [6:0]         fine;
    logic signed [3:0]  error;
    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [19:0] integral;
    /* verilator lint_on UNUSEDSIGNAL */

    pi_filter filter (
        .ref_clk  (ref_clk),
        .rst_n    (rst_n),
        .q        (q),
        .early    (early),
        .late     (late),
        .kp       ({2'b00, kp_field, 3'b000}),
        .ki       ({3'b000, ki_field, 7'b0000000}),
        .load     (edges == 2'd2),
        .preset   ({~preset_code[6], preset_code[5:0], 13'd0}),
        .fine     (fine),
        .error    (error),
        .integral (integral)
    );

    // --------------------------------------------------------------------------
    // Output map
    // --------------------------------------------------------------------------

    assign outputs = {(edges == 2'd3) ? fine : preset_code, error, integral[19:13]};

endmodule
