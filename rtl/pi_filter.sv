// ==============================================================================
// pi_filter.sv: proportional-integral filter of the fine code
// ==============================================================================

module pi_filter (
    input  logic               ref_clk,
    input  logic               rst_n,
    input  logic [7:0]         q,
    input  logic               early,
    input  logic               late,
    input  logic [11:0]        kp,        // unsigned 6.6
    input  logic [15:0]        ki,        // unsigned 3.13
    input  logic               load,
    input  logic signed [19:0] preset,    // signed 7.13, fine LSB
    output logic [6:0]         fine,
    output logic signed [3:0]  error,
    output logic signed [19:0] integral   // signed 7.13, fine LSB
);

    // --------------------------------------------------------------------------
    // Reset synchroniser
    // --------------------------------------------------------------------------

    logic [1:0] reset_sync;
    logic       active;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign active = reset_sync[1];

    // --------------------------------------------------------------------------
    // Phase error
    // --------------------------------------------------------------------------

    logic [3:0]        ones;
    logic signed [3:0] phase_error;

    always_comb begin
        ones = 4'd0;
        for (int bit_index = 0; bit_index < 8; bit_index++)
            ones = ones + {3'd0, q[bit_index]};
    end

    // Both flags together can only come from a faulty arbiter, so the count is
    // used then rather than guessing a side.
    always_comb begin
        case ({early, late})
            2'b10:   phase_error = -4'sd5;
            2'b01:   phase_error = 4'sd5;
            default: phase_error = $signed(ones - 4'd4);
        endcase
    end

    // --------------------------------------------------------------------------
    // Proportional and integral paths
    // --------------------------------------------------------------------------

    localparam logic signed [21:0] IntegralMax = 22'sd524287;     //  64 - 2^-13
    localparam logic signed [21:0] IntegralMin = -22'sd524288;    // -64
    localparam logic signed [24:0] Centre      = 25'sd528384;     //  64.5, rounds to nearest
    localparam logic signed [24:0] CodeMax     = 25'sd1048575;    // 128 - 2^-13

    logic signed [16:0] proportional;     // signed 11.6
    logic signed [20:0] increment;        // signed 8.13
    logic signed [21:0] integral_sum;
    logic signed [19:0] integral_next;
    logic signed [24:0] code_sum;         // signed 12.13
    logic [6:0]         fine_next;
    logic [6:0]         fine_preset;

    assign proportional = phase_error * $signed({1'b0, kp});
    assign increment    = phase_error * $signed({1'b0, ki});
    assign integral_sum = 22'(integral) + 22'(increment);

    always_comb begin
        if (integral_sum > IntegralMax)      integral_next = IntegralMax[19:0];
        else if (integral_sum < IntegralMin) integral_next = IntegralMin[19:0];
        else                                 integral_next = integral_sum[19:0];
    end

    function automatic logic [6:0] clamp_code(input logic signed [24:0] sum);
        if (sum < 0)            return 7'd0;
        else if (sum > CodeMax) return 7'd127;
        else                    return sum[19:13];
    endfunction

    assign code_sum    = Centre + 25'(signed'({proportional, 7'd0})) + 25'(integral_next);
    assign fine_next   = clamp_code(code_sum);
    assign fine_preset = clamp_code(Centre + 25'(preset));

    // --------------------------------------------------------------------------
    // State
    // --------------------------------------------------------------------------

    always_ff @(negedge ref_clk or negedge active) begin
        if (!active) begin
            integral <= 20'sd0;
            fine     <= 7'd64;
            error    <= 4'sd0;
        end else if (load) begin
            integral <= preset;
            fine     <= fine_preset;
            error    <= phase_error;
        end else begin
            integral <= integral_next;
            fine     <= fine_next;
            error    <= phase_error;
        end
    end

endmodule
