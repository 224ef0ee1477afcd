// ==============================================================================
// pi_filter_tb.sv: pi_filter driven from a vector file for the model
// ==============================================================================
// Each vector line holds: ones early late d_applied freeze load (decimal).
// Each output line holds: fine error integral, after the falling edge. The
// gains come from ALPHA, RHO and SCALE through loop_gains, which takes 17
// cycles after reset, so the first vectors must hold the filter frozen.

module pi_filter_tb;

    logic               ref_clk = 1'b1;
    logic               reset_n = 1'b0;
    logic [7:0]         q = 8'h0f;
    logic               early = 1'b0;
    logic               late = 1'b0;
    logic [2:0]         d_applied = 3'd0;
    logic               freeze = 1'b1;
    logic               load = 1'b0;
    logic [15:0]        alpha;
    logic [15:0]        rho;
    logic [15:0]        scale;
    logic [16:0]        kp;
    logic [23:0]        ki;
    logic signed [19:0] preset;
    logic [6:0]         fine;
    logic signed [6:0]  error;
    logic               flagged;
    logic signed [19:0] integral;

    loop_gains gains (
        .ref_clk(ref_clk), .reset_n(reset_n), .alpha(alpha), .rho(rho), .scale(scale), .gain_override(1'b0),
        .kp_override(17'd0), .ki_override(24'd0), .kp(kp), .ki(ki)
    );

    pi_filter dut (
        .ref_clk(ref_clk), .reset_n(reset_n), .q(q), .early(early), .late(late), .d_applied(d_applied),
        .kp(kp), .ki(ki), .hold(1'b0), .freeze(freeze), .proportional_off(1'b0), .load(load),
        .preset(preset), .step(21'sd0), .offset(8'sd0), .fine(fine), .error(error), .flagged(flagged),
        .integral(integral)
    );

    always #4 ref_clk = ~ref_clk;

    integer vectors, results, count, ones, early_in, late_in, dither_in, freeze_in, load_in, preset_in;

    initial begin
        if (!$value$plusargs("alpha=%d", alpha) || !$value$plusargs("rho=%d", rho)
                || !$value$plusargs("scale=%d", scale) || !$value$plusargs("preset=%d", preset_in)) begin
            $display("missing plusargs");
            $fatal(1);
        end
        preset = preset_in;
        vectors = $fopen("vectors.txt", "r");
        results = $fopen("results.txt", "w");
        if (vectors == 0 || results == 0) $fatal(1, "cannot open the vector files");
        #10 reset_n = 1'b1;
        forever begin
            @(posedge ref_clk);
            count = $fscanf(vectors, "%d %d %d %d %d %d\n", ones, early_in, late_in, dither_in, freeze_in, load_in);
            if (count != 6) begin
                $fclose(results);
                $finish;
            end
            q = 8'((16'h1 << ones) - 1);
            early = early_in[0];
            late = late_in[0];
            d_applied = dither_in[2:0];
            freeze = freeze_in[0];
            load = load_in[0];
            @(negedge ref_clk);
            #1 $fdisplay(results, "%0d %0d %0d", fine, error, integral);
        end
    end

endmodule
