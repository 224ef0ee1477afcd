// ==============================================================================
// khuren_pkg_example.sv: test case for the constants reader, not the logic
// ==============================================================================

package khuren_pkg;

    // Dither
    localparam int          DitherSign = 1;      // e = q - 4 + DitherSign*d/8
    localparam int          LfsrWidth  = 15;
    localparam logic [14:0] LfsrSeed   = 15'h1;
    localparam logic [14:0] LfsrTrackSeed = 15'h2;

    // Sequencer states
    typedef enum logic [3:0] {
        StateReg     = 4'd0,
        StateBias    = 4'd1,
        StateDco     = 4'd2,
        StateBand    = 4'd3,
        StateAcquire = 4'd4,
        StateNorm    = 4'd5,
        StateHopcal  = 4'd6,
        StateTrack   = 4'd7,
        StateFail    = 4'd8
    } state_t;

    /* DitherSign = -1 in a block comment is not read */
    localparam logic IsTrack = (4'd7 == StateTrack);

endpackage
