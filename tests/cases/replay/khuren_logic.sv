// ==============================================================================
// khuren_logic.sv: divider replay test case, not the logic
// ==============================================================================
`timescale 1ps/1ps

module khuren_logic (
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

    // The DCO runs with en, and reg_addr[0] holds the divider in reset.
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            dco_en    <= 1'b0;
            div_rst_n <= 1'b0;
        end else begin
            dco_en    <= en;
            div_rst_n <= en & ~reg_addr[0];
        end
    end

    assign coarse       = reg_wdata[12:7];
    assign fine         = reg_wdata[6:0];
    assign dither       = 3'd0;
    assign regulator_en = en;
    assign bias_en      = en;
    assign locked       = 1'b0;
    assign lost_lock    = 1'b0;
    assign cal_fail     = 1'b0;
    assign ref_lost     = 1'b0;
    assign reg_rdata    = {12'd0, j};

endmodule
