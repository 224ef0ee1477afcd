// ==============================================================================
// pi_cosim_tb.sv: pi_cosim replaying TDC outputs of a model run
// ==============================================================================
// Each vector line holds: ones early late (decimal), one line an edge from the
// first edge the filter uses, which is the one it registers as it loads the
// preset. Each output line holds: fine d error integral after that falling
// edge.

module pi_cosim_tb;

    logic        ref_clk = 1'b1;
    logic        rst_n = 1'b0;
    logic        early = 1'b0;
    logic        late = 1'b0;
    logic [7:0]  q = 8'h0f;
    logic [6:0]  preset_code;
    logic [6:0]  kp_field;
    logic [5:0]  ki_field;
    logic [23:0] outputs;
    logic        running;

    pi_cosim dut (
        .inputs  ({ref_clk, rst_n, early, late, q, preset_code, kp_field, ki_field}),
        .outputs (outputs)
    );

    always #4 ref_clk = ~ref_clk;

    integer vectors, results, count, ones, early_in, late_in, preset_in, kp_in, ki_in;

    initial begin
        if (!$value$plusargs("preset=%d", preset_in) || !$value$plusargs("kp=%d", kp_in)
                || !$value$plusargs("ki=%d", ki_in))
            $fatal(1, "missing plusargs");
        preset_code = 7'(preset_in);
        kp_field = 7'(kp_in);
        ki_field = 6'(ki_in);
        vectors = $fopen("vectors.txt", "r");
        results = $fopen("results.txt", "w");
        if (vectors == 0 || results == 0) $fatal(1, "cannot open the vector files");
        #10 rst_n = 1'b1;
        forever begin
            // reset_n rises one falling edge before the load edge, so the first
            // vector is driven from the rising edge between them.
            @(posedge ref_clk);
            running = dut.reset_n;
            if (running) begin
                count = $fscanf(vectors, "%d %d %d\n", ones, early_in, late_in);
                if (count != 3) begin
                    $fclose(results);
                    $finish;
                end
                q = 8'((16'h1 << ones) - 1);
                early = early_in[0];
                late = late_in[0];
            end
            @(negedge ref_clk);
            #1 if (running)
                $fdisplay(results, "%0d %0d %0d %0d", outputs[23:17], outputs[16:14],
                          $signed(outputs[13:7]), $signed(outputs[6:0]));
        end
    end

endmodule
