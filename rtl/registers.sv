// ==============================================================================
// registers.sv: register block on the reference clock
// ==============================================================================
// Registers are written on the falling ref_clk edge while reg_we is high, and
// reg_rdata follows reg_addr without a clock.
//
// | Address | Name     | Bits   | Content                               | Reset  |
// |---------|----------|--------|---------------------------------------|--------|
// | 0       | CTRL     | 0      | enable (with the en pin)              | 1      |
// |         |          | 1      | manual codes from CODES               | 0      |
// |         |          | 2      | normalisation bypass, s from SCALE    | 0      |
// |         |          | 3      | band step bypass, nominal B in use    | 0      |
// | 1       | ALPHA    | 15:0   | proportional gain alpha, unsigned 0.16| 2693   |
// | 2       | RHO      | 15:0   | integral gain rho, unsigned 0.16      | 19     |
// | 3       | LOCK     | 11:0   | lock window, cycles                   | 64     |
// |         |          | 15:12  | lock error threshold, TDC steps       | 2      |
// | 4       | CODES    | 6:0    | manual fine code (read: live code)    | 64     |
// |         |          | 12:7   | manual coarse code (read: live code)  | 32     |
// | 5       | SCALE    | 15:0   | s, unsigned 8.8, nominal until NORM   | 50.0   |
// |         |          |        | ends (read: s in use)                 |        |
// | 6       | STATUS   | 3:0    | state (read only)                     |        |
// |         |          | 4      | locked                                |        |
// |         |          | 5      | lost_lock, sticky, write 1 to clear   |        |
// |         |          | 6      | cal_fail                              |        |
// |         |          | 7      | hops not available, bands apart       |        |
// |         |          | 9:8    | failed attempts                       |        |
// |         |          | 10     | ref_lost                              |        |
// | 7       | DITHER   | 14:0   | LFSR seed, loaded on write (read:     | 1      |
// |         |          |        | live LFSR state)                      |        |
// |         |          | 15     | dither enable                         | 1      |
// | 8       | BANDSTEP | 5:0    | boundary j (bands j, j + 1) read back | 0      |
// |         |          | 6      | read: the entry was learned by a hop  |        |
// |         |          | 7      | write: take bits 15:8 as nominal B    |        |
// |         |          | 15:8   | nominal B in fine LSB (read: entry of | 78     |
// |         |          |        | the selected boundary)                |        |
//
// Kp = alpha s is kept as unsigned 7.10 and Ki = rho s as unsigned 4.20, both
// saturating.

module registers
    import khuren_pkg::*;
(
    input  logic                 ref_clk,
    input  logic                 reset_n,
    input  logic [3:0]           reg_addr,
    input  logic [15:0]          reg_wdata,
    input  logic                 reg_we,
    input  logic [3:0]           state,
    input  logic                 locked,
    input  logic                 lost_lock,
    input  logic                 cal_fail,
    input  logic [1:0]           attempts,
    input  logic [5:0]           coarse,
    input  logic [6:0]           fine,
    input  logic [15:0]          scale,
    input  logic [7:0]           bandstep_entry,
    input  logic                 bandstep_learned,
    input  logic                 hops_unavailable,
    input  logic                 ref_lost,
    input  logic [LfsrWidth-1:0] lfsr_state,
    output logic                 ctrl_enable,
    output logic                 manual,
    output logic                 bypass_norm,
    output logic                 bypass_hop,
    output logic [15:0]          alpha,
    output logic [15:0]          rho,
    output logic [11:0]          lock_window,
    output logic [3:0]           lock_threshold,
    output logic [5:0]           manual_coarse,
    output logic [6:0]           manual_fine,
    output logic [15:0]          scale_nominal,
    output logic [7:0]           bandstep_nominal,
    output logic [5:0]           bandstep_select,
    output logic                 dither_enable,
    output logic                 dither_load,
    output logic [LfsrWidth-1:0] dither_seed,
    output logic                 lost_lock_clear,
    output logic [15:0]          reg_rdata
);

    // --------------------------------------------------------------------------
    // Addresses
    // --------------------------------------------------------------------------

    localparam logic [3:0] AddressCtrl     = 4'd0;
    localparam logic [3:0] AddressAlpha    = 4'd1;
    localparam logic [3:0] AddressRho      = 4'd2;
    localparam logic [3:0] AddressLock     = 4'd3;
    localparam logic [3:0] AddressCodes    = 4'd4;
    localparam logic [3:0] AddressScale    = 4'd5;
    localparam logic [3:0] AddressStatus   = 4'd6;
    localparam logic [3:0] AddressDither   = 4'd7;
    localparam logic [3:0] AddressBandstep = 4'd8;

    // --------------------------------------------------------------------------
    // Writes
    // --------------------------------------------------------------------------

    // The seed is loaded one cycle after the write, together with the new
    // enable, so the first dither value follows both.
    always_ff @(negedge ref_clk or negedge reset_n) begin
        if (!reset_n) dither_load <= 1'b0;
        else          dither_load <= reg_we && (reg_addr == AddressDither);
    end

    // Written registers
    logic write_clock;

    clock_gate write_gate (
        .clock  (ref_clk),
        .enable (reg_we),
        .gated  (write_clock)
    );

    always_ff @(negedge write_clock or negedge reset_n) begin
        if (!reset_n) begin
            ctrl_enable      <= 1'b1;
            manual           <= 1'b0;
            bypass_norm      <= 1'b0;
            bypass_hop       <= 1'b0;
            alpha            <= 16'd2693;
            rho              <= 16'd19;
            lock_window      <= 12'd64;
            lock_threshold   <= 4'd2;
            manual_coarse    <= 6'd32;
            manual_fine      <= 7'd64;
            scale_nominal    <= 16'h3200;
            bandstep_nominal <= 8'd78;
            bandstep_select  <= '0;
            dither_enable    <= 1'b1;
            dither_seed      <= LfsrSeed;
        end else begin
            case (reg_addr)
                AddressCtrl: begin
                    ctrl_enable <= reg_wdata[0];
                    manual      <= reg_wdata[1];
                    bypass_norm <= reg_wdata[2];
                    bypass_hop  <= reg_wdata[3];
                end
                AddressAlpha:    alpha            <= reg_wdata;
                AddressRho:      rho              <= reg_wdata;
                AddressLock: begin
                    lock_window    <= reg_wdata[11:0];
                    lock_threshold <= reg_wdata[15:12];
                end
                AddressCodes: begin
                    manual_fine   <= reg_wdata[6:0];
                    manual_coarse <= reg_wdata[12:7];
                end
                AddressScale:    scale_nominal    <= reg_wdata;
                AddressDither: begin
                    dither_seed   <= reg_wdata[14:0];
                    dither_enable <= reg_wdata[15];
                end
                AddressBandstep: begin
                    bandstep_select <= reg_wdata[5:0];
                    if (reg_wdata[7]) bandstep_nominal <= reg_wdata[15:8];
                end
                default: ;
            endcase
        end
    end

    assign lost_lock_clear = reg_we && (reg_addr == AddressStatus) && reg_wdata[5];

    // --------------------------------------------------------------------------
    // Reads
    // --------------------------------------------------------------------------

    always_comb begin
        case (reg_addr)
            AddressCtrl:     reg_rdata = {12'd0, bypass_hop, bypass_norm, manual, ctrl_enable};
            AddressAlpha:    reg_rdata = alpha;
            AddressRho:      reg_rdata = rho;
            AddressLock:     reg_rdata = {lock_threshold, lock_window};
            AddressCodes:    reg_rdata = {3'd0, coarse, fine};
            AddressScale:    reg_rdata = scale;
            AddressStatus:   reg_rdata = {5'd0, ref_lost, attempts, hops_unavailable, cal_fail, lost_lock, locked,
                                          state};
            AddressDither:   reg_rdata = {dither_enable, lfsr_state};
            AddressBandstep: reg_rdata = {bandstep_entry, 1'b0, bandstep_learned, bandstep_select};
            default:         reg_rdata = 16'd0;
        endcase
    end

endmodule
