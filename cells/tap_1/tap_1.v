// tap_1: well tap: ties the n-well to VPWR and the p-substrate to VGND.  No logic: a module with only supply ports.
// Written by: tclsh flow/writers.tcl verilog tap_1
`timescale 1ns/1ps
`celldefine
module tap_1 (
`ifdef USE_POWER_PINS
    VPWR, VGND
`endif
);
`ifdef USE_POWER_PINS
    inout VPWR, VGND;
`else
    supply1 VPWR;
    supply0 VGND;
`endif
endmodule
`endcelldefine
