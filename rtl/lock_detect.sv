// ==============================================================================
// lock_detect.sv: lock and loss-of-lock monitor
// ==============================================================================

module lock_detect
    import khuren_pkg::*;
(
    input  logic              ref_clk,
    input  logic              reset_n,
    input  logic              armed,
    input  logic              clear,
    input  logic signed [6:0] error,          // eighths of a TDC step
    input  logic              flagged,
    input  logic [3:0]        threshold,      // TDC steps
    input  logic [11:0]       window,         // cycles
    output logic              locked,
    output logic              lost_lock
);

    logic [6:0]  magnitude;
    logic        quiet;
    logic [11:0] quiet_count;
    logic [3:0]  flag_count;

    assign magnitude = error[6] ? 7'(-error) : 7'(error);
    assign quiet     = !flagged && ({1'b0, magnitude} <= {1'b0, threshold, 3'd0});

    always_ff @(negedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            quiet_count <= '0;
            flag_count  <= '0;
            locked      <= 1'b0;
            lost_lock   <= 1'b0;
        end else begin
            if (clear) lost_lock <= 1'b0;

            if (!armed) begin
                quiet_count <= '0;
                flag_count  <= '0;
                locked      <= 1'b0;
            end else begin
                // Lock window
                if (!quiet)                    quiet_count <= '0;
                else if (quiet_count != '1)    quiet_count <= quiet_count + 12'd1;
                if (quiet && (quiet_count + 12'd1 >= window)) locked <= 1'b1;

                // Loss of lock
                if (!flagged)                  flag_count <= '0;
                else if (flag_count != 4'hf)   flag_count <= flag_count + 4'd1;
                if (locked && flagged && (flag_count + 4'd1 >= 4'(LossCycles))) begin
                    locked    <= 1'b0;
                    lost_lock <= 1'b1;
                end
            end
        end
    end

endmodule
