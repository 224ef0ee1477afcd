// ==============================================================================
// reset_sync.sv: reset synchroniser on the falling reference edge
// ==============================================================================

module reset_sync (
    input  logic ref_clk,
    input  logic rst_n,
    output logic reset_n
);

    logic [1:0] stages;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) stages <= 2'b00;
        else        stages <= {stages[0], 1'b1};
    end

    assign reset_n = stages[1];

endmodule
