// ==============================================================================
// ref_monitor.sv: lost-reference detection on the divided clock
// ==============================================================================
// div_clk keeps running with the DCO when ref_clk stops, so the reference's
// toggle is watched from here. The code to hold is taken from the reference
// domain four divided cycles after its last edge, when it has long stopped
// changing. ref_lost falls only after RefSeenCycles reference edges, so the
// reference domain, synchronising it on its first edges back, sees it high.

module ref_monitor
    import khuren_pkg::*;
(
    input  logic       div_clk,
    input  logic       reset_n,
    input  logic       ref_toggle,
    input  logic [6:0] hold_code,
    output logic       ref_lost,
    output logic [6:0] held_fine
);

    logic [2:0] toggle_sync;
    logic       ref_edge;
    logic [2:0] quiet_count;
    logic [3:0] seen_count;
    logic       losing;

    assign ref_edge = toggle_sync[2] ^ toggle_sync[1];
    assign losing   = !ref_lost && !ref_edge && (quiet_count == 3'(RefLostCycles - 1));

    always_ff @(posedge div_clk or negedge reset_n) begin
        if (!reset_n) begin
            toggle_sync <= '0;
            quiet_count <= '0;
            seen_count  <= '0;
            ref_lost    <= 1'b0;
        end else begin
            toggle_sync <= {toggle_sync[1:0], ref_toggle};

            if (ref_edge)                quiet_count <= '0;
            else if (quiet_count != '1) quiet_count <= quiet_count + 3'd1;

            if (!ref_lost) begin
                seen_count <= '0;
                if (losing) ref_lost <= 1'b1;
            end else if (ref_edge) begin
                if (seen_count == 4'(RefSeenCycles - 1)) ref_lost <= 1'b0;
                else                                      seen_count <= seen_count + 4'd1;
            end
        end
    end

    // Held code
    // The gate passes only the rising edge that declares the loss. Its enable
    // is formed from div_clk registers alone, so it is synchronous to the
    // clock it gates. The gate takes the inverted clock, so the cell's latch
    // sees div_clk itself and the held code is taken on its rising edge.
    logic held_clock;

    clock_gate held_gate (
        .clock  (!div_clk),
        .enable (losing),
        .gated  (held_clock)
    );

    always_ff @(negedge held_clock or negedge reset_n) begin
        if (!reset_n) held_fine <= 7'd64;
        else          held_fine <= hold_code;
    end

endmodule
