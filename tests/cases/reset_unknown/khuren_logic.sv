// ==============================================================================
// khuren_logic.sv: reset test case with two unreset output flops, not the logic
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

    // dither is never reset and never written, so both of its low bits stay
    // unknown; bit 2 is tied low
    logic [1:0] held;

    always_ff @(negedge ref_clk) held <= held;

    assign dither       = {1'b0, held};
    assign coarse       = 6'd32;
    assign fine         = 7'd64;
    assign ref_lost     = 1'b0;
    assign regulator_en = en & rst_n;
    assign bias_en      = 1'b0;
    assign dco_en       = 1'b0;
    assign div_rst_n    = 1'b0;
    assign locked       = 1'b0;
    assign lost_lock    = 1'b0;
    assign cal_fail     = 1'b0;
    assign reg_rdata    = {reg_addr, q, j};

endmodule
