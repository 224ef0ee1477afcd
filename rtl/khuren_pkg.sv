// ==============================================================================
// khuren_pkg.sv: constants shared by the logic and the model
// ==============================================================================
// The model reads this file with a regular expression, so each constant stays
// on its own line as a single localparam. Some constants are read only by the
// model, so unused parameters are not reported here.

/* verilator lint_off UNUSEDPARAM */
package khuren_pkg;

    // --------------------------------------------------------------------------
    // Dither
    // --------------------------------------------------------------------------

    localparam int DitherSign = 1;
    localparam int LfsrWidth = 15;
    localparam logic [14:0] LfsrSeed = 15'h1;

    // The loop bench starts pi_cosim from the state 4096 steps after LfsrSeed,
    // which a part that reaches TRACK has long passed.
    localparam logic [14:0] LfsrTrackSeed = 15'h116;

    // --------------------------------------------------------------------------
    // Sequencer states
    // --------------------------------------------------------------------------

    localparam logic [3:0] StateReg = 4'd0;
    localparam logic [3:0] StateBias = 4'd1;
    localparam logic [3:0] StateDco = 4'd2;
    localparam logic [3:0] StateBand = 4'd3;
    localparam logic [3:0] StateAcquire = 4'd4;
    localparam logic [3:0] StateNorm = 4'd5;
    localparam logic [3:0] StateHopcal = 4'd6;
    localparam logic [3:0] StateTrack = 4'd7;
    localparam logic [3:0] StateFail = 4'd8;
    localparam logic [3:0] StateHold = 4'd9;

    // --------------------------------------------------------------------------
    // Sequencer counts (reference cycles unless marked)
    // --------------------------------------------------------------------------

    localparam int PgoodCycles = 16;
    localparam int RegLimitCycles = 2048;
    localparam int BiasCycles = 256;
    localparam int DcoCycles = 128;
    localparam int DividerHoldCycles = 64;
    localparam int WindowCycles = 256;
    localparam int WindowSettleCycles = 16;
    localparam int TargetCount = 2048;
    localparam int FineLsbPerCount = 15;
    localparam int QuietCycles = 256;
    localparam int StateLimitCycles = 4096;
    localparam int RailCycles = 1024;
    localparam int RecentreCycles = 16;
    localparam int PrepositionOffset = 16;
    localparam int CrossingCodes = 6;
    localparam int SmallOffsetCrossings = 3;
    localparam int LargeOffsetCrossings = 8;
    localparam int HopCrossings = 2;
    localparam int LossCycles = 8;
    localparam int HopHoldoffCycles = 16;
    localparam int HopQuietCycles = 1024;
    localparam int MaxAttempts = 3;
    localparam int LearnCycles = 64;
    localparam int MeanShift = 6;
    localparam int RefLostCycles = 4;
    localparam int RefSeenCycles = 8;

endpackage
/* verilator lint_on UNUSEDPARAM */
