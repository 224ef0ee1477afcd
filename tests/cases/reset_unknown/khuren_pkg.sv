// ==============================================================================
// khuren_pkg.sv: empty package for the reset test case, not the logic
// ==============================================================================

package khuren_pkg;
    localparam int DitherSign = 1;
endpackage
