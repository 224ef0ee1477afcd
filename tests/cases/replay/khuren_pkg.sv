// ==============================================================================
// khuren_pkg.sv: package for the divider replay test case, not the logic
// ==============================================================================

package khuren_pkg;
    localparam int DitherSign = 1;
endpackage
