// ==============================================================================
// freq_counter.sv: free-running count of DCO/4 edges
// ==============================================================================

module freq_counter (
    input  logic        ref_clk,
    input  logic        reset_n,
    input  logic        div_clk,
    input  logic        div_rst_n,
    input  logic [3:0]  j,
    output logic [12:0] count               // DCO/4 edges, modulo 8192
);

    // --------------------------------------------------------------------------
    // Gray counters of div_clk
    // --------------------------------------------------------------------------
    // The counters are reset by the registered div_rst_n, which falls with the
    // synchronised reset and is released on ref_clk while tspc_div8 is held in
    // reset. div_clk then stays low until four DCO/4 edges after the release,
    // so the recovery time is met without a synchroniser in this domain.

    function automatic logic [9:0] to_gray(input logic [9:0] binary);
        return binary ^ (binary >> 1);
    endfunction

    function automatic logic [9:0] to_binary(input logic [9:0] gray);
        logic [9:0] binary;
        binary[9] = gray[9];
        for (int bit_index = 8; bit_index >= 0; bit_index--)
            binary[bit_index] = binary[bit_index + 1] ^ gray[bit_index];
        return binary;
    endfunction

    logic [9:0] rise_binary, rise_gray;
    logic [9:0] fall_binary, fall_gray;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            rise_binary <= '0;
            rise_gray   <= '0;
        end else begin
            rise_binary <= rise_binary + 10'd1;
            rise_gray   <= to_gray(rise_binary + 10'd1);
        end
    end

    always_ff @(negedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            fall_binary <= '0;
            fall_gray   <= '0;
        end else begin
            fall_binary <= fall_binary + 10'd1;
            fall_gray   <= to_gray(fall_binary + 10'd1);
        end
    end

    // --------------------------------------------------------------------------
    // Synchronisers
    // --------------------------------------------------------------------------

    logic [3:0] j_meta, j_sync;
    logic [9:0] rise_meta, rise_sync;
    logic [9:0] fall_meta, fall_sync;

    always_ff @(negedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            j_meta    <= '0;
            j_sync    <= '0;
            rise_meta <= '0;
            rise_sync <= '0;
            fall_meta <= '0;
            fall_sync <= '0;
        end else begin
            j_meta    <= j;
            j_sync    <= j_meta;
            rise_meta <= rise_gray;
            rise_sync <= rise_meta;
            fall_meta <= fall_gray;
            fall_sync <= fall_meta;
        end
    end

    // --------------------------------------------------------------------------
    // Count assembly
    // --------------------------------------------------------------------------
    // Johnson phase p counts DCO/4 edges from the reset state 0000. div_clk is j3
    // retimed, so it rises after the p = 3 to 4 transition and falls after the
    // p = 7 to 0 transition, each late by the output latch and clock tree. For
    // any such delay from 0 to 1.5 ns the rising counter changes only within
    // p = 4 and 5 and the falling counter within p = 0 and 1. Phases 7, 0, 1
    // and 2 therefore read the rising counter and phases 3 to 6 the falling
    // one, which keeps every selected counter at least 1 ns from its own edges.

    function automatic logic [2:0] johnson_phase(input logic [3:0] state);
        case (state)
            4'b0000: return 3'd0;
            4'b0001: return 3'd1;
            4'b0011: return 3'd2;
            4'b0111: return 3'd3;
            4'b1111: return 3'd4;
            4'b1110: return 3'd5;
            4'b1100: return 3'd6;
            4'b1000: return 3'd7;
            default: return 3'd0;
        endcase
    endfunction

    logic [2:0]  phase;
    logic        use_rise;
    logic [12:0] rise_count;
    logic [12:0] fall_count;

    // Rising edges number (edges + 4) / 8 and falling edges edges / 8.
    assign phase      = johnson_phase(j_sync);
    assign use_rise   = (phase == 3'd7) || (phase <= 3'd2);
    assign rise_count = {to_binary(rise_sync), 3'd0} + {10'd0, phase + 3'd4} - 13'd4;
    assign fall_count = {to_binary(fall_sync), 3'd0} + {10'd0, phase};

    always_ff @(negedge ref_clk or negedge reset_n) begin
        if (!reset_n) count <= '0;
        else          count <= use_rise ? rise_count : fall_count;
    end

endmodule
