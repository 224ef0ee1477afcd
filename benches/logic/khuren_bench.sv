// ==============================================================================
// khuren_bench.sv: logic testbench top with divider replay
// ==============================================================================
`timescale 1ps/1ps

module khuren_bench;

    localparam int RefPeriod = 8000;      // ps
    localparam int Slots     = 32;
    localparam int TdcDelay  = 300;       // ps, clock to q of the TDC arbiters

    // --------------------------------------------------------------------------
    // Reference clock
    // --------------------------------------------------------------------------

    // ref_run low stops the reference after its next falling edge.
    logic ref_clk = 1'b0;
    logic ref_run = 1'b1;

    initial forever begin
        #(RefPeriod / 2) ref_clk = ref_run;
        #(RefPeriod / 2) ref_clk = 1'b0;
    end

    // --------------------------------------------------------------------------
    // Inputs written by the harness
    // --------------------------------------------------------------------------

    logic        rst_n     = 1'b0;
    logic        en        = 1'b0;
    logic        pgood     = 1'b0;
    logic [3:0]  reg_addr  = 4'd0;
    logic [15:0] reg_wdata = 16'd0;
    logic        reg_we    = 1'b0;

    logic [9:0]  tdc_next  = {2'b00, 8'h0f};     // {early, late, q}
    logic [7:0]  q         = 8'h0f;
    logic        early     = 1'b0;
    logic        late      = 1'b0;

    // The TDC holds its outputs from one rising reference edge to the next.
    always @(posedge ref_clk) begin
        q     <= #(TdcDelay) tdc_next[7:0];
        late  <= #(TdcDelay) tdc_next[8];
        early <= #(TdcDelay) tdc_next[9];
    end

    // --------------------------------------------------------------------------
    // Divider replay
    // --------------------------------------------------------------------------
    // Each slot holds {release, fall, offset[13:0]}, a 1 GHz clock edge offset
    // ps after the write, and offset 3fff ends the list. A rising edge shifts
    // the Johnson state, a falling edge moves j3 into the output latch.

    localparam logic [13:0] EndOfList = 14'h3fff;

    logic [Slots*16-1:0] event_bus = '1;
    logic [31:0]         event_seq = 32'd0;
    logic [31:0]         div_delay = 32'd1000;    // ps, divider output to the logic's div_clk
    logic [31:0]         j_delay   = 32'd100;     // ps, Johnson state to the logic's j
    logic [3:0]          j_preset  = 4'd0;
    logic                j_load    = 1'b0;

    logic [3:0]  johnson   = 4'd0;
    logic [3:0]  johnson_at_release = 4'd0;
    logic        divided   = 1'b0;
    logic        running   = 1'b0;
    logic [15:0] illegal   = 16'd0;
    logic [3:0]  j         = 4'd0;
    logic        div_clk   = 1'b0;
    logic        div_rst_n;

    function automatic logic legal(input logic [3:0] state);
        case (state)
            4'b0000, 4'b0001, 4'b0011, 4'b0111, 4'b1111, 4'b1110, 4'b1100, 4'b1000: return 1'b1;
            default: return 1'b0;
        endcase
    endfunction

    // Flop 0 input of tspc_div8. The gating breaks every illegal cycle, and the
    // reset input flushes zeros in over four clocks.
    function automatic logic [3:0] shifted(input logic [3:0] state, input logic release_n);
        return {state[2:0], ~state[3] & (state[1] | ~state[2]) & release_n};
    endfunction

    // A preset also marks the release state, so a restart without a release
    // keeps showing the preset.
    always @(j_load) begin
        johnson            = j_preset;
        johnson_at_release = j_preset;
    end
    always @(negedge div_rst_n) running = 1'b0;

    // The release is held to the shift that places the first output edge on
    // a divided edge of the model, so the TDC and the logic see one divider.
    always @(event_seq) begin : replay
        longint start;
        int     offset;
        start = $time;
        for (int slot = 0; slot < Slots; slot++) begin
            offset = int'(event_bus[slot*16 +: 14]);
            if (offset == int'(EndOfList)) disable replay;
            if (start + offset > $time) #(start + offset - $time);
            if (event_bus[slot*16 + 14]) begin
                divided = johnson[3];
            end else begin
                if (event_bus[slot*16 + 15] && div_rst_n && !running) begin
                    running = 1'b1;
                    johnson_at_release = johnson;
                end
                johnson = shifted(johnson, running);
                if (running && !legal(johnson)) illegal = illegal + 16'd1;
            end
        end
    end

    always @(johnson) j       <= #(j_delay) johnson;
    always @(divided) div_clk <= #(div_delay) divided;

    // --------------------------------------------------------------------------
    // Logic under test
    // --------------------------------------------------------------------------

    logic [5:0]  coarse;
    logic [6:0]  fine;
    logic [2:0]  dither;
    logic        regulator_en, bias_en, dco_en;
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
    // Outputs read by the harness in one access
    // --------------------------------------------------------------------------

    logic [63:0] watch;

    assign watch = {3'd0, ref_lost, illegal, johnson_at_release, running, reg_rdata, cal_fail, lost_lock, locked,
                    div_rst_n, dco_en, bias_en, regulator_en, dither, fine, coarse};

endmodule
