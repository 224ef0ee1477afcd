// ==============================================================================
// reset_bench.sv: unknown outputs of the logic around reset
// ==============================================================================
`timescale 1ps/1ps

module reset_bench;

    localparam int RefPeriod    = 8000;     // ps
    localparam int FastPeriod   = 1000;     // ps, DCO/4
    localparam int ResetCycles  = 32;
    localparam int CheckFrom    = 2;
    localparam int RunCycles    = 4096;
    localparam int OutputBits   = 40;

    // --------------------------------------------------------------------------
    // Clocks and inputs
    // --------------------------------------------------------------------------

    logic ref_clk = 1'b0;
    logic fast_clk = 1'b0;

    initial forever #(RefPeriod / 2) ref_clk = ~ref_clk;
    initial forever #(FastPeriod / 2) fast_clk = ~fast_clk;

    logic        rst_n     = 1'b1;
    logic        en        = 1'b1;
    logic        pgood     = 1'b1;
    logic [7:0]  q         = 8'h0f;
    logic        early     = 1'b0;
    logic        late      = 1'b0;
    logic [3:0]  reg_addr  = 4'd0;
    logic [15:0] reg_wdata = 16'd0;
    logic        reg_we    = 1'b0;

    // Legal Johnson cycle and retimed output, running from time zero
    logic [3:0] j       = 4'd0;
    logic       div_clk = 1'b0;

    always @(posedge fast_clk) j <= {j[2:0], ~j[3]};
    always @(negedge fast_clk) div_clk <= j[3];

    // --------------------------------------------------------------------------
    // Logic under test
    // --------------------------------------------------------------------------

    logic [5:0]  coarse;
    logic [6:0]  fine;
    logic [2:0]  dither;
    logic        regulator_en, bias_en, dco_en, div_rst_n;
    logic        locked, lost_lock, cal_fail, ref_lost;
    logic [15:0] reg_rdata;

    khuren_logic dut (
        .ref_clk      (ref_clk),
        .rst_n        (rst_n),
        .en           (en),
        .pgood        (pgood),
        .q            (q),
        .early        (early),
        .late         (late),
        .div_clk      (div_clk),
        .j            (j),
        .reg_addr     (reg_addr),
        .reg_wdata    (reg_wdata),
        .reg_we       (reg_we),
        .coarse       (coarse),
        .fine         (fine),
        .dither       (dither),
        .regulator_en (regulator_en),
        .bias_en      (bias_en),
        .dco_en       (dco_en),
        .div_rst_n    (div_rst_n),
        .locked       (locked),
        .lost_lock    (lost_lock),
        .cal_fail     (cal_fail),
        .ref_lost     (ref_lost),
        .reg_rdata    (reg_rdata)
    );

    // --------------------------------------------------------------------------
    // Checks
    // --------------------------------------------------------------------------
    // Bit order of outputs, lowest first, as the reset script names them.

    logic [OutputBits-1:0] outputs;
    logic [OutputBits-1:0] unknown = '0;

    assign outputs = {ref_lost, reg_rdata, cal_fail, lost_lock, locked, div_rst_n, dco_en, bias_en,
                      regulator_en, dither, fine, coarse};

    task automatic check(input int cycle);
        for (int bit_index = 0; bit_index < OutputBits; bit_index++) begin
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1 && !unknown[bit_index]) begin
                unknown[bit_index] = 1'b1;
                $display("unknown bit %0d at cycle %0d (%s)", bit_index, cycle, rst_n ? "after release" : "in reset");
            end
        end
    endtask

    // rst_n falls at 100 ps, so the asynchronous reset sees a real edge.
    initial begin
        #100 rst_n = 1'b0;
        for (int cycle = 0; cycle < ResetCycles + RunCycles; cycle++) begin
            @(posedge ref_clk);
            if (cycle == ResetCycles) rst_n = 1'b1;
            #1;
            if (cycle >= CheckFrom) check(cycle);
            @(negedge ref_clk);
            #1;
            if (cycle >= CheckFrom) check(cycle);
        end
        $display("checked %0d cycles", ResetCycles + RunCycles);
        $display("unknown mask %b", unknown);
        $finish;
    end

endmodule
