// ==============================================================================
// freq_counter.sv: count of DCO/4 edges while a count is wanted
// ==============================================================================

module freq_counter (
    input  logic        ref_clk,
    input  logic        reset_n,
    input  logic        div_clk,
    input  logic        div_rst_n,
    input  logic        counting,           // a count is wanted, ref_clk register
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

    // Counter clock gate
    // counting is a ref_clk register, so it enters this domain through two
    // flops of div_clk, and the gate takes its enable from the second. An
    // enable from the other domain could change while the cell's latch is
    // open and cut a div_clk pulse short. The flops are set while div_rst_n
    // holds the counters in reset, which is also when div_clk stands still,
    // so the counters run from the first edge after every release.
    //
    // The gate takes the inverted clock, so the cell passes whole div_clk
    // pulses. The rising counter takes the leading edge of a pulse and the
    // falling counter its trailing edge, so one gate serves both, and the
    // clock tree sees no inverter ahead of the cell. A stop or a restart then
    // drops the same number of edges from both counters.
    logic [1:0] run_sync;
    logic       count_clock;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) run_sync <= 2'b11;
        else            run_sync <= {run_sync[0], counting};
    end

    clock_gate count_gate (
        .clock  (!div_clk),
        .enable (run_sync[1]),
        .gated  (count_clock)
    );

    logic [9:0] rise_binary, rise_gray;
    logic [9:0] fall_binary, fall_gray;

    always_ff @(negedge count_clock or negedge div_rst_n) begin
        if (!div_rst_n) begin
            rise_binary <= '0;
            rise_gray   <= '0;
        end else begin
            rise_binary <= rise_binary + 10'd1;
            rise_gray   <= to_gray(rise_binary + 10'd1);
        end
    end

    always_ff @(posedge count_clock or negedge div_rst_n) begin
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

    logic sample_clock;

    clock_gate sample_gate (
        .clock  (ref_clk),
        .enable (counting),
        .gated  (sample_clock)
    );

    logic [3:0] j_meta, j_sync;
    logic [9:0] rise_meta, rise_sync;
    logic [9:0] fall_meta, fall_sync;

    always_ff @(negedge sample_clock or negedge reset_n) begin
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

    // Rising edges number (edges + 4) / 8 and falling edges edges / 8.
    function automatic logic [12:0] assembled(input logic [3:0] johnson, input logic [9:0] rise,
                                              input logic [9:0] fall);
        logic [2:0] phase;
        phase = johnson_phase(johnson);
        if ((phase == 3'd7) || (phase <= 3'd2)) return {to_binary(rise), 3'd0} + {10'd0, phase + 3'd4} - 13'd4;
        else                                    return {to_binary(fall), 3'd0} + {10'd0, phase};
    endfunction

    always_ff @(negedge sample_clock or negedge reset_n) begin
        if (!reset_n) count <= '0;
        else          count <= assembled(j_sync, rise_sync, fall_sync);
    end

    // --------------------------------------------------------------------------
    // Gate check
    // --------------------------------------------------------------------------
    // Simulation keeps a free-running copy of the counter. From eight cycles
    // after counting rises or div_rst_n is released, the count must differ
    // from the copy's by a constant, so every window count matches the free
    // counter's. Otherwise a gate dropped or added edges, and the run stops.
`ifndef SYNTHESIS
    logic [9:0]  free_rise, free_fall;
    logic [3:0]  free_j_meta, free_j_sync;
    logic [9:0]  free_rise_meta, free_rise_sync, free_fall_meta, free_fall_sync;
    logic [12:0] free_count;
    logic [12:0] offset;
    int          open_cycles;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) free_rise <= '0;
        else            free_rise <= free_rise + 10'd1;
    end

    always_ff @(negedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) free_fall <= '0;
        else            free_fall <= free_fall + 10'd1;
    end

    always_ff @(negedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            {free_j_meta, free_j_sync, free_rise_meta, free_rise_sync, free_fall_meta, free_fall_sync} <= '0;
            free_count <= '0;
        end else begin
            free_j_meta    <= j;
            free_j_sync    <= free_j_meta;
            free_rise_meta <= to_gray(free_rise);
            free_rise_sync <= free_rise_meta;
            free_fall_meta <= to_gray(free_fall);
            free_fall_sync <= free_fall_meta;
            free_count     <= assembled(free_j_sync, free_rise_sync, free_fall_sync);
        end
    end

    always @(negedge ref_clk) begin
        if (!reset_n || !counting || !div_rst_n) begin
            open_cycles <= 0;
        end else begin
            if (open_cycles < 9) open_cycles <= open_cycles + 1;
            if (open_cycles == 7) offset <= count - free_count;
            if ((open_cycles == 9) && (13'(count - free_count) != offset))
                $fatal(1, "freq_counter: the gated count moved apart from the free-running one");
        end
    end
`endif

endmodule
